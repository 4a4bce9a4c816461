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
output. A cell joins the chain where its input level is the chain's: the ZGL driver
reaches its receiver through 60 ohm per wire, the driver's rated line resistance, and
the ECL buffer takes L2 from two emitter followers of the bench's own (npn13G2 at
1 mA) on the chain's L1 output. The bias cell feeds VB to all of them. The inputs hold A low for 1 ns and A
high for 1 ns, then toggle at 10 GHz (10 ps edges) for ten cycles. At the end of the
run the deck prints, for every HBT, the largest Vce, Vbc and reverse Vbe over the
whole run. ``benches/headroom_post.tcl`` picks the worst of each figure and names the
device behind it. Thermal time constants are far longer than the run, so each device
keeps the temperature of its starting state.

The latch and the flip-flop hang off the chain instead of sitting in it. In series, a
cell after the flip-flop would see its D change only just after the clock's rising
edge, so never in both clock phases. Each clocked cell takes D from the chain's data
where it joins, CLK and CLK_N from an L1 clock of the bench's own, and carries 10 fF on
each output, and the chain goes on from the same node. The clock runs through the
whole run with 10 ps edges and a period of 150 ps, one and a half data periods. While
the chain toggles, D therefore changes in every clock phase, so each cell sees it move
while transparent and while holding, and the value stored at each edge alternates.
During the two 1 ns holds the clock keeps running, so both cells store each value
several times. The clock starts high, so the latch is transparent at the operating
point. The pins come from each description: the data and clock pins that its
``storage`` names (the clock pair marked ``clock``) and the outputs of function IQ and
IQN.

The divider has no data pin, so it comes after the chain on an L1 clock of its own at
25 GHz (40 ps, 10 ps edges, starting low), the rate at which the specification judges
it, with 10 fF on each output. It changes its output 77 times for 78 rising clock
edges at ss, 2.94 V and 125 C.

