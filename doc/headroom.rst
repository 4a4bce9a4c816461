Headroom
========

Every HBT of the library must keep its Vce under its model's breakdown limit
(1.6 V for npn13G2, 2.2 V for npn13G2V), its Vbc under 0.5 V and its reverse Vbe
under 1.0 V, in every input state and while switching. These are the specification's
limits, and signoff judges them on the ``headroom`` bench at both corners (tt and
ss), at VCC of 2.66 and 2.94 V and at 0 and 125 C.

The bench
---------

``benches/headroom.sp`` is written by ``scripts/benches.tcl`` from the cell list.
Every built cell with logic sits in a chain, each driving the next, the first one
driven from ideal sources at L1 levels and the last one loaded with 10 fF on each
output. The bias cell feeds VB to all of them. The inputs hold A low for 1 ns and A
high for 1 ns, then toggle at 10 GHz (10 ps edges) for ten cycles. At the end of the
run the deck prints, for every HBT, the largest Vce, Vbc and reverse Vbe over the
whole run. ``benches/headroom_post.tcl`` picks the worst of each figure and names the
device behind it. Thermal time constants are far longer than the run, so each device
keeps the temperature of its starting state.

Figures from signoff
--------------------

The worst figure of each row over its four conditions, from ``make test`` at commit
675c513 (signoff's headroom rows, extracted netlists):

============================ ======== ============ ================= ====================
figure                       limit    tt           ss                worst set by
============================ ======== ============ ================= ====================
Vce of npn13G2               1600 mV  1049 mV      1057 mV           odcml_buf_2 Q1, 0 C, 2.94 V
Vce of npn13G2V              2200 mV  2000 mV      1997 mV           odcml_bias_1 Q2, 125 C, 2.94 V
Vbc                          500 mV   396 mV       383 mV            odcml_buf_2 Q2, 125 C, 2.94 V
reverse Vbe                  1000 mV  -440 mV      -464 mV           odcml_buf_2 Q1, 125 C, 2.94 V
============================ ======== ============ ================= ====================

The reverse Vbe stays negative: no emitter is ever above its base. The largest
npn13G2V Vce belongs to the bias cell's follower, whose collector is at VCC and whose
emitter is VB. The largest Vbc belongs to the buffers' pair at 125 C and 2.94 V,
where the bias cell sets the tails to about 1.3 mA, so the output swings about
0.39 V and the on device's collector drops that far below its base.

The stretch row at -40 C (``vbc_cold_stretch``, printed and not gating) gave 336 mV
at tt and 328 mV at ss, both at 2.94 V.

Our own run at the fast model
-----------------------------

Neither sign-off corner holds the fast HBT model (hbt_bcs), where Vbe is lowest and
so Vce highest. ``make headroom`` runs the same deck at hbt_bcs, 2.94 V and 125 C
with typical resistors, on the extracted netlists, and fails when a figure is over its
limit. From ``make test`` at commit 675c513:

============ ========== ============ ========= ========= ============ ==============
device       model      cell         Vce       Vbc       reverse Vbe  self-heating
============ ========== ============ ========= ========= ============ ==============
Q1 replica   npn13G2V   odcml_bias_1 1432 mV   -676 mV   -746 mV      9.6 K
Q2 follower  npn13G2V   odcml_bias_1 2009 mV   -1319 mV  -676 mV      2.6 K
Q1           npn13G2    odcml_buf_1  894 mV    387 mV    -500 mV      0.8 K
Q2           npn13G2    odcml_buf_1  893 mV    387 mV    -504 mV      6.2 K
Q3 tail      npn13G2V   odcml_buf_1  1951 mV   -1099 mV  -742 mV      13.3 K
Q1           npn13G2    odcml_buf_2  954 mV    404 mV    -418 mV      1.5 K
Q2           npn13G2    odcml_buf_2  948 mV    405 mV    -422 mV      6.6 K
Q3 tail      npn13G2V   odcml_buf_2  1953 mV   -1006 mV  -743 mV      14.4 K
============ ========== ============ ========= ========= ============ ==============

The follower's 2009 mV is the highest Vce in the library, 191 mV under the npn13G2V
limit. The plan's hand figure for a tail at this condition (2.94 - 0.78 - 0.15 V =
2.01 V) lands on the follower instead, because its emitter is VB itself.

Self-heating is read from the models' thermal node. The pair devices show the rise
of their starting state (Q2 of each buffer starts on). The tails run 13 to 14 K
above the simulator's 125 C, so at the top of the range they sit near 139 C, past
the 125 C up to which the models are stated. The headroom figures above include that
rise, as the models' self-heating is on.

Hand check
----------

``tests/headroom.test`` runs the same deck at the typical model, 2.94 V and 0 C, and
compares the Vce of odcml_buf_1's tail with VCC minus the on pair device's Vbe minus
the tail current times 150 ohm, the current taken from the bias cell's loop as the
generator solves it and the Vbe from the generator's table: 1.876 V from the formula against
1.875 V from ngspice.

The generator's own check
-------------------------

Before any layout exists, ``odcml::describe`` checks every stack from its table of
Vbe at the slow, typical and fast models, 2.66 and 2.94 V and 0 and 125 C. The tail
current at each condition is the bias cell's reference current there, solved from the
same table (0.83 to 1.28 times its design value), and V_Re and the swing scale with
it. At hbt_bcs, 2.94 V and 125 C the check gives the buffers' pair a Vbc of 0.385 V
and the tail a Vce of 1.951 V, against 0.387 V and 1.951 V from the run above.

The ZGL receiver is not in the bench's chain yet, which needs a ZGL driver in front of
it. Its check gives the keep-alive sources a Vce of 1.937 V and the pair a Vbc of
0.338 V, both at hbt_bcs, 2.94 V and 125 C (see ZGL receiver in the design document).
The check holds the rsil loads at their 25 C value. With the kit's loads at 125 C an
ngspice bench of the cell gives the pair 0.472 V at typical resistors and up to 0.541 V
at res_wcs, which is over the limit.