Every clocked cell starts from a consistent state through ``.ic``: Q low and Q_N high
(the data's first value on the chain), and the outputs of every core that is open in
the clock's first phase with them, M low and M_N high for the flip-flop, M high and
M_N low for the divider. A cross-coupled pair also has a balanced solution, and a
``.nodeset`` did not hold it: ngspice's gmin stepping dropped it, and the flip-flop and
the divider started with Q equal to Q_N and left that state only after some edges,
which moved the flip-flop's clock devices' Vbc by 60 to 90 mV from one deck to the
next. ngspice still warns that its temperature limiting function received NaN while
its dynamic gmin stepping fails, and the operating point then completes by true gmin
stepping.

The largest time step is 0.5 ps. The deck takes the largest value of each figure over
the time points, so a coarse step reads a peak low, and at 2 ps ngspice also gave up
with "Timestep too small" (always on the bias cell's Q1) at a time that moved with any
small change of the deck. The library's worst figures against the step, from our own
runs on the extracted netlists with the default integration and with gear:

========= ================================================ =================================
step      Vce of npn13G2, ss, 2.94 V, 125 C (trap / gear)  Vbc, fast model (trap / gear)
========= ================================================ =================================
2 ps      1572.4 / 1564.8 mV                               483.5 / 488.7 mV
1 ps      1578.3 / 1573.8 mV                               470.6 / 475.4 mV
0.5 ps    1585.3 / 1583.3 mV                               470.1 / 471.4 mV
0.25 ps   1586.5 / 1586.5 mV                               469.9 / 470.2 mV
========= ================================================ =================================

At 0.5 ps the default integration ran every condition through, also with the
divider's clock shifted by 1 ps (figures moved by 1.7 mV at most), and lies within 3 mV
of the 0.25 ps run. A condition now takes 43 to 78 s on one core, about twice the 2 ps
deck.

Figures from signoff
--------------------

The worst figure of each row over its four conditions, from ``make test`` at commit
fcb7d0c (signoff's headroom rows, extracted netlists):

============================ ======== ============ ================= ================================
figure                       limit    tt           ss                worst set by
============================ ======== ============ ================= ================================
Vce of npn13G2               1600 mV  1518 mV      1577 mV           odcml_eclbuf_1 Q1, 125 C, 2.94 V
Vce of npn13G2V              2200 mV  1999 mV      1996 mV           odcml_bias_1 Q2, 125 C, 2.94 V
Vbc                          500 mV   474 mV       462 mV            odcml_eclbuf_1 Q4, 125 C, 2.94 V
reverse Vbe                  1000 mV  -294 mV      -303 mV           odcml_eclbuf_1 Q3, 125 C, 2.94 V
============================ ======== ============ ================= ================================

The reverse Vbe stays negative: no emitter is ever above its base. The largest
npn13G2V Vce belongs to the bias cell's follower, whose collector is at VCC and whose
emitter is VB. The ECL buffer sets the other three. Its off input device and its
cascodes sit closest to their limits while the chain toggles: the off cascode's
emitter rises while its device is off, and the load node dips under its low level on
each edge. At 0 C the largest Vbc is the ZGL driver's pair on its 60 ohm line (406 mV
at tt, 2.94 V). The buffers alone gave 1057, 2000, 396 and -440 mV at commit 675c513.

The stretch row at -40 C (``vbc_cold_stretch``, printed and not gating) gave 394 mV
at tt and 377 mV at ss, both at 2.94 V, on the driver's pair.

With the latch and the flip-flop on the chain, signoff's headroom rows on the
extracted netlists give (``signoff run`` at commit b98f30e):

============================ ======== ============ ================= ================================
figure                       limit    tt           ss                worst set by
============================ ======== ============ ================= ================================
Vce of npn13G2               1600 mV  1539 mV      1574 mV           odcml_eclbuf_1 Q1, 125 C, 2.94 V
Vce of npn13G2V              2200 mV  2000 mV      1997 mV           odcml_bias_1 Q2, 125 C, 2.94 V
Vbc                          500 mV   469 mV       453 mV            odcml_eclbuf_1 Q3 (tt), Q4 (ss)
reverse Vbe                  1000 mV  -131 mV      -151 mV           odcml_dff_1 xmaster_Q1, 125 C
============================ ======== ============ ================= ================================

The reverse Vbe is now set by the flip-flop's master track device. While its clock
device is off, the track pair's common emitter follows the higher of D and D_N one
small Vbe down, so when D falls the emitter of Q1 stays within about 130 mV of its
base. The ECL buffer's figures moved by up to 21 mV, because odcml_buf_2 now drives
both clocked cells and the ZGL driver, and its edges are slower. The stretch row gave
402 mV at tt and 388 mV at ss, now on odcml_eclbuf_2's Q4.

With the divider, the forced starts and the 0.5 ps step (``make test`` at commit
1fc54c8):

============================ ======== ============ ================= ================================
figure                       limit    tt           ss                worst set by
============================ ======== ============ ================= ================================
Vce of npn13G2               1600 mV  1557 mV      1585 mV           odcml_eclbuf_1 Q1, 125 C, 2.94 V
Vce of npn13G2V              2200 mV  2000 mV      1997 mV           odcml_bias_1 Q2, 125 C, 2.94 V
Vbc                          500 mV   461 mV       446 mV            odcml_eclbuf_2 Q4 (tt), Q3 (ss)
reverse Vbe                  1000 mV  -128 mV      -151 mV           odcml_dff_1 xmaster_Q1, 125 C
============================ ======== ============ ================= ================================

The ECL buffer's input device now reads 1585 mV at ss, 2.94 V and 125 C, 15 mV under
its limit and 8 mV over the 2 ps deck's figure (1577 mV at commit b98f30e), because the
finer step catches more of its peak. The stretch row at -40 C gave 392 mV at tt and 383
mV at ss, on odcml_eclbuf_2's Q4.

The divider's own worst figures over signoff's conditions and our fast-model run:

============================ ========== ========= ======================= =================
device                       model      worst     where                   limit
============================ ========== ========= ======================= =================
Vce, master clock Q6         npn13G2    1250 mV   ss, 2.66 V, 0 C         1600 mV
Vce, pull-down Q4            npn13G2V   1961 mV   hbt_bcs, 2.94 V, 125 C  2200 mV
Vbc, master hold Q3          npn13G2    371 mV    hbt_bcs, 2.94 V, 125 C  500 mV
reverse Vbe, slave track Q2  npn13G2    -193 mV   hbt_bcs, 2.94 V, 125 C  1000 mV
============================ ========== ========= ======================= =================

At -40 C (the stretch condition) its master clock device reaches 1286 mV. Its clock
devices carry the whole 2 mA tail in an Nx 1 device and heat by 21.9 K at the fast
model, so they sit near 147 C at 125 C ambient. The flip-flop's clock devices heat by
11 K.

The flip-flop's figures moved with the forced start: its npn13G2 Vce from 1286 to 1301
mV (xslave_Q6, ss, 2.66 V, -40 C), and its clock devices' Vbc fell from 176 to 114 mV
(xmaster_Q6) and from 151 to 78 mV (xslave_Q6), because with the ``.nodeset`` it
started balanced and flipped on the first edges.

With the ECL buffers' cascode base drop, odcml_eclbuf_2 at 0.38 V and the new
odcml_eclbuf_3 (``signoff run`` on the tree of commit 7afba60):

============================ ======== ============ ================= ================================
figure                       limit    tt           ss                worst set by
============================ ======== ============ ================= ================================
Vce of npn13G2               1600 mV  1372 mV      1407 mV           odcml_eclbuf_1 Q1, 125 C, 2.94 V
Vce of npn13G2V              2200 mV  2001 mV      1998 mV           odcml_bias_1 Q2, 125 C, 2.94 V
Vbc                          500 mV   440 mV       444 mV            odcml_zglrcv_1 Q2, 125 C, 2.94 V
reverse Vbe                  1000 mV  -129 mV      -152 mV           odcml_dff_1 xmaster_Q1, 125 C
============================ ======== ============ ================= ================================

The ECL buffer's input device fell from 1585 to 1407 mV at ss, because R6 puts its
collector 0.15 V (scaled) lower, and the ECL cascodes no longer set the library's
Vbc: at 0.38 V their worst in our fast run below is 431 mV (odcml_eclbuf_2 Q4), where
the 0.3 V cascode read 470 mV with its base on VCC. The receiver's pair now sets it.

Our own run at the fast model
-----------------------------

Neither sign-off corner holds the fast HBT model (hbt_bcs), where Vbe is lowest and
so Vce highest. ``make headroom`` runs the same deck at hbt_bcs, 2.94 V and 125 C
with typical resistors, on the extracted netlists, and fails when a figure is over its
limit. The worst device of each cell, from ``make test`` at commit fcb7d0c:

============= ========== ============== ========= ========= ============ ==============
device        model      cell           Vce       Vbc       reverse Vbe  self-heating
============= ========== ============== ========= ========= ============ ==============
Q2 follower   npn13G2V   odcml_bias_1   2008 mV   -1318 mV  -680 mV      2.7 K
Q3 tail       npn13G2V   odcml_buf_1    1950 mV   -1098 mV  -743 mV      13.3 K
Q2            npn13G2    odcml_buf_2    940 mV    418 mV    -422 mV      6.6 K
Q3 tail       npn13G2V   odcml_buf_2    1953 mV   -1001 mV  -743 mV      14.4 K
Q3 pull-down  npn13G2V   odcml_zgldrv_1 1974 mV   -825 mV   -720 mV      6.3 K
Q5            npn13G2    odcml_zgldrv_1 785 mV    428 mV    -380 mV      1.5 K
Q1            npn13G2    odcml_zglrcv_1 784 mV    433 mV    -704 mV      7.1 K
Q3 keep-alive npn13G2V   odcml_zglrcv_1 1865 mV   -992 mV   -704 mV      4.3 K
Q1            npn13G2    odcml_eclbuf_1 1523 mV   -12 mV    -297 mV      1.6 K
Q3 cascode    npn13G2    odcml_eclbuf_1 757 mV    478 mV    -268 mV      0.8 K
============= ========== ============== ========= ========= ============ ==============

With the divider and the 0.5 ps step (``make test`` at commit 1fc54c8) the fast run
gives 1560 mV for the npn13G2 Vce (odcml_eclbuf_1 Q1), 2008 mV for the npn13G2V Vce
(odcml_bias_1 Q2), 470 mV of Vbc (odcml_eclbuf_2 Q4) and a reverse Vbe of -104 mV
(odcml_dff_1 xmaster_Q1); at 2 ps it had given 1555, 2008, 484 and -103 mV. With the
cascode base drop (``make headroom`` on the tree of commit 7afba60) it gives 1373 mV
(odcml_eclbuf_1 Q1), 2008 mV, 451 mV (odcml_zglrcv_1 Q2) and -104 mV. The new
odcml_eclbuf_3 reads at most 1225 mV of Vce (Q1) and 404 mV of Vbc (Q4), and
odcml_eclbuf_2 at most 1205 mV (Q6) and 431 mV (Q4).

The clocked cells from the same run on the extracted netlists, each row the worst
over the role's devices and over the fast run and signoff's four conditions at tt and
ss. The schematic netlists gave Vce, the pairs' Vbc and the reverse Vbe within 25 mV
of these, and the tails' Vbc up to 58 mV higher (198 mV on the latch's).

============================ ========== ========= ======================= ========= ======================= ========= ==============
device                       model      Vce       where                   Vbc       where                   reverse   self-heating
============================ ========== ========= ======================= ========= ======================= ========= ==============
followers Q1, Q2             npn13G2    1183 mV   ss, 2.94 V, 0 C         0 mV      base at VCC             -558 mV   8.8 K
pull-downs Q3, Q4            npn13G2V   1968 mV   hbt_bcs, 2.94 V, 125 C  -508 mV   ss, 2.66 V, 0 C         -720 mV   7.5 K
track pairs (core Q1, Q2)    npn13G2    1040 mV   ss, 2.94 V, 0 C         407 mV    hbt_bcs, 2.94 V, 125 C  -105 mV   7.1 K
hold pairs (core Q3, Q4)     npn13G2    940 mV    ss, 2.94 V, 0 C         409 mV    hbt_bcs, 2.94 V, 125 C  -122 mV   7.1 K
clock pairs (core Q5, Q6)    npn13G2    1280 mV   ss, 2.94 V, 0 C         188 mV    ss, 2.94 V, 125 C       -496 mV   11.0 K
tails (core Q7)              npn13G2V   1195 mV   hbt_bcs, 2.94 V, 125 C  169 mV    ss, 2.66 V, 0 C         -747 mV   7.9 K
============================ ========== ========= ======================= ========= ======================= ========= ==============

The largest reverse Vbe of the two cells, -105 mV, is the flip-flop's master track
device at hbt_bcs, and the latch's hold device follows at -122 mV. The tail's Vbc peaks
at the clock crossing, where both clock devices carry half the tail and its collector
dips; at 169 mV it is far from the 0.63 V that the review's first case found for a
2.375 V supply.

The bias cell's follower (2008 mV) still has the highest Vce in the library, 192 mV
under the npn13G2V limit. The plan's hand figure for a tail at this condition (2.94 - 0.78 - 0.15 V =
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
1.875 V from ngspice. The latch's tail gets the same check with one more Vbe, that of a
clock follower at its share of the reference current, between VCC and the clock pair:
1.007 V from the formula against 1.007 V from ngspice on the extracted netlist. Both
of the divider's 2 mA tails get it too: 0.959 V from the formula, within 3 % of
ngspice.

The generator's own check
-------------------------

Before any layout exists, ``odcml::describe`` checks every stack from its table of
Vbe at the slow, typical and fast models, 2.66 and 2.94 V and 0 and 125 C. The tail
current at each condition is the bias cell's reference current there, solved from the
same table (0.83 to 1.28 times its design value), and V_Re and the swing scale with
it. At hbt_bcs, 2.94 V and 125 C the check gives the buffers' pair a Vbc of 0.385 V
and the tail a Vce of 1.951 V, against 0.387 V and 1.951 V from the run above.

The check also runs the three resistor corners, because an rsil load does not track
the rppd that sets the currents (see Resistor corners in the design document). Its
figures hold DC states only, so they come out under the bench's, which takes the
largest value while the chain toggles: the ECL buffer's off input device 1.162 V
against 1.407 V from the bench at ss, the 0.38 V cascodes' Vbc 0.295 V against
0.431 V, and the ZGL driver's pair 0.366 V against 0.428 V in our own run above
(before the cascode base drop the ECL figures were 1.236 against 1.577 V and 0.385
against 0.474 V). The clocked cells
show the same: the check gives their clock pairs a Vbc of 0.048 V against 0.188 V on the
bench and their upper pairs 0.385 V against 0.409 V, because the clock devices' bases
and collectors move apart while the clock switches. The bench is the judge; the check
refuses stacks before any layout exists.
