odcml design
============

odcml cells are SiGe HBT current-mode gates for the IHP SG13G2 PDK. A cell steers
a fixed tail current between two npn13G2 devices into resistor loads, so its outputs
swing a few hundred millivolts below VCC and never saturate anything. This document
explains the supply and levels, the slice template that every row cell is drawn on,
the generator that turns one Tcl description into the schematic, layout, LEF and
Verilog of a cell, the characterisation, the bias cell and the benches. The headroom
of every device is in the Headroom document, and the findings of the plan's review and
how each is covered are in the Design review document beside this one.

Supply and levels
-----------------

The library runs from one supply, VCC = 2.8 V +/- 5 % (2.66 to 2.94 V), with VEE =
0 V on the substrate, over a die temperature of 0 to 125 C with the models'
self-heating on. Two device kinds are used, each held to its own breakdown limit.

========== ============================================= ========= =============================================
device     where                                         Vce limit source
========== ============================================= ========= =============================================
npn13G2    switching pairs, emitter followers, cascodes  1.6 V     the model's vce_max
npn13G2V   tails and follower pull-downs                 2.2 V     BVceo minimum (process specification, 3.3)
========== ============================================= ========= =============================================

Every HBT also keeps Vbc <= 0.5 V and a reverse Vbe of at most 1.0 V (BVEBO minimum,
SG13G2 process specification, section 3.1). Tails are npn13G2V with an emitter resistor, biased from
the shared rail VB, and every tail drops V_Re = 0.15 V across its resistor at the
design condition (2.8 V, 25 C, typical models). A cell sets its current by its resistor
and device size, never by its own VB. The bias cell's reference current moves with VCC
and temperature, so every tail current and swing moves with it (see Bias cell).

===== ============================================================================= =========== ===============
level used by                                                                       high        low
===== ============================================================================= =========== ===============
L1    every logic pin but the ZGL receiver's outputs, CML buffer, ZGL driver input  VCC         VCC - 0.3 V
L2    ECL buffer, lower pairs of two-level cells                                    L1 - Vbe    L1 low - Vbe
===== ============================================================================= =========== ===============

Headroom of the buffers
~~~~~~~~~~~~~~~~~~~~~~~

The generator refuses any description whose stack breaks a limit (see Parameter
checks). For the two buffers it computes these worst cases from its table of Vbe
against current, corner and temperature, over 2.66 and 2.94 V, 0 and 125 C and the
typical, fast and slow HBT models (`odcml::check::headroom`, run by tests/checks.test
in `make test`). The tail current at each condition is the bias cell's reference
current there, which the generator solves from the same table, so V_Re and the swing
scale with it:

============ ========= ============ ========= ============================
device       quantity  worst        limit     where
============ ========= ============ ========= ============================
Q1, Q2       Vce       0.917 V      1.6 V     hbt_wcs, 2.94 V, 0 C
Q1, Q2       Vbc       0.385 V      0.5 V     hbt_bcs, 2.94 V, 125 C
Q3 (tail)    Vce       1.951 V      2.2 V     hbt_bcs, 2.94 V, 125 C
Q3 (tail)    Vbc       -0.773 V     0.5 V     hbt_wcs, 2.66 V, 0 C
============ ========= ============ ========= ============================

Both buffers run 1 mA per Nx, so their figures are the same. The pair's Vbc is the
swing, 0.3 V at the design condition and 0.385 V where the reference runs 1.28 times
its design current. The tail's 1.951 V was compared with an ngspice operating point
of the same stack at hbt_bcs, 2.94 V and 125 C (tests/headroom_sim.test), which gives
1.937 V, and with the headroom bench's own run there (1.951 V, see Headroom). The
parameter check lets a swing up to 0.5 V through, but the headroom check now refuses
any swing over 0.39 V, where the on device's Vbc reaches 0.5 V at that condition.

Slice template
--------------

Every row cell sits on one site and one height, so any two cells abut in any flip.

===================== =====================================================================
item                  rule
===================== =====================================================================
site                  ``odcml_site``, 0.48 um (the Metal2 pitch) by 22.68 um, CLASS CORE,
                      SYMMETRY X Y
cell width            a multiple of 0.48 um, and an even number of sites so that the
                      centre line falls between two Metal2 tracks
cell height           22.68 um = 54 x 0.42 um (the Metal1 pitch)
supply rails          VCC along the top edge and VEE along the bottom edge, Metal1 and
                      Metal5, each 3.0 um wide and centred on the edge
rail via stacks       Via1 to Via4 with Metal2 to Metal4 landings of 0.8 by 0.7 um, at most
                      4.8 um apart, the first and last 1.2 um from the sides, and 0.4 um
                      clear of the edge so that stacks of the row across never meet
bias rail             VB on Metal3, 0.96 um wide, centred at half height (11.34 um), so
                      flipped rows keep it in place; inside a cell Metal3 carries only VB
                      and the rails' landings
signal pins           Metal2 on the vertical tracks x = 0.24 + k x 0.48 um; each
                      differential pair on two neighbouring tracks
substrate taps        one ptap1 strip on VEE under the bottom rail of every cell, 0.6 um
                      in from each side; there are no tap cells
edges                 nothing but the rails within 0.5 um of a left or right edge
block straps          VCC, VB and VEE on TopMetal1, 3.0 um wide, a group every 40 um;
                      Metal4 carries no strap
===================== =====================================================================

The height comes from the tallest device column, which in the buffers is the tail
under the pair under the loads:

========================================== =========
part                                        height
========================================== =========
half of the VEE rail                         1.50 um
npn13G2V (Nx = 1, El = 2.5 um) with gap      8.82 um
pSD spacing (pSD.b, 0.31 um) and margin      0.35 um
npn13G2                                      7.11 um
gap to the load's EXTBlock                   0.35 um
rppd load with its heads and EXTBlock        2.11 um
Metal1 feed to the VCC rail                  0.94 um
half of the VCC rail                         1.50 um
========================================== =========

Two-level cells (latch, mux, XOR, AND) cannot stack a third row of devices in that
height, so their lower pair will sit beside the tail rather than under the upper pairs.

Rails carry every tail's current. The SG13G2 process specification (section 2.15, 11 years
at 105 C) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1,
0.4 mA per cut of Via1 to Via4 and 1.4 mA per TopVia1 cut. A 3 um Metal5 rail carries
6 mA, and Metal1 adds 3 mA. The rails bench measures the VEE shift and the density on a
row and on the routed block.

VB straps
~~~~~~~~~

Every rail via stack has a Metal4 landing, and stacks sit wherever the cells put them,
so a vertical Metal4 strap across a row's rails would short VB to VCC or VEE
somewhere. VB is therefore strapped on TopMetal1, between the VCC and VEE straps, and
its strap drops through Metal5 and Metal4 only onto the Metal3 VB rail at mid-row,
where no cell draws Metal4 or Metal5. signoff's routed check runs LVS on the whole
block, where such a short would show (see Routed block).

Generator
---------

One description per cell, ``cells/NAME.tcl``, names the topology and its parameters:

.. code-block:: tcl

   odcml::cell odcml_buf_1 cml_buffer {
       nx 1
       tail_ma 1.0
       load rppd
       swing 0.3
   }

``odcml::describe NAME`` checks the parameters, sizes every device and returns the
device list with its nets, the ports in order, and the stack that the headroom check
reads. The schematic and the layout are both built from that list, so they share
device names and nets.

Each topology has one file of its own under ``tcl/odcml`` (``cml_buffer.tcl``,
``ecl_buffer.tcl``, ``zgl_driver.tcl``, ``zgl_receiver.tcl``, ``bias_cell.tcl``), which
holds its devices and pins, its parameter checks, its headroom model and its
placement. The shared files hold what every topology uses: the template, the device
sizing, the schematic writer, the drawing primitives of ``layout.tcl`` and the headroom
engine of ``checks.tcl``.

============ ======================================== ========================== ================================
view         written by                               committed                  path
============ ======================================== ========================== ================================
schematic    tcl/odcml/schematic.tcl (xschem 3.4)     yes                        ``xschem/NAME.sch``, ``.sym``
netlist      ``xschem -n`` from the schematic         yes                        ``netlists/NAME.spice``
devices      scripts/devices.py, the kit's PCells     no                         ``build/devices/``
layout       the topology's file in Magic             no                         ``build/gds/NAME.gds``
LEF          Magic ``lef write``; pins, site in Tcl   yes                        ``lef/NAME.lef``, ``lef/odcml_site.lef``
extracted    ``signoff extract``                      no                         ``build/extracted/NAME.spice``
Liberty      tcl/odcml/characterise.tcl, liberty.tcl  yes                        ``lib/odcml_tt.lib``, ``lib/odcml_ss.lib``
Verilog      tcl/odcml/verilog.tcl, delays from tt    yes                        ``verilog/NAME.v``
Vbe table    scripts/vbe_table.tcl (ngspice)          yes                        ``tcl/odcml/vbe_table.tcl``
block        tcl/odcml/block.tcl (netlist), OpenROAD  netlist only               ``block/odcml_block.v``,
             and KLayout (block/)                                                ``build/block/``
============ ======================================== ========================== ================================

``make`` writes every view into ``build/``, and ``make update`` copies the committed
kinds over ``xschem/``, ``netlists/``, ``lef/``, ``lib/`` and ``verilog/``. The Vbe table that
the headroom check reads is written by ``tclsh scripts/vbe_table.tcl`` and committed,
and ``make`` writes a second copy into ``build/`` for the same comparison. signoff's rebuilt
check fails when a committed view differs from the one just built.

Devices come from the kit's KLayout PCells, written once into a device library GDS
together with a Tcl file of each device's box and terminal metal. Magic reads that
GDS with ``gds readonly true``, places the devices by their origin and draws the
wiring, rails and pins around them. Magic's own npn generator is not used, because
its GDS fails the kit's DRC deck.

LEF pins
~~~~~~~~

Magic's ``lef write`` gives each pin every shape of its net, so the signal pins came
out with Metal1 and the GatPoly of resistor heads, and VB as a signal pin with an
antenna gate area. The layout build rewrites the LEF straight after it:

- signal pins (A, A_N, Y, Y_N, T, T_N) keep only their Metal2 stub under the pin's
  label on its track, so the router reaches them there alone. The rest of the net's
  metal is an obstruction. With the whole net as the pin, OpenROAD's pin access took
  14 min on the block with the divider, whose Q and Q_N carry about 50 um of feedback
  wire each, against 77 s without it; with stubs the whole block flow took 16 s;
- VB becomes an INOUT power pin without antenna figures and keeps Metal3 and above,
  the mid-row rail that the block's VB strap drops onto;
- VCC and VEE keep everything but GatPoly, which no pin keeps.

Every shape a pin gives up moves into OBS on its own layer. A pin with no shape left,
or any line inside the MACRO that the rewrite does not know, stops the build and
leaves no LEF behind.

Parameter checks
~~~~~~~~~~~~~~~~

A description is refused, with a message naming the cell and the parameter, and
nothing is written when:

- a parameter is given twice;
- nx is not an integer from 1 to 10 (the npn13G2 model's range);
- tail_ma is not positive, is above ICMAX (3.5 mA per Nx, process specification
  section 3.1), or needs an npn13G2V tail above Nx = 4 (0.5 mA per Nx per um of El, El = 2.5 um);
- follower_ma (ECL buffer) fails the same limits as tail_ma, the npn13G2V limit being
  that of its pull-downs, or its pull-downs' emitter resistor does not fit the cell
  height, or R6 (0.15 V over both followers' current) is too short to draw;
- load is neither rppd nor rsil, or its resistor does not fit the cell height;
- swing is below 0.15 V (the pair does not switch fully) or above 0.5 V (the on device's
  Vbc equals the swing; in the ECL buffer the on cascode's Vbc is the swing less R6's
  0.15 V, so its limit is 0.65 V);
- any device of the stack breaks its headroom: Vbc at the slow model, 2.66 V and 0 C,
  Vce at the fast model, 2.94 V and 125 C, and reverse Vbe, taken as the worst over the
  whole range.

Resistor corners
~~~~~~~~~~~~~~~~

The headroom check runs every HBT corner, supply and temperature at each of the three
resistor corners too. Every current in the library is set by the bias cell's rppd
reference resistor, so a swing I x R_L follows the load against rppd: an rppd load
cancels, while an rsil load does not. ``scripts/resistor_table.tcl`` writes
``tcl/odcml/resistor_table.tcl`` from ngspice operating points of the kit's models (each
kind against its own value at res_typ and 25 C), and ``make`` writes a second copy for
signoff's rebuilt check. The ratio of rsil to rppd that the check applies:

============ ========= ========= ========= =========
corner       -40 C     0 C       25 C      125 C
============ ========= ========= ========= =========
res_typ      0.794     0.920     1.000     1.320
res_wcs      0.828     0.960     1.042     1.373
res_bcs      0.754     0.875     0.951     1.258
============ ========= ========= ========= =========

A figure that a resistor corner other than res_typ sets is labelled with it, for
example ``hbt_bcs, 2.94 V, 125 C, res_wcs``.

Resistor sizing
~~~~~~~~~~~~~~~

A resistor's width is set by the current it must carry continuously, at 1 mA per um of
width, which is what the Metal1 on its heads allows (the poly itself carries more).
Its length then follows from the kit's own equation, R = 2 R_head / w + R_sheet x l /
(w + dw), with R_sheet = 260 ohm and R_head = 35 ohm um for rppd (7 ohm and 4.5 ohm um
for rsil). A resistor too short for the PCell's 0.5 um minimum is widened. For the
buffers, with the resistance that ngspice finds for the kit's model at res_typ and
27 C with 1 mA through it (tests/devices.test holds each within 2 %):

=========== ====== ================ ====== ======= =========
cell        device resistance       w      l       ngspice
=========== ====== ================ ====== ======= =========
odcml_buf_1 R1, R2 300 ohm (load)   1.0 um 0.89 um 298.7 ohm
odcml_buf_1 R3     150 ohm (V_Re)   1.4 um 0.54 um 149.4 ohm
odcml_buf_2 R1, R2 150 ohm (load)   2.0 um 0.89 um 150.0 ohm
odcml_buf_2 R3     75 ohm (V_Re)    2.7 um 0.51 um 74.8 ohm
=========== ====== ================ ====== ======= =========

A resistor longer than its floorplan allows is cut into up to eight equal segments in
series, each its own device in the schematic (R1, R1b, R1c ...), so LVS matches them
one by one. A segment over 10 um keeps its 10 nm grid. The kit's rsil PCell has no
bends parameter (only rppd and rhigh have one), so long rsil loads are always drawn
as straight segments joined on Metal1. The buffers keep a 1.6 um slot for each load
between the pair and the VCC rail, so their check still refuses an rsil load of CML
swing (300 ohm at 1 mA is about 43 um at 1 um width). The ZGL receiver gives its
loads the cell's full height instead (see ZGL receiver). Its load, sized the same way,
is four segments of w 2.3 um and l 11.08 um for 150 ohm at 2.3 mA, and ngspice gives
149.4 ohm for the four in series at res_typ and 27 C (tests/devices.test).

CML buffer layout
~~~~~~~~~~~~~~~~~

The pair sits side by side on the centre line, with the tail and its emitter resistor
below and the loads above. The emitters are joined by a Metal2 bar across the full pad
height, and the tail's collector rises to it on Metal1 at the centre. The bases and
collectors are brought on Metal2 to the two tracks beside the centre line, where the
pins A and A_N point down and Y_N and Y point up. The tail's base climbs on Metal3 to
the VB rail. Every wire and via array on the tail, load and supply paths is sized from
the tail current at the limits above (for example the tail riser is 1.0 um of Metal1 in
odcml_buf_1 and 2.0 um in odcml_buf_2).

=========== ============== =========== ============ ================
cell        size           area        Nx (pair)    tail
=========== ============== =========== ============ ================
odcml_buf_1 14.40 x 22.68  326.6 um2   1            1 mA, npn13G2V Nx 1
odcml_buf_2 18.24 x 22.68  413.7 um2   2            2 mA, npn13G2V Nx 2
=========== ============== =========== ============ ================

Both pass signoff's drc, lvs, pex, lef, original and abutment checks (`make test`).

ZGL driver
----------

odcml_zgldrv_1 (topology ``zgl_driver``) is the sending half of Ha and Brewer's
transimpedance-transconductance pair. It takes A and A_N at L1 through two emitter
followers and switches its tail current between the two line wires Z and Z_N with an
npn13G2 pair at L2. The receiver's common-base pair takes the wires on its emitters, so
the line carries the tail current as DC, all of it on one wire while the clock stops.
A high takes the tail from Z_N, so Z follows A at the receiver.

====== ========== ================================ ================================
device model      nets                             size
====== ========== ================================ ================================
Q1, Q2 npn13G2    C VCC, B A / A_N, E FA / FA_N     Nx 1 (followers)
Q3, Q4 npn13G2V   C FA / FA_N, B VB                 Nx 1, El 2.5 um (pull-downs)
Q5     npn13G2    C Z_N, B FA, E tail               Nx 2
Q6     npn13G2    C Z, B FA_N, E tail               Nx 2
Q7     npn13G2V   C tail, B VB, E degeneration      Nx 2, El 2.5 um (tail)
R1, R2 rppd       pull-down emitters to VEE         300 ohm, w 0.7 um (0.5 mA)
R3     rppd       degeneration to VEE               75 ohm, w 2.7 um (2 mA)
====== ========== ================================ ================================

The description takes nx 2, tail_ma 2.0, follower_ma 0.5 and line_ohm 60, the largest
series resistance per wire that the cell is rated for (about 3 mm of line in the paper).
Beside the refusals of the buffers for nx and the currents, the generator refuses a
follower current over ICMAX of its Nx 1 follower or over the npn13G2V pull-down's rating,
a line_ohm that is not a positive number, and either emitter resistor that does not fit
(below about 19.5 uA). The pull-down's rating is tested first, because a follower of
Nx 1 would otherwise never reach it past ICMAX.

Headroom
~~~~~~~~

The headroom model follows every current with the bias cell's reference, as for the
buffers. The followers sit one Vbe at the follower current below A, the pair's common
emitter one more Vbe below the high follower. The receiver's bases sit at
``odcml::template::zgl_base`` (VCC - 0.15 V at 2.8 V, scaling with VCC), and its pair is
taken at the driver's nx. The on emitter carries the tail current and its 15 %
keep-alive share, and the off emitter the share alone. The on wire sits a further tail
current times line_ohm below, and this drop sets the pair's Vbc:

============ ========= ============ ========= ============================
device       quantity  worst        limit     where
============ ========= ============ ========= ============================
Q5, Q6       Vbc       0.366 V      0.5 V     hbt_wcs, 2.94 V, 125 C
Q5, Q6       Vce       0.803 V      1.6 V     hbt_wcs, 2.94 V, 0 C
Q1, Q2       Vce       1.200 V      1.6 V     hbt_wcs, 2.94 V, 0 C
Q3, Q4       Vce       1.989 V      2.2 V     hbt_bcs, 2.94 V, 125 C
Q7 (tail)    Vce       1.192 V      2.2 V     hbt_bcs, 2.94 V, 125 C
Q7 (tail)    Vbc       0.098 V      0.5 V     hbt_wcs, 2.66 V, 0 C
============ ========= ============ ========= ============================

The reverse Vbe stays negative everywhere (-0.412 V at worst, on the pair). The pair's
Vbc reaches 0.5 V at a line of 114 ohm per wire, and the headroom check refuses anything
more (tests/zgl_driver.test). With the tail and pull-downs at their drawn sizes and an
ideal receiver, ngspice gives 0.351 V for the pair's Vbc at hbt_wcs, 2.94 V and 125 C,
against the model's 0.366 V. The pull-downs share the tail's VB at half its current
density, so they draw about 16 % more than the model's follower current and hold FA
about 10 mV lower. The model's figure is therefore the higher one.

Layout
~~~~~~

Three rows of devices do not fit the height, so the pull-downs and the tail share the
lower row on the tap strip (R1, Q3, Q7, R3, Q4, R2 from the left, with the npn13G2V
boxes of Q3 and Q7 abutting), and the followers and the pair share the upper row, the
pair on the centre line and the followers outside it. Each pull-down's collector rises
on Metal1 under its follower's emitter, short of the follower's base bar, and reaches
the emitter pad on Metal2. A thin Metal2 branch from there takes FA to the outer end of
the pair device's base. Each input runs from the outer end of its follower's base,
down between the rows and in to the two tracks beside the centre line, where A and A_N
point down. The tail's collector rises between the pair's base bars onto their Metal2
emitter bar. The bases of Q3, Q4 and Q7 climb on Metal3 to the VB rail.

Z and Z_N carry the full tail current, so their wiring is sized for the highest tail
current in the operating range, 2.80 mA (see The ZGL line). Each collector bar is
covered over its whole 3.7 um by Metal1, which reaches a via array of 24 Via1 cuts.
From there a Metal2 wire 1.45 um high runs to a Metal2 pin 1.45 um wide, centred on the
track 1.2 um from the centre line, and the pin runs up to 20.68 um. The two pins are
0.95 um apart. The other paths are sized at their own design currents:

==================================== =============================== ==========
path                                 wiring                          cuts
==================================== =============================== ==========
Z, Z_N (2.80 mA at the highest)      3.7 um Metal1, 1.45 um Metal2   24 Via1
tail riser onto the emitter bar      2.0 um Metal1                   12 Via1
pull-down collector to follower      0.5 um Metal1, 0.5 um Metal2    2 Via1
R1, R2 upper heads (0.5 mA)          Metal1 over the head's outside  2 Via1
R3 upper head (2 mA)                 1.0 um Metal2 strap             6 Via1
follower collectors to VCC           1.85 um Metal1
==================================== =============================== ==========

The collector bars of the npn13G2V devices are thickened over their whole length by
our Metal1, so the current that runs along a bar to its riser stays within 1 mA/um. The
head of a 0.7 um resistor takes a single cut, too few for 0.5 mA, so a second row stands
on Metal1 over the head's outer edge. The layout build counts the cuts of every via on these
paths by Magic's own cut rule and stops when a via has too few for its current. The
cut counts above were read back from the GDS.

The cell is 33.60 x 22.68 um (762.0 um2), set by the lower row. Its pins:

====== ========= ====== =====================================================
pin    direction level  function
====== ========= ====== =====================================================
A, A_N input     L1     the data pair
Z, Z_N output    line   Z = A: A high takes the tail current from Z_N
VB     inout     bias   from the bias cell
VCC    inout     supply the followers only; the tail comes through the line
VEE    inout     ground
====== ========= ====== =====================================================

ECL buffer
----------

odcml_eclbuf_1 takes its inputs at L2 and gives its outputs at L2, so it can drive
and be driven by ECL lines and the lower pairs of two-level cells. Its pair would see
two Vbe from base to collector if its collectors went to the loads directly, so each
collector is cascoded by an npn13G2, and emitter followers bring the cascode
collectors X and X_N down a Vbe to Y and Y_N. The cascode bases and the followers'
collectors share one node, cascode_base, which R6 holds 0.15 V under VCC
(``ecl_cascode_drop``) with the followers' steady current:

====== ========== ================================ =====================================
device model      nets                             size
====== ========== ================================ =====================================
Q1, Q2 npn13G2    C CA, CB; B A, A_N; E tail       Nx = nx (the pair)
Q3, Q4 npn13G2    C X_N, X; B cascode_base;        Nx = nx (the cascodes)
                  E CA, CB
Q5, Q6 npn13G2    C cascode_base; B X, X_N;        Nx = nx (the followers)
                  E Y, Y_N
Q7, Q8 npn13G2V   C Y, Y_N; B VB; E to R3, R4      Nx for follower_ma, El 2.5 um
Q9     npn13G2V   C tail; B VB; E to R5            Nx for tail_ma, El 2.5 um (the tail)
R1, R2 load       VCC to X_N, X                    swing / tail_ma, 300 ohm in odcml_eclbuf_1
R3, R4 rppd       pull-down emitters to VEE        V_Re / follower_ma, 150 ohm
R5     rppd       tail emitter to VEE              V_Re / tail_ma, 150 ohm
R6     rppd       VCC to cascode_base              0.15 V / (2 x follower_ma), 75 ohm
====== ========== ================================ =====================================

The followers draw their pull-downs' current whichever way the cell switches, so R6
carries a steady 2 x follower_ma and its drop follows the bias cell's reference like
every swing. The drop comes off the on cascode's Vbc (the swing less 0.15 V) and off
the pair's Vce, and the pair's Vbc rises from about zero to about the drop. The first
ECL buffers had their cascode bases and follower collectors on VCC, which held the
swing to 0.3 V: the headroom bench read 474 mV of Vbc on the on cascode at 0.3 V, so
0.38 V would have passed 0.5 V. With R6 the parameter check lets a swing up to 0.65 V
through, and R6 must be drawable, which holds the followers to 3.75 mA.

odcml_eclbuf_1 runs nx 1, a 1 mA tail, 1 mA followers and a 0.3 V swing with rppd
loads. Its VB pin carries the bases of three npn13G2V, so it loads the bias cell
like three 1 mA tails.

odcml_eclbuf_2 is the same circuit sized to drive the 3 mm line into its 64 ohm
termination: nx 2, a 2 mA tail, 1.6 mA followers (pull-downs of Nx 2) and a 0.38 V
swing (190 ohm loads). It is 52.80 x 22.68 um. Its followers are held to 1.6 mA because
their emitter pads take four Via1 cuts; 2.5 mA stopped the layout build, which refuses
a via with too few cuts.

odcml_eclbuf_3 is odcml_eclbuf_1 with a 0.38 V swing (380 ohm loads), the gate that
takes a terminated line. The far end of the 3 mm line carries under 100 mV per wire,
and a pair switches that only partly, so the receiving gate's output is a fraction of
its own swing. With odcml_eclbuf_1 in that place the line bench read 163 mV at ss
(see the Line study). Its outputs sit lower than L2 when low, which every ECL input of
the library takes (see Headroom).

Headroom
~~~~~~~~

The generator's model drives the pair from an ECL buffer of the library, so A high is
VCC less a follower's Vbe and A low the library's largest ECL swing lower (0.38 V, from
odcml_eclbuf_2 and odcml_eclbuf_3), whatever the cell's own swing. The pair's common
emitter sits a Vbe under A high and the on cascode's emitter a Vbe under
cascode_base. The off cascode carries the off device's current, which is
exp(input swing / VT) smaller, so its emitter sits the input swing over the on one's.
As in the CML buffer every current, V_Re, the swing and R6's drop follow the bias
cell's reference. The worst figures over the range, for the 0.3 V cell and for the
0.38 V ones where they differ:

========== ========= ====================== ========= ============================
device     quantity  worst                  limit     where
========== ========= ====================== ========= ============================
Q1, Q2     Vce       1.162 V                1.6 V     hbt_wcs, 2.94 V, 0 C
Q1, Q2     Vbc       0.192 V (0.206 V in    0.5 V     hbt_bcs, 2.94 V, 125 C
                     odcml_eclbuf_2)
Q3, Q4     Vce       0.778 V (0.711 V)      1.6 V     hbt_wcs, 2.66 V, 0 C
Q3, Q4     Vbc       0.192 V (0.295 V)      0.5 V     hbt_bcs, 2.94 V, 125 C
Q5, Q6     Vce       1.077 V (1.162 V)      1.6 V     hbt_wcs, 2.94 V, 0 C
Q5, Q6     Vbc       0.192 V                0.5 V     hbt_bcs, 2.94 V, 125 C
Q7, Q8     Vce       1.951 V (1.965 V)      2.2 V     hbt_bcs, 2.94 V, 125 C
Q9 (tail)  Vce       1.154 V (1.168 V)      2.2 V     hbt_bcs, 2.94 V, 125 C
Q9 (tail)  Vbc       0.130 V                0.5 V     hbt_wcs, 2.66 V, 0 C
========== ========= ====================== ========= ============================

The reverse Vbe stays negative everywhere (-0.309 V at most, the pair and cascodes).
The followers' Vbc is the drop itself while their base is high. The tail sits two Vbe
under VCC here instead of one, so at the slow model, 2.66 V and 0 C its collector is
0.13 V under its base and its Vce only 0.73 V. The off pair device's Vce (1.092 V) and
the pull-downs' (1.951 V) were compared with an ngspice operating point of the whole
stack, R6 included, at hbt_bcs, 2.94 V and 125 C with A high (tests/ecl_buffer.test,
5 % allowed), which gives 1.087 V and 1.939 V.

Layout
~~~~~~

The cell is 41.28 x 22.68 um (936.2 um2). The tail stands on the centre line on the
tap strip, as in the CML buffer, with its emitter resistor on its right and a
pull-down on each side, each with its own emitter resistor on its right. Over the VB
rail the six npn13G2 abut in one row, from the left: Q5, Q4, Q2, Q1, Q3, Q6. The
pair's emitter bar, the tail riser and the inputs on the two centre tracks are those
of the CML buffer.

- Each cascode has its load over it, fed as in the CML buffer, and its base rises on
  a 0.3 um Metal1 strap at its boundary with the pair to the cascode_base bus; it
  carries base current only.
- R6 stands on the centre line under the VCC rail, fed from the rail on Metal1. Under
  its lower head runs the cascode_base bus, 0.8 um of Metal2 from one follower's
  collector to the other, clear of the output pins below it.
- The pair's collectors reach the cascode emitters on a 0.5 um Metal2 band through
  four Via1 cuts each. The band starts at the lower edge of the collector bar, because
  a band centred on the bar would come within 0.11 um of the pair's emitter pads.
- X and X_N leave the outer end of each cascode's collector on Metal2, go down the
  boundary between cascode and follower and enter the inner end of the follower's base.
- Each follower's collector rises to the bus on 1.0 um of Metal1. Its current leaves the
  emitter pad downward on 0.5 um Metal2, runs under the upper row and lands on the
  pull-down's collector through four Via1 cuts.
- Y and Y_N go up from the emitter pads on 0.2 um Metal2 and along to the two centre
  tracks 0.9 um over the collector bars, where their pins point up.

Its pins:

====== ========= ====== =====================================================
pin    direction level  function
====== ========= ====== =====================================================
A, A_N input     L2     the data pair, from another ECL buffer
Y, Y_N output    L2     Y = A, a follower's Vbe under the load levels
VB     inout     bias   from the bias cell (three npn13G2V bases)
VCC    inout     supply
VEE    inout     ground
====== ========= ====== =====================================================

The L2 levels were measured on the extracted cell with VB from the bias cell
(``tests/levels.test``): VCC - 0.880 V and VCC - 1.172 V at tt, VCC - 0.813 V and
VCC - 1.102 V at ss. The follower's Vbe from the Vbe table (0.878 V at 1 mA, 25 C)
matches the high level within 10 mV (``tests/characterise.test``).

Characterisation and Liberty
----------------------------

We characterise the netlist that ``signoff extract`` writes into ``build/extracted``,
which is the netlist that signoff's own logic and arcs checks simulate. One ngspice
process runs a cell's whole grid at one corner. Its deck holds one instance of the cell
per grid point, each with its own supply source, input sources and loads, so that one
transient gives every arc, slew, energy and pin charge at once. The processes run in
their own folders under ``build/characterise/CORNER/CELL`` with one thread each, as many
at once as there are cores (``make JOBS=N`` sets the number). Every figure is read from
a ``meas`` line, and a missing or unparsed value stops the run with the arc and grid
point in the message.

The input pair is driven with complementary straight ramps between the low and high
levels of its pin's level, crossing at mid-swing, as signoff drives a ``legal`` pair.
L1 is VCC - 0.3 V to VCC at every corner. L2 (the ECL buffer) and line (the ZGL
receiver's inputs) sit a Vbe under VCC, so their levels are measured on the extracted
cells at each corner and kept in ``odcml::template::corner_levels``
(``tests/levels.test`` holds them within 2 mV of a fresh measurement). signoff takes no
params for the specification's corners, so in ``signoff/odcml.toml`` such a level is
the straight line in vdd through its value at tt (2.8 V) and at ss (2.66 V), for
example ``vdd - 0.8800 + 0.4786 * (2.8 - vdd)`` for the L2 high level, which
``odcml::characterise::level_expression`` writes and a unit test compares. The grid is
5 slews (5, 10, 15, 20 and 40 ps, 20 to 80 %) by 6 loads (1, 4, 7, 10, 16 and 25 fF) on
both outputs. The Liberty
thresholds are 50 % for delay and 20 % and 80 % for slew. signoff reads them as shares
of each pin's swing: the input's drive levels, and the output's own settled levels in
each run, so the characteriser measures the outputs the same way. With a fixed tail
current the output swung 323 mV at ss against 304 mV at tt; with the bias cell's
reference both are within 2 mV of 300 mV.

Each deck also holds the points midway between grid points. The characteriser fails
when a table's interpolation misses one of them by more than 2.5 % or 1 ps, whichever
is more, which is half of what signoff's arcs check allows. That is our rule for adding
grid points where a table bends. The 15 ps slew and the 7 fF load were added for the
ECL buffer, whose rising output slew at tt goes from 9.2 ps at 10 ps to 10.5 ps at 15
ps and 9.8 ps at 20 ps, so the midpoint at 15 ps missed the table by 1.03 ps. The 16 fF
load was added earlier: with VB from the bias
cell, the fall transition of odcml_buf_1 between 10 and 25 fF at 5 to 10 ps missed
by 1.06 ps, because a falling output leaves the resistor's time constant for the tail
current's limit between those loads. 

VB comes from the bias cell, instantiated beside every grid point's cell on a supply of
its own, so that its current is not counted in the cell's supply current. The ZGL
driver also gets the library's receiver on a supply of its own, because its outputs
have a voltage only when a receiver takes them. The same lines are the cells'
``fixture`` in ``signoff/odcml.toml``, and a unit test holds the two equal.

The cells with L2 inputs go into a library file of their own,
``lib/odcml_ecl_CORNER.lib``, the others into ``lib/odcml_CORNER.lib``. Both state their
thresholds as shares of each pin's swing, which is how signoff reads them. Two things
of the ZGL pair cannot be stated in Liberty, and are on the open list with that reason.
The driver's output is a current into the receiver's emitters, whose voltage moves
about 80 mV and rings, so a crossing of it marks no logic edge (the 20 to 80 % slew of
Z came out anywhere from 1.5 ps to 496 ps in one table). Its pins Z and Z_N therefore
have a function and internal energy but no timing arc. The receiver's inputs are its
emitters, a resistance of VT over each emitter's current (tens of ohms) that takes the
line's signal current, so charge over swing measures that current (about 3.2 pF at
tt) and no capacitance; Liberty carries the net's extracted wiring capacitance (4.8
fF) instead. The bias cell itself, which has no logic, gets a Liberty cell with its area,
static power and the capacitance of its line pins T and T_N (both ramped together
through the far end of an ECL line, VCC - 1.2 V to VCC - 0.9 V), marked ``dont_use``.

Other figures:

- Pin capacitance is charge over swing, taken on both edges over the whole grid, with
  the base current's step at the input crossing taken out.
- Leakage is the static power from VCC in each input state. In CML this is the tail
  current times VCC.
- Energy is the supply energy of each input edge beyond the static power, less VCC^2
  times the load of the output that rises at that edge, because a power tool adds that
  itself. A CML output draws far less than that from the supply, so the tables are
  negative. signoff judges each output pin's rise plus fall energy against the whole
  cell's, so both Y and Y_N carry the cell's full energy of each edge, and a tool that
  adds the internal energy of both pins counts it twice.
- The Verilog models take their specify delays from the tt Liberty at 10 ps and 4 fF.

Figures of the committed Liberty at 10 ps and 4 fF, from ``make test`` at commit
fcb7d0c (A to Y, and Z to Y for the receiver; the driver has no timing arc):

============== ====== ========= ========= ========= ========== ============ ============
cell           corner rise      fall      rise slew fall slew  input cap    static power
============== ====== ========= ========= ========= ========== ============ ============
odcml_buf_1    tt     2.88 ps   3.02 ps   8.65 ps   3.85 ps    8.97 fF      2.82 mW
odcml_buf_2    tt     2.44 ps   2.45 ps   7.41 ps   3.56 ps    16.60 fF     5.63 mW
odcml_eclbuf_1 tt     4.31 ps   5.96 ps   9.23 ps   3.18 ps    8.55 fF      8.40 mW
odcml_zgldrv_1 tt                                              4.01 fF      3.19 mW
odcml_zglrcv_1 tt     2.95 ps   4.46 ps   10.38 ps  10.25 ps   4.77 fF      8.16 mW
odcml_buf_1    ss     3.40 ps   3.82 ps   9.40 ps   4.57 ps    10.30 fF     2.49 mW
odcml_buf_2    ss     2.92 ps   3.16 ps   8.48 ps   4.30 ps    19.25 fF     4.97 mW
odcml_eclbuf_1 ss     5.37 ps   7.96 ps   10.02 ps  4.01 ps    9.80 fF      7.42 mW
odcml_zgldrv_1 ss                                              4.35 fF      2.92 mW
odcml_zglrcv_1 ss     4.86 ps   5.79 ps   11.41 ps  11.03 ps   4.77 fF      7.27 mW
============== ====== ========= ========= ========= ========== ============ ============

With the ECL buffers' cascode base drop and the receiver's MIM, the changed cells read
(``make`` on the tree of commit 7afba60, same conditions):

============== ====== ========= ========= ========= ========== ============ ============
cell           corner rise      fall      rise slew fall slew  input cap    static power
============== ====== ========= ========= ========= ========== ============ ============
odcml_eclbuf_1 tt     4.35 ps   6.11 ps   8.75 ps   3.28 ps    8.60 fF      8.40 mW
odcml_eclbuf_2 tt     4.53 ps   6.11 ps   8.23 ps   3.45 ps    15.87 fF     14.82 mW
odcml_eclbuf_3 tt     4.70 ps   6.56 ps   8.79 ps   3.75 ps    8.61 fF      8.40 mW
odcml_zglrcv_1 tt     2.07 ps   5.19 ps   10.21 ps  9.91 ps    6.58 fF      8.17 mW
odcml_eclbuf_1 ss     5.43 ps   8.15 ps   9.40 ps   4.15 ps    9.92 fF      7.42 mW
odcml_eclbuf_2 ss     5.70 ps   8.13 ps   9.08 ps   4.39 ps    18.50 fF     13.18 mW
odcml_eclbuf_3 ss     5.99 ps   8.68 ps   9.54 ps   4.71 ps    9.92 fF      7.42 mW
odcml_zglrcv_1 ss     3.78 ps   6.84 ps   11.05 ps  11.14 ps   6.58 fF      7.28 mW
============== ====== ========= ========= ========= ========== ============ ============

The drop costs odcml_eclbuf_1 under 0.2 ps at tt. The receiver's input capacitance is
the wider Z wiring's, and its 0.5 pF MIM is on RB, not on a pin.

The driver's static power is its two followers only: its tail current comes through
the line from the receiver's supply, so the receiver's static power carries it (with
its keep-alives and divider). The CML buffers' output swing is 301 mV at tt and 299 mV
at ss. signoff's logic check holds the buffers' outputs to 90 % of the 0.3 V swing (low
at most VCC - 0.27 V) and high within 30 mV of VCC, at both corners. One figure of each
cell was compared with a hand calculation in ``tests/characterise.test``, each within
the margin that the test states:

============== =========================================== ============ ============
cell           figure                                      hand         ngspice
============== =========================================== ============ ============
odcml_buf_1    output swing, I x R_L                       0.300 V      within 10 %
odcml_buf_1    rising delay per fF of load, ln 2 x R_L     208 fs/fF    within 20 %
odcml_eclbuf_1 high output, VCC less one follower Vbe      0.878 V      within 10 mV
odcml_zglrcv_1 output swing, line current x R_L            0.300 V      within 10 %
odcml_zgldrv_1 static power, VCC x two follower currents   3.2 mW       within 10 %
============== =========================================== ============ ============

The follower currents of the driver are solved from VB and the Vbe table, because its
pull-downs run at half the replica's current density and draw about 16 % more than
their nominal 0.5 mA. The falling delay's slope of odcml_buf_1 lies outside the rising
edge's margin, so a swapped edge would be caught.

Latch and flip-flop
~~~~~~~~~~~~~~~~~~~

A clocked cell takes a chain of decks at each corner, run one after the other on one
thread in ``build/characterise/CORNER/CELL``: ``timing`` first, then one deck for each
step of the setup and hold search (``search1`` to ``search10``). The chains start
before the cells of one deck, ss first, because they take longest.

The timing deck holds a grid of 5 slews (5, 7.5, 10, 20 and 40 ps) by 4 loads (1, 4, 10
and 25 fF) and the points between them. At every point the clock and the data toggle in
turn, 200 ps apart, with the point's slew. The latch's D rises and falls while CLK is
high, and CLK then closes, opens onto the other level of D, closes and opens again. The
flip-flop's CLK rises once onto each level of D, and D switches once in each state of
CLK. The one transient gives the delay and slew tables of CLK to Q and Q_N
(``rising_edge``), the latch's D to Q and Q_N while it is transparent
(``combinational``), the energy of the two clock edges that change Q, the static power
in each state of CLK and D, and the charge of every input edge. The outputs start from
the stored value through ``.ic``, because the flip-flop's slave holds at the start and
with a ``.nodeset`` its operating point at ss settled in the other state. The grid
started at 4 by 4. The 7.5 ps slew was added for the latch's D to Q fall transition on
the extracted netlist at tt, which dips at light load between 5 and 10 ps (5.94 ps
midway against 6.05 to 8.38 ps at the corners) and missed the table by 1.02 ps. A 2.5 fF
load in its place missed by 1.16 ps.

D's charge depends on the state. While the clock steers the tail through the track
pair, D also moves the charge of the tail current, and while the core holds it moves
only the junctions'. On the extracted latch at tt that is 8.6 fF against 5.7 to 5.8 fF.
Liberty takes the geometric mean of the least and the greatest edge, 7.0 fF, which is
within a factor of 1.23 of either. The plain mean of the edges, 5.9 fF on the schematic
latch at tt, was 1.35 times the least charge over swing that signoff measured, at the
edge of its bound. CLK drives a follower's base and takes the same charge in every
state.

Setup and hold are those of D, rising and falling, against the closing edge: CLK
falling for the latch (``setup_falling``, ``hold_falling``) and rising for the
flip-flop (``setup_rising``, ``hold_rising``). Each is a table of 3 D slews by 3 CLK
slews (5, 10 and 40 ps). The offset is the time between the middle crossings of D and
CLK, counted before the edge for setup and after it for hold, and the outputs carry
1 fF, the grid's least load. We do not take it from a delay push-out, because a CML
latch's D to Q delay shrinks as D nears the edge. A trial stores the right value when

- each output lies in the logic window of ``signoff/odcml.toml``, high at or above
  VCC - 0.03 V and low at or below VCC - 0.27 V, from 80 ps after the latest edge of
  the deck to the end of the run 50 ps later, at the new D for setup and the old D for
  hold, and
- under hold, Q - Q_N keeps its sign for the whole run, so a flip that recovers counts
  as lost.

The figure is the least offset that stores, found by bisection over a fixed number of
steps. The first step runs both ends of a bracket from -40 to 40 ps, which must fail
and store. Eight steps follow and leave 0.31 ps between the last offsets that failed and
stored. The last step runs the figure plus 1 ps, which must store as well, or the
search stops as unsound. Each step is one deck with an instance for every search's
trial. Setup at an offset drives the same waveform as hold at minus that offset, and
while the two searches agree they ask for the same waveforms, so a step has 18 to 36
instances where the trials number 36 to 72. The search decks take a 2 ps time step.
With 1 ps they took half as long again, and of 864 decisions on the extracted netlists
at tt two went the other way, both for one waveform of the flip-flop at its boundary,
which would move that table entry by less than 1 ps.

Under hold we first kept each output on its own side of the middle of its swing as
well. That failed for the flip-flop. Its slave lifts both outputs as it opens, by 49 %
of the swing at tt on a 5 ps clock edge whatever D does, and the figure followed that
glitch (8.75 ps at one point of the table against 2.19 ps beside it). For the latch the
rule put the hold 1.0 ps (tt) and 1.6 ps (ss) past the offset where Q - Q_N turns, most
of the 2 ps by which signoff's arcs check moves either way from a table. With the rule
above, the latch's held output still dips by 64 % of the swing at the figure (schematic
netlist, 10 ps), and by 40 % (tt) and 47 % (ss) 2 ps past it, near the 50 % that
signoff's disturbance check uses. The chains therefore run ss first, and
``tests/clocked.test`` checks the hold at ss against a scan of its own.

Every instance has a bias cell of its own, as in signoff's runs. One bias cell for the
whole deck ran the latch's chain at tt in 124 s against 177 s, but its VB then carries
50 tails against a rating of 24 and takes the kick of every clock edge at once. The
latch's CLK to Q moved by up to 0.91 ps (6 %), its hold by up to 0.62 ps and its static
power by 0.7 %, so we kept one per instance.

In Liberty the latch has ``latch (IQ, IQN)`` with enable CLK and data_in D, and the
flip-flop ``ff (IQ, IQN)`` with clocked_on CLK and next_state D. CLK has ``clock :
true``, and CLK_N and D_N are plain inputs with their capacitance. The setup and hold
tables sit under pin D, related to CLK, on ``constraint_template``
(constrained_pin_transition by related_pin_transition). The clocked grids have
templates of their own, which a library carries only when it holds a clocked cell, so
the other cells' Liberty is unchanged byte for byte. The Verilog models store IQ
(``always @(CLK or D) if (CLK) IQ = D`` and ``always @(posedge CLK) IQ <= D``) and take
their specify delays and their ``$setup`` and ``$hold`` limits from the tt Liberty, the
delays at 10 ps and 4 fF and the limits at 10 ps on D and CLK, one for each edge of D.
Negative limits are written as they are.

Setup and hold at 10 ps on D and CLK (D rising, then D falling):

============= ====== ======================= ======================= ==================
cell          corner setup                   hold                    netlist
============= ====== ======================= ======================= ==================
odcml_latch_1 tt     -0.31 ps, -0.31 ps      0.62 ps, 0.62 ps        schematic
odcml_latch_1 ss     -0.94 ps, -0.94 ps      1.25 ps, 1.25 ps        schematic
odcml_dff_1   tt     0.00 ps, 0.00 ps        0.31 ps, 0.31 ps        schematic
odcml_dff_1   ss     -0.62 ps, -0.62 ps      0.94 ps, 0.94 ps        schematic
odcml_latch_1 tt     -1.56 ps, -1.25 ps      1.88 ps, 1.56 ps        extracted
odcml_latch_1 ss     -2.81 ps, -2.19 ps      3.13 ps, 2.50 ps        extracted
odcml_dff_1   tt     -2.19 ps, -1.56 ps      2.50 ps, 1.88 ps        extracted
odcml_dff_1   ss     -3.44 ps, -2.81 ps      3.75 ps, 3.13 ps        extracted
============= ====== ======================= ======================= ==================

A negative setup lets D arrive after the clock's middle crossing. Setup and hold add up
to one bisection step, since the stored value turns at one offset. On the extracted
netlists, at 10 ps and 4 fF, the latch's CLK to
Q takes 9.07 ps rising and 10.21 ps falling at tt, D to Q 6.52 and 5.22 ps, and the
flip-flop's CLK to Q 11.20 and 13.30 ps. signoff's logic, liberty and arcs checks
passed both cells at tt and ss on the schematic and on the extracted netlists, with a
``kind = "models"`` configuration of their own.

Deck times on one core, one deck at a time, on the extracted netlists (a buffer's deck
takes 25 s at tt):

============= ====== ======= =========== ============== ============= =======
cell          corner timing  first step  middle steps   last step     chain
============= ====== ======= =========== ============== ============= =======
odcml_latch_1 tt     63 s    7 s         2.5 to 3.3 s   13 s          106 s
odcml_latch_1 ss     89 s    29 s        7.2 to 8.8 s   34 s          216 s
odcml_dff_1   tt     117 s   42 s        10 to 15 s     55 s          315 s
odcml_dff_1   ss     118 s   33 s        7.2 to 11 s    34 s          255 s
============= ====== ======= =========== ============== ============= =======

Two thirds of a flip-flop step is its operating point: ngspice needs about 1000
iterations of gmin stepping for it at either clock level, whatever the options tried
(noopiter, srcsteps, itl1, gmin, rshunt), while the latch's takes about 20. The whole
library took 12.6 minutes with ``-jobs 2``, of which the seven cells of one deck take
about 5 (their decks add up to 616 s).

One figure of each kind that signoff does not simulate again, or only roughly, is
compared with a hand calculation or a second simulation in ``tests/clocked.test``:

============== ================================================= ============ ============
cell           figure                                            reference    ngspice
============== ================================================= ============ ============
both           CLK to Q and Q_N rise per fF of load, ln 2 x R_L  208 fs/fF    within 10 %
both           clock edge energy per fF of load, -VCC^2          -7.84 fJ/fF  within 2 %
odcml_latch_1  static power, VCC x tail and follower currents    6.0 mW       within 5 %
odcml_dff_1    static power, VCC x tail and follower currents    8.8 mW       within 5 %
odcml_div2_1   static power in each state, the same              14.4 mW      within 5 %
odcml_latch_1  hold at ss and setup at tt, 10 ps                 own scan     within 0.62 ps
odcml_latch_1  CLK, and D while holding, small-signal at 1 GHz   3.1, 5.7 fF  within 10 %
============== ================================================= ============ ============

The slopes are taken between 10 and 25 fF. The tail current is constant, so the supply
draws nothing for the load, and the energy less VCC^2 times the load falls by VCC^2 per
fF.

The divider
~~~~~~~~~~~

odcml_div2_1 has no data pin, so its storage is a flip-flop whose next state is IQN,
and its deck is clock edges alone: four edges on the same grid, each rising edge
changing the stored value, rise and fall in turn. The one transient gives CLK to Q and
Q_N on both edges, their slews, the energy of the clock edges, the charge of CLK and
CLK_N and the static power in each state of CLK and Q. There is no setup or hold
search. The deck starts Q low and Q_N high through ``.ic``, and with them the
master's outputs M and M_N, which the open master copies from Q_N and Q while CLK is
low; the characteriser checks that those inner nets exist in the netlist first,
because ngspice only warns about an ``.ic`` on a missing node. In Liberty the divider
is ``ff (IQ, IQN)`` with ``clocked_on : "CLK"`` and ``next_state : "IQN"``, and the
Verilog model starts IQ at 0, as signoff's ``start`` of ``signoff/odcml.toml`` does
(Q low, Q_N and M high, M_N low). Its timing decks at tt and ss took 85 s side by
side on two cores in our own run, against 117 s for the flip-flop's timing deck alone
before its ten search steps.

At 10 ps and 4 fF, from ``make test`` at commit 1fc54c8 (extracted netlists):

============= ====== =============== =============== =============== =========== ============
cell          corner CLK to Q rise   CLK to Q fall   Q slew rise,    CLK cap     static power
                                                     fall
============= ====== =============== =============== =============== =========== ============
odcml_div2_1  tt     11.90 ps        12.63 ps        12.21, 6.74 ps  3.12 fF     14.21 mW
odcml_div2_1  ss     14.82 ps        16.29 ps        15.03, 9.00 ps  3.58 fF     12.66 mW
odcml_dff_1   tt     11.20 ps        13.30 ps        15.80, 5.99 ps
odcml_dff_1   ss     14.37 ps        17.57 ps        19.28, 7.64 ps
============= ====== =============== =============== =============== =========== ============

With twice the flip-flop's current into half its load, the divider's outputs switch
about as fast as the flip-flop's although they carry twice the wiring. signoff's logic,
liberty and arcs checks pass the divider at tt and ss.

Bias cell
---------

odcml_bias_1 sets VB for every tail of a row. An npn13G2V replica of a 1 mA tail (Q1,
with the tails' 150 ohm emitter resistor) is fed from VCC through the reference
resistor R1 into its collector X. The follower Q2, another npn13G2V, takes its base
from X and drives VB, which biases the replica, so the loop settles where the replica
carries the reference current. The follower supplies the tails' base currents, so VB
hardly moves under load, and the pull-down R3 keeps it on at no load.

====== ========== ================================ ================================
device model      nets                             size
====== ========== ================================ ================================
Q1     npn13G2V   C X, B VB, E degeneration        Nx 1, El 2.5 um (the replica)
Q2     npn13G2V   C VCC, B X, E VB                 Nx 1, El 2.5 um (the follower)
R1     rppd       VCC to X                         1026 ohm, w 1.0 um (1 mA)
R2     rppd       degeneration to VEE              150 ohm, w 1.4 um
R3     rppd       VB to VEE                        3.94 kohm, w 0.5 um (0.25 mA)
R4     rppd       T to T_N                         64 ohm, w 5.0 um (5 mA)
C1     cap_cmim   top plate VEE, bottom plate VB   14.14 um square, about 300 fF
====== ========== ================================ ================================

R1 is sized for 1 mA at the design condition. The reference current is (VCC - X) / R1,
with X two Vbe and V_Re above VEE, so it moves with VCC and with temperature: the
generator's solve of the loop gives 0.83 to 1.28 times the design current over 2.66
to 2.94 V, 0 to 125 C and the three HBT models, and every tail follows. The headroom
figures take this in (see Headroom). Because the loads are rppd like R1, the swing
I x R_L does not follow the resistor corner. The rated load is 24 tails of 1 mA
(odcml_buf_1 is one, odcml_buf_2 two).

R4 terminates the far end of an ECL line, 64 ohm across the pair for twice the ladder's
odd-mode impedance of about 32 ohm. It is 5 um wide, so its heads carry the 4.7 mA that
a 0.3 V differential swing drives through it. A ZGL line is terminated by its
receiver, never by R4.

The cell is 21.12 um wide. The replica, its emitter resistor, the follower and the
pull-down stand in a row on the tap strip, under the VB rail, with R1 over the replica
and the termination beside it, whose pins T and T_N are Metal2 pads over its heads.
The MIM covers the middle of the cell: its Metal5 plate is VB and drops through Via4
and Via3 onto the VB rail beside the MIM, and its TopMetal1 plate is VEE, brought down
in a 4 um band at the centre of the cell onto a Metal5 tongue of the VEE rail. The
band keeps 0.82 um from the cell edge, half the TopMetal1 spacing, so a flipped bias
cell across the rail stays clear. The cell therefore carries TopMetal1, which the
block's TopMetal1 straps must avoid.

The bias bench (``benches/bias.sp``, written by ``scripts/benches.tcl``) holds one bias
cell with a single odcml_buf_1 and another with its rated 24 tails of buffers, and
passes 1 mA through the termination. From ``make test`` at commit 675c513:

=================== ============ ============ ===========================
figure              tt           ss           limit
=================== ============ ============ ===========================
vb_v                0.982 V      0.903 V
vb_load_shift_mv    0.60 mV      2.54 mV      10 mV (specification)
tail_ma             1.009 mA     0.936 mA
tail_spread_pct     0.32 %       1.30 %
term_ohm            63.8 ohm     68.6 ohm     58 to 70 ohm (own row)
=================== ============ ============ ===========================

vb_load_shift_mv is VB with one tail less VB with the rated load, and tail_spread_pct
the change of a tail's current between the two. ``tests/bias.test`` runs the same
bench at tt and compares three figures with the generator's model of the cell: the
termination with its drawn resistance by the kit symbol's formula (63.9 ohm, bench
63.8 ohm), VB with the generator's solve of the loop (0.985 V, bench 0.982 V) and a
tail's current with the solved reference current (1.000 mA, bench 1.009 mA).

A block whose load passes one rating takes several bias cells on its VB net, so the
bench also holds two bias cells on one VB net with twice the rated load, each on a
supply of its own, beside a bare bias cell with no load. The extracted netlists give
(``signoff run`` at commit b98f30e):

===================== ============ ============ ==================================
figure                tt           ss           meaning
===================== ============ ============ ==================================
vb_parallel_v         0.982 V      0.903 V      VB of the pair
vb_parallel_shift_mv  0 mV         0 mV         one cell at its rated load less
                                                the pair at twice it
load_share_a_pct      50 %         50 %         the share of each cell in the
load_share_b_pct      50 %         50 %         pair's load, from its supply
===================== ============ ============ ==================================

A cell's share is its supply current over the bare cell's, against the sum of both.
The two cells are alike, so the pair holds VB where one cell holds its own load, and
the shift is solver noise of about 1e-10 mV, which the bench prints to 1 uV.
``tests/bias.test`` checks that the pair's VB is within a tenth of one cell's own load
shift, and compares one cell's added supply current with its 24 tails' base currents
from a second simulation of odcml_buf_1, less what its reference loses as the
follower's Vbe rises with the load: 34.7 uA by the formula against 34.8 uA in the
bench.

The shares hold only between alike cells on one ground. In our own run with the second
cell's VEE and VCC 1 mV above the first's, 0.06 mA moved from one follower to the
other, nearly twice the 0.035 mA that each carries of the load, so the higher cell took
92 % of it. VB then sat 0.52 mV higher, half the step, and at 7.5 mV it moved 5.0 mV,
as the lower cell's follower ran down towards its pull-down current alone.

ZGL receiver
------------

odcml_zglrcv_1 ends a ZGL line. The ZGL driver sinks its 2 mA tail from one wire or
the other, and the receiver's common-base npn13G2 pair takes the wires on its
emitters, Z on Q1 and Z_N on Q2. The current steered into a wire pulls that side's
collector down, so Y follows the wire that the driver leaves alone: Y = Z, as Z = A at
the driver. A keep-alive source on each emitter keeps the off side conducting, and the
pair's bases sit at RB, which a divider on VCC sets inside the cell.

====== ========== ======================================== ==========================================
device model      nets                                     size
====== ========== ======================================== ==========================================
Q1     npn13G2    C Y, B RB, E Z                           Nx 2
Q2     npn13G2    C Y_N, B RB, E Z_N                       Nx 2
Q3, Q4 npn13G2V   C Z or Z_N, B VB, E keepalive(_n)        Nx 1, El 2.5 um, 0.3 mA each
R1, R2 rsil       VCC to Y or Y_N                          150 ohm: 4 segments, w 2.3 um, l 11.08 um
R3     rppd       VCC to RB                                600 ohm, straight, w 0.5 um
R4     rppd       RB to VEE                                10.6 kohm: 3 segments, w 0.5 um
R5, R6 rppd       keepalive(_n) to VEE                     500 ohm, w 0.5 um, l 0.70 um
C1     cap_cmim   VCC (TopMetal1) to RB (Metal5)           500 fF, 20.35 x 16.38 um
====== ========== ======================================== ==========================================

The description takes nx, tail_ma (the line current that the driver's tail sets), load,
swing and base_ff (the MIM on RB). Each keep-alive is 0.15 times the line current (``zgl_keepalive_share``), so
each emitter carries 2.3 mA when its wire is on, and each load, R_L = swing / tail,
carries that as DC. The generator refuses a description when:

- nx is not an integer from 1 to 10;
- tail_ma is not positive, its keep-alive needs an npn13G2V above Nx = 4, or the line
  current and keep-alive together are above ICMAX (3.5 mA per Nx). With nx at most 10,
  ICMAX always refuses first, so the keep-alive's own refusal shows only in its message;
- load is neither rppd nor rsil;
- swing is below 0.15 V, or puts Vbc of the on device over 0.5 V at the design
  condition (swing x 1.15 - 0.15 V, so above 0.5652 V);
- a resistor does not fit: the loads and R4 in at most eight segments of at most 14.0
  and 9.5 um, the keep-alive emitter resistors and R3 straight within 1.6 um, which
  needs a line current of at least 1.04 mA;
- base_ff is not a number from 50 to 500 fF. The MIM is square up to the 16.38 um of
  height that the cell leaves it and grows wider beyond that, so 500 fF is 20.35 um
  wide and still fits the block's gap between two strap groups.

Base bias
~~~~~~~~~

R3 and R4 run 0.25 mA at 2.8 V and set RB to VCC x (1 - 0.15 V / 2.8 V), 2.65 V at
2.8 V, the template's ``zgl_base``. As a ratio it follows VCC. A current source at
RB was not used, because an npn13G2V with its collector there would see more than
2.2 V. ``tests/zgl_receiver.test`` checks RB in ngspice on the committed netlist, with
the driver's tail as an ideal sink on Z and VB from the check's own nodes, at the three
HBT and three resistor corners, 2.66 and 2.94 V, 0 and 125 C. RB stays between -9.56
and +1.74 mV of ``zgl_base``. The worst is at hbt_wcs, res_bcs, 2.94 V and 125 C, where
the pair's base currents are largest and R3, whose heads are a larger share of it than
of R4, falls least with the sheet resistance.

The MIM on RB
~~~~~~~~~~~~~

The driver's tail node dips about 90 mV each time its pair hands over, and the
charge of the capacitance on that node (the tail's collector, its wiring and the
pair's base-emitter junctions) is drawn through both wires at once. That common-mode
pulse reaches the far end about 27 ps after the differential edge. With RB on the bare
divider (568 ohm to AC ground) the pulse moved RB and so both emitters, and each wire
dipped 28 mV under its settled low at tt against a far-end swing of 84 mV: 37 % of
ringing on one wire against the specification's 25 %. C1 holds RB to VCC. In probe
runs of line_zgl on the extracted cells of 70ca05f with an ideal capacitor on RB (see
case Z4 of the design review), the ringing at tt and 5 GHz fell from
37.0 % to 13.2 % with 0.1 pF, 9.7 % with 0.3 pF and 8.9 % with 0.5 pF, and 7.7 % with
RB held by 100 pF, which is as far as the receiver alone can take it. The MIM takes
Metal5 and TopMetal1 over devices that use neither, so it costs the cell no area, and
500 fF was chosen. The kit's cap_cmim model has no plate parasitic, and the figures did
not change with the plates swapped.

Headroom of the receiver
~~~~~~~~~~~~~~~~~~~~~~~~

At each condition the driver's tail and both keep-alives scale with the bias cell's
reference. RB is ``zgl_base``, each emitter is a Vbe below it at its own current (tail
plus keep-alive on, keep-alive alone off), each collector is VCC less its emitter
current times R_L, and each keep-alive source has V_Re on its emitter and VB one Vbe at
its current above that. R_L is taken at every resistor corner and temperature against
the rppd that sets the currents (see Resistor corners), because rsil has a temperature
coefficient of 3100 ppm/K in the kit's model against rppd's 170 ppm/K: at 125 C and
res_wcs the load is 1.37 times its value against rppd. The check's worst figures:

============ ========= ============ ========= ====================================
device       quantity  worst        limit     where
============ ========= ============ ========= ====================================
Q1, Q2       Vce       0.953 V      1.6 V     hbt_wcs, 2.94 V, 0 C, res_bcs
Q1, Q2       Vbc       0.450 V      0.5 V     hbt_bcs, 2.94 V, 125 C, res_wcs
Q3, Q4       Vce       1.884 V      2.2 V     hbt_bcs, 2.94 V, 125 C
Q3, Q4       Vbc       -0.661 V     0.5 V     hbt_wcs, 2.66 V, 0 C
============ ========= ============ ========= ====================================

No reverse Vbe is above -0.69 V. At hbt_bcs, 2.94 V and 125 C the same ngspice bench
gives 1.881 V for the keep-alive source's Vce (check 1.884 V) and 0.419 V for the
pair's Vbc with the kit's loads at typical resistors (check 0.427 V), in
``tests/zgl_receiver.test``. A load of 162.3 ohm instead of 150 ohm is refused.

The first version of the cell held R_L at its drawn value and had its bases 0.1 V under
VCC. Its own ngspice bench then gave the pair 0.513 to 0.541 V of Vbc at res_wcs, 2.94 V
and 125 C, which the check did not see. The check now takes the resistor corners, and
the bases sit 0.15 V under VCC, which costs the driver's pair 0.05 V of Vbc (0.366 V at
worst) and leaves the receiver 0.05 V under its limit.

Receiver layout
~~~~~~~~~~~~~~~

The pair stands over the keep-alive sources on both sides of the centre line, Q1 over
Q3 on the left and Q2 over Q4 on the right, each source with its emitter resistor on
the outer side and its base on Metal3 to the VB rail. The loads stand outside them,
each a row of four segments that abut, since only EXTBlock surrounds rsil poly. The
first segment is fed from the VCC rail, and the last one is strapped across to its
collector. A load of an odd number of segments starts at its bottom and takes a 2.3 um
Metal1 riser to the VCC rail on its outer side. Such loads (swing 0.4 V, or rppd
loads) passed drc and lvs in a trial build, and no library cell uses them yet. The
divider stands at the left edge, with R4's three segments under the base bus and R3
over it. The bus crosses the left load on Metal2, clear of any riser, and runs on
Metal1 along both base bars.

C1 covers the left of the cell, over the divider, the left load and part of Q1, with
its Metal5 plate 0.6 um from the Metal5 rails. The plate takes the base bus through a
Via2 to Via4 stack 1.2 um right of the divider's column, and the TopMetal1 plate rises
in a 4 um band to a Metal5 tongue of the VCC rail, 0.82 um (half a TopMetal1 space)
inside the cell edge, as in the bias cell.

Every path of DC current is sized from its current at the limits of the process
specification (section 2.15). The Z wires are sized for the highest current in the
operating range (see The ZGL line), the other paths still for their design current:

==================================== ==================================================
path                                 drawn
==================================== ==================================================
Z and Z_N, 3.22 mA at the highest    Metal2 1.68 um wide from each pair emitter down to
reference                            its keep-alive collector, pin 1.68 um wide, and a
                                     strip as wide from the wire to the nearer emitter
                                     finger; Via1 at each keep-alive collector with the
                                     9 cuts that 3.22 mA needs or more (the build
                                     refuses fewer); the pair's own emitter vias 16 cuts
loads, 2.3 mA                        Metal1 joins 2.3 um tall, VCC feed 2.3 um wide, strap
                                     to the collector 2.3 um tall over the collector bar
keep-alive, 0.3 mA                   Metal2 0.3 um, one Via1 cut onto the emitter resistor
divider, 0.2 mA                      Metal1 0.3 um; the bus on Metal2 0.3 um with one Via1
                                     cut at each end
==================================== ==================================================

Y and Y_N take the two tracks at the centre line and leave the collectors above the
ends of the Z wires. Each Z wire covers the four tracks nearest the centre line on its
own side, under the Y tracks' ends, so Z and Z_N stand side by side, 0.24 um apart.

=============== ============== =========== ============ ================
cell            size           area        Nx (pair)    line current
=============== ============== =========== ============ ================
odcml_zglrcv_1  46.08 x 22.68  1045.1 um2  2            2 mA, 0.3 mA keep-alive
=============== ============== =========== ============ ================

Its pins:

====== ========= ====== =====================================================
pin    direction level  function
====== ========= ====== =====================================================
Z, Z_N input     line   the emitters; each takes its wire's current
Y, Y_N output    own    Y = Z, see below
VB     inout     bias   from the bias cell
VCC    inout     supply loads and divider, and through them the driver's tail
VEE    inout     ground
====== ========= ====== =====================================================

Y and Y_N are not at L1. A high output sits the keep-alive's drop under VCC. The rsil
loads swing 291 mV at tt and 396 mV at ss (rx_swing_mv in the line study, from signoff
run on the tree of 7afba60), and more wherever rsil runs high against rppd (see Resistor
corners).

The ZGL line
------------

A ZGL line's levels are the receiver's emitters: RB less a Vbe at the tail plus the
keep-alive on the wire that carries the tail, and RB less a Vbe at the keep-alive alone
on the other. These are the far-end levels. The driver's collector sits the line's
series resistance times the tail current below the far end on the wire that carries
the tail, and at the far end's level on the other, since the keep-alive does not flow
in the line. The far-end levels were measured on the extracted driver and receiver
with VB from the bias cell (``tests/levels.test``); the near end adds 2 mA x 60 ohm at
tt and that current scaled by the bias cell's reference at ss (0.936, from the bias
bench) to the far end's low level:

========== ==================== ==================== ============ ==================
corner     far end, high / low  near end, low        swing, far   swing, near
========== ==================== ==================== ============ ==================
tt         VCC - 0.964 / 1.043  VCC - 1.163          79 mV        199 mV
ss         VCC - 0.870 / 0.971  VCC - 1.083          101 mV       213 mV
========== ==================== ==================== ============ ==================

The line's own swing is set by the receiver, not by the driver, which is why it is
small and why the receiver's input is no matched termination. signoff judges the
receiver with its inputs at the far-end levels and the driver with a receiver as its
fixture, and both pass logic at tt and ss.

The line's DC current is the driver's tail, which follows the bias cell's reference.
``odcml::check::highest_scale`` takes the reference over the three HBT models, 2.66 and
2.94 V and 0 and 125 C, against the rppd reference resistor at its three corners, and
its largest value is 1.401 times the design current (hbt_bcs, 2.94 V, 125 C, res_bcs).
The Z wiring of both cells is sized for that: 2.80 mA in the driver, 3.22 mA with the
keep-alive in the receiver, at 2 mA/um of Metal2 (process specification, section
2.15). Our own run of line_zgl on the extracted cells at that condition
(tests/ladder.test, z-wiring-highest) measures 2.770 mA in the line, under the 2.80 mA
that the wiring is sized for, and reads zgl_line_density 0.955. At the specification's
corners the row reads about 0.68 at tt and 0.62 at ss. The earlier wiring, sized for
the nominal 2 mA, read 1.385 at that condition, and 1.064 at 2.94 V and 0 C with the
typical models.

Latch, flip-flop and divider
----------------------------

odcml_latch_1 (topology ``latch``) is a D-latch that is transparent while CLK is high,
odcml_dff_1 (topology ``flip_flop``) a master-slave flip-flop that stores D on the
rising edge of CLK, and odcml_div2_1 (topology ``divider``) that flip-flop with Q_N fed
back to the master's D and Q to its D_N inside the cell, so that Q toggles on every
rising edge of CLK. All three are built from one latch core of two levels over an
npn13G2V tail, in ``tcl/odcml/latch.tcl``. Every logic pin is at L1, CLK included, so
they take their clock straight from a CML buffer or a ZGL receiver.

The core's lower (clock) pair takes its clock at L2, from a pair of emitter followers
with npn13G2V pull-downs on VB. Q5 takes CK and feeds the track pair on D and D_N, and
Q6 takes CK_N and feeds the hold pair, which is cross-coupled from the outputs. The
clock pair's collectors are the upper pairs' common emitters, one Vbe under L1, so no
npn13G2 has its base at L2 and its collector at an L1 node (review case 2).

====== ========== ===================================== ==============================
device model      nets                                  size
====== ========== ===================================== ==============================
Q1, Q2 npn13G2    C Q_N, Q; B D, D_N; E track           Nx = nx (track pair)
Q3, Q4 npn13G2    C Q_N, Q; B Q, Q_N; E hold            Nx = nx (hold pair)
Q5, Q6 npn13G2    C track, hold; B CK, CK_N; E tail     Nx = nx (clock pair)
Q7     npn13G2V   C tail, B VB, E to R3                 Nx for tail_ma, El 2.5 um
R1, R2 load       VCC to Q_N, Q                         swing / tail_ma, 300 ohm
R3     rppd       tail emitter to VEE                   V_Re / tail_ma, 150 ohm
====== ========== ===================================== ==============================

The followers are those of the ZGL driver: Q1 and Q2 (npn13G2, Nx 1) from CLK and
CLK_N to CK and CK_N, and Q3 and Q4 (npn13G2V) pulling them down through 300 ohm
emitter resistors at follower_ma. The three descriptions take nx 1, load rppd, swing
0.3 and follower_ma 0.5, and tail_ma 1.0 for the latch and the flip-flop and 2.0 for
the divider, whose feedback wiring loads its outputs (see Layout). Its loads are then
150 ohm and its emitter resistors 75 ohm. The flip-flop's master is transparent while CLK
is low, so its clock pair takes CK_N on the track side; both latches share the one
pair of followers.

=============== ============================== ==================== ===============
cell            cores                          transparent while    load on VB
=============== ============================== ==================== ===============
odcml_latch_1   xcore                          CLK high             2 tails
odcml_dff_1     xmaster (D to M), xslave (M    master CLK low,      3 tails
                to Q)                          slave CLK high
odcml_div2_1    xmaster (Q_N to M), xslave     as the flip-flop     5 tails
                (M to Q)
=============== ============================== ==================== ===============

The load on VB counts each 1 mA tail and each pair of 0.5 mA followers as one tail,
as the rails bench and the block do.

The core as a subcircuit
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic writer places the core as a subcircuit, so each cell writes a second
schematic and symbol (``xschem/odcml_latch_1_core.sch``, ``odcml_dff_1_core.sch``) and
its netlist holds one subcircuit line per latch:

.. code-block:: spice

   xmaster D D_N CK_N CK M M_N VB VCC VEE odcml_dff_1_core
   xslave M M_N CK CK_N Q Q_N VB VCC VEE odcml_dff_1_core

Each cell has a core of its own name, so the netlists of two cells never define the
same subcircuit differently. The description keeps a flat device list as well, with
the core's devices and inner nets named ``xmaster_Q7`` and ``xmaster_tail``, which is
how ``signoff extract`` names them in its flat netlist. The headroom check, the layout
and the benches read that list.

Headroom
~~~~~~~~

The generator's check walks the two-level stack in every state. Followers and
pull-downs are taken high and low, clock devices on, off and at the crossing, and the
upper devices on and off in the active half of the core and in the idle one, whose
common emitter sits a swing higher because its clock device carries exp(swing / VT)
less current. At the clock crossing both clock devices carry half the tail with their
bases at mid-swing, which pulls the tail's collector down by about half the swing.
Every current, V_Re and the swing follow the bias cell's reference. The worst figures
of odcml_latch_1 over the range (the flip-flop's and the divider's are the same):

============ ========= ============ ========= ==========================================
device       quantity  worst        limit     where
============ ========= ============ ========= ==========================================
Q1, Q2       Vce       1.200 V      1.6 V     followers, hbt_wcs, 2.94 V, 0 C
Q3, Q4       Vce       1.989 V      2.2 V     pull-downs, hbt_bcs, 2.94 V, 125 C
core Q1-Q4   Vce       0.917 V      1.6 V     hbt_wcs, 2.94 V, 0 C
core Q1-Q4   Vbc       0.385 V      0.5 V     hbt_bcs, 2.94 V, 125 C
core Q5, Q6  Vce       1.200 V      1.6 V     hbt_wcs, 2.94 V, 0 C
core Q5, Q6  Vbc       0.048 V      0.5 V     hbt_wcs, 2.94 V, 125 C
core Q7      Vce       1.192 V      2.2 V     tail, hbt_bcs, 2.94 V, 125 C
core Q7      Vbc       0.190 V      0.5 V     tail at the crossing, hbt_wcs, 2.66 V, 0 C
============ ========= ============ ========= ==========================================

The reverse Vbe stays negative (-0.027 V at worst, an idle upper device at hbt_bcs,
2.94 V and 125 C). ``tests/latch.test`` builds the same stack in ngspice with VB from
the check, CLK and CLK_N at mid-swing and D high, at hbt_wcs, 2.66 V and 0 C: the
tail's Vbc is 0.195 V there against the check's 0.190 V. The upper pairs' Vbc is the
swing, so the check refuses a swing over 0.391 V, where the reference runs 1.28 times
its design current.

Layout
~~~~~~

A core is 33.79 um wide. The track pair (Q2, Q1) and the hold pair (Q3, Q4) abut in
the upper row over the VB rail, and the clock devices stand in the lower row right
under the two common emitters, so that each collector rises straight up to its
emitter bar on 1.0 um of Metal1 between the upper base bars. The tail and its emitter
resistor stand to the right of Q6. The tail's collector reaches the clock emitters on
a Metal2 band over Q6 and down between the two clock devices.

- Q_N is the collectors of Q1 and Q3, joined on a 1.0 um Metal1 bar with the load
  over the middle of the core.
- Q is the collector of Q2 under its load, and Q4's collector reaches it on a 0.8 um
  Metal2 run over the upper row. Q3's base drops from that run on Metal1 beside its
  collector, and Q4's base takes Q_N on a Metal2 wire over the hold emitter.
- D and D_N enter at the outer ends of Q1's and Q2's base bars, from pins on the two
  tracks under the track emitter. Q and Q_N are pins on the two tracks at the middle
  of the core, pointing down between Q1 and Q3.

The clock followers stand left of the cores, each over its pull-down, as in the ZGL
driver. Each pull-down's collector branches on Metal1 down to one of two Metal2 clock
lines (CK at 2.6 um, CK_N at 2.0 um) that run along the bottom of the cell under
every core, and the clock devices' bases take their line on Metal1 stubs from below.
In the flip-flop the master's Q_N and Q turn down in the free upper row over its tail,
on Metal2 and Metal1, and run into the slave's base bars from the left. Pin names and
clock taps are taken from the description's nets, so the layout follows any change of
the core's connections.

The divider is the flip-flop's floorplan with its data pins replaced by two feedback
wires. They run left on 0.3 um of Metal2 at 18.4 and 20.2 um, in the band between the
output runs and the VCC rail's via landings that no other Metal2 uses, and come down
in the left margin of the master's Q2, which holds no metal, into its base bars as
the slave's data wires do. The runs are about 48 um long and carry complementary
signals, so they are kept 1.5 um apart: at 0.4 um apart the extracted coupling
between Q and Q_N was 7.0 fF, and at 1.5 um it is 3.8 fF, against 1.4 fF in the
flip-flop. Q and Q_N still carry about 11 and 12 fF of wiring, against about 5 fF in
the flip-flop. With the flip-flop's 1 mA cores and 300 ohm loads the extracted divider
was too slow for its wiring: at ss and 25 GHz its outputs reached 175 mV between
settled levels. Its cores therefore run 2 mA into 150 ohm loads, the same 0.3 V swing
with half the time constant, and its tails are npn13G2V of Nx 2 (see Divide-by-2
bench). Q_N leaves the slave's middle load feed on a Via1 a metal
spacing over the output run, and Q rises straight from its output run. The wire on
the left riser (master D) takes the upper run and must reach the farther source, so
``odcml::layout::feedback_plan`` picks each source from the description's nets: with
the master's data inputs swapped, Q rises from the run's right end at Q4 instead and
takes the upper run, and the two wires still never cross. The divider is 7.68 um
wider than the flip-flop, for its larger tails.

=============== ============== =========== =====================
cell            size           area        devices
=============== ============== =========== =====================
odcml_latch_1   53.76 x 22.68  1219.3 um2  11 HBT, 5 resistors
odcml_dff_1     88.32 x 22.68  2003.1 um2  18 HBT, 8 resistors
odcml_div2_1    96.00 x 22.68  2177.3 um2  18 HBT, 8 resistors
=============== ============== =========== =====================

All three pass signoff's drc, lvs, pex, lef and original checks. In the abutment check every
spacing and enclosure rule passes, and the one failure is the kit's recommended count
of 800 npn13G2V emitters per chip, which signoff's array of every pair of cells in
every flip passes with 810 (a ``tool:`` row of the open list; the routed block holds 27).
Every path of DC current is sized for its current at the process specification's
densities, and the build counts the cuts of each via on those paths, as for the other
cells.

Pins of the three cells:

====== ========= ====== ====================================================
pin    direction level  function
====== ========= ====== ====================================================
D, D_N input     L1     data (latch and flip-flop only)
CLK,   input     L1     clock: the latch is transparent while CLK is high,
CLK_N                   the flip-flop stores on its rising edge, and the
                        divider toggles on it
Q, Q_N output    L1     Q = D as stored; the divider's Q toggles and has no
                        reset (signoff and the Verilog model start it low)
VB     inout     bias   from the bias cell (two, three or five tails)
VCC    inout     supply
VEE    inout     ground
====== ========= ====== ====================================================

Faults
~~~~~~

Four faults of ``signoff/odcml.toml`` plant a swap of D and D_N in the master latch,
two in the flip-flop and two in the divider:

- ``latch_d_swap``, the specification's fault, patches the master's subcircuit line
  in the committed ``netlists/odcml_dff_1.spice``. The core is mirror-symmetric, so
  the swap reads at the ports as Q and Q_N swapped, which ``lvs`` sees against the
  layout. The extraction is unchanged, so ``logic`` would still pass.
- ``latch_d_swap_source`` makes the same swap in ``tcl/odcml/latch.tcl``, so that the
  schematic, the layout and the extraction follow it and ``lvs`` passes. The extracted
  flip-flop then stores the inverse of D, and ``logic`` must catch it. Its build remakes
  only what logic reads (schematic, netlist, layout, extraction and Verilog), because
  characterising the broken cell would fail the build, which signoff counts as no catch.
- ``div2_d_swap`` is the specification's fault on the divider: its master's line in
  ``netlists/odcml_div2_1.spice`` takes Q on D and Q_N on D_N, while the drawn feedback
  keeps them crossed, which ``lvs`` sees.
- ``div2_d_swap_source`` makes that swap in the divider's description. The feedback
  wires follow it (see Layout), so lvs passes, and the divider holds its state instead
  of toggling. The div2 bench must count the missing edges at 25 GHz
  (``spec:div2_errors``). Its build remakes the schematic, the layout and the
  extraction, which is all the bench reads.

Divide-by-2 bench
-----------------

The ``div2`` bench (``benches/div2.tcl``, a command that signoff runs at each corner,
with the procs in ``tcl/odcml/div2.tcl``) clocks the extracted divider through an
extracted odcml_buf_1 from an L1 source pair, with VB from an extracted bias cell.
The buffer, the divider and the bias cell each have a supply of their own, so the
divider's power is read alone, and each output carries 5 fF, the load of the plan's
and the review's probes. The source's edges take a tenth of the clock period, and the
largest time step is a 64th of it, so a run takes about the same number of steps at
any rate. The deck sets the divider's start with ``.ic`` (Q low, Q_N high, M high
and M_N low, CLK low), because signoff's ``start`` reaches only its own logic and arcs
runs.

A run is 132 clock cycles. Judging starts at the fifth rising clock edge, the third
output cycle, which leaves 64 judged output cycles. The figures:

- ``errors``: each judged rising clock edge opens a window of one clock period in
  which Q - Q_N must cross zero exactly once, the other way from the window before.
  A missing crossing, an extra one, one in the wrong direction, one between windows
  and a clock edge that does not reach the divider each count once.
- ``swing_mv``: the settled level of each wire in each window is the median of five
  samples over the last quarter of the clock period, just before the next clock edge,
  which is when the master samples it. The swing is the median high less the median
  low, of the smaller wire.
- ``fmax_ghz``: the highest clock rate with no errors and at least the specification's
  200 mV of swing, by bisection over four steps between 25 GHz, which must pass, and
  70 GHz, which must fail (2.8 GHz resolution). A rate at which ngspice gives up counts
  as failing and is printed as such.

signoff runs the command twice at each corner: with ``SIGNOFF_FCLK`` set, for the rows
at 25 GHz, it prints errors and swing_mv at that rate; without it, it runs the
bisection and the kit comparison below and prints fmax_ghz. The bench's decks use
gear integration with reltol 1e-3, which halved their run time against the
characteriser's 1e-4 and moved the schematic divider's power by 0.04 %.

The divider's maximum rate is the extracted divider's at ss from this bench:
**30.6 GHz**, with a failing rate of 33.4 GHz above it. From ``make test`` at commit
1fc54c8 (signoff's runs of the bench):

======================================= ============ ============ =====================
figure                                  tt           ss           limit (specification)
======================================= ============ ============ =====================
errors at 25 GHz                        0            0            0
swing at 25 GHz                         249.8 mV     226.7 mV     at least 200 mV
power at 25 GHz (divider alone)         14.20 mW     12.64 mW
fmax_ghz (highest passing rate)         39.06 GHz    30.63 GHz    60 GHz, stretch
lowest failing rate                     41.88 GHz    33.44 GHz
swing at fmax_ghz                       208.2 mV     207.4 mV
======================================= ============ ============ =====================

At the failing rates the divider still makes no wrong edge: it fails on swing (194.3
mV at 41.88 GHz at tt, 195.1 mV at 33.44 GHz at ss). The four runs took 9 s each at 25
GHz and about 95 s each for the bisection with the kit's, on one core.

The 200 mV of swing sets the maximum rate. In our own runs of this bench on the first
extracted divider, with the flip-flop's 1 mA cores, the divider made no wrong edge up
to 53 GHz at tt and 39 GHz at ss, while its outputs settled lower and lower within
each half period, and it reached only 175 mV at ss and 25 GHz, which is why its cores
now run 2 mA. The same runs gave the schematic divider of 1 mA cores 44.7 GHz at tt
and 33.4 GHz at ss, and the review's schematic probe (5 fF per node) divided at 40 GHz
at ss. The extracted feedback wiring costs about what the doubled current gains back,
and the stretch row of 60 GHz is not met.

Against the kit
~~~~~~~~~~~~~~~

In the same command run, the kit's sg13g2_dfrbp_1, extracted by ``signoff extract``
like our cells, is wired as a divide-by-2 (Q_N to D, RESET_B high) on a supply of its
own at the voltage of the kit's Liberty for the MOS corner (1.2 V at tt, its typical
corner, and 1.08 V at ss), with the same 5 fF loads, the same errors rule judged at
mid supply, a swing of at least 90 % of its supply, and a bisection over four steps
between 1 and 5 GHz. From the same runs at commit 1fc54c8:

=================================== ============ ============
figure                              tt           ss
=================================== ============ ============
kit supply                          1.2 V        1.08 V
kit_fmax_ghz                        2.75 GHz     1.75 GHz
lowest failing rate                 3.0 GHz      2.0 GHz
kit_power_mw at its fmax            0.169 mW     0.086 mW
odcml_div2_1 fmax_ghz               39.06 GHz    30.63 GHz
power_mw at its fmax                14.20 mW     12.64 mW
fmax_ratio                          14.2         17.5
=================================== ============ ============

The CML divider runs 14 times faster than the kit's CMOS one at tt and draws 84 times
its power there, because a CML core burns its tail current whatever the rate. Per
output cycle that is 0.73 pJ against 0.12 pJ, six times the energy. Its area is
2177 um2 against the kit cell's 52.6 um2 (13.92 x 3.78 um in the kit's LEF), 41 times.

An earlier probe of the kit's schematic netlist divided at 3.6 GHz at tt. The
extracted cell, with its wiring, fails at 3.0 GHz. This is the first row of the
comparison with the kit's cells; area, delay and power of the rest of the library
are still open (``study:kit_comparison`` in the open list).

Hand checks
~~~~~~~~~~~

``tests/div2.test`` runs the schematic divider at tt and 5 GHz, where its outputs
settle: the swing is the tail current times the drawn load by the kit's resistor
equation (2 mA x 150 ohm = 0.300 V) within 10 %, the output's period is twice the
clock's within 0.5 %, and its power is VCC times its two 2 mA tails and two 0.5 mA
followers (14.0 mW) within 5 %. The kit's power is read a second time by ngspice's
own average of the supply current over the judged span, on the bench's deck of the
kit at 2 GHz and tt (0.1267 mW against the bench's 0.1263 mW, within 1 %). Its other
tests plant single wrong, missing and extra edges in synthetic waveforms, put edges
just inside and just outside the judged span and the windows, drive the bisection with
a judge that passes and fails in either order, and feed it missing, empty and garbled
waveforms and logs, which must fail.

Rails
-----

The rails bench (``benches/rails.tcl``, a command that signoff runs at each corner)
lays a row of the built cells out as it would stand in a block: the bias cell, then
the cells with logic in library order until their current sources (tails, followers
and keep-alives, counted in 1 mA tails, with a tail for each latch core) reach its
rated load (12 cells, 343 um). Each
cell holds its input pair at its own level, and the ZGL driver's line outputs go to its
own VCC node, where the receiver's loads would carry that current. Each rail is Metal1 doubled by Metal5, 3 um wide, with the cells' via stacks
between them (two cuts per via level) and TopMetal1 straps every 40 um on the Metal5.
Two rows of cells hang on the same rails, because a rail is shared with the flipped row
beside it. The cells are the extracted netlists, with VB from each row's bias cell over
a Metal3 VB rail, and they draw their real currents from the network in one ngspice
operating point. The sheet and via resistances are the kit's: its typical extraction
values at tt (Metal1 0.110, Metal2 to Metal5 0.088 ohm per square, 9 ohm per via cut)
and its tech LEF's values at ss (0.135, 0.103 and 20 ohm). Neither set has a
temperature coefficient, so the 125 C of ss does not raise them further.

The bench then does the same for the routed block (see Routed block), read from its
DEF. Each rail line there is the Metal5 followpin that pdngen lays over a row edge,
with the Metal1 rails of the cells on both sides of it in runs of abutting cells and
their via stacks between the two. The TopMetal1 straps come down onto the lines
through their TopVia1 arrays, and the VB straps onto the Metal3 VB stripes through
Via3, Via4 and TopVia1. We feed the VCC and VEE straps at both ends, where a chip's
grid would reach them, so the block's figures include the straps' own resistance
(TopMetal1 0.018 ohm per square and 2.2 ohm per TopVia1 cut at tt, 0.021 and 4.0 ohm
at ss). Every placed cell draws its real current from its nodes in one operating
point, and the bench reports the worse of the row and the block for each figure. With
several bias cells the block's VEE shift is taken from the mean of their VEE, because
alike bias cells in parallel set VB near the mean of what each would set alone (see
Bias cell).

From ``make test`` at commit fcb7d0c:

================= ============ ============ ============ ============ =====================
figure            row, tt      row, ss      block, tt    block, ss    limit (specification)
================= ============ ============ ============ ============ =====================
vee_shift_mv      3.21 mV      5.28 mV      2.88 mV      5.68 mV      7.5 mV
density_share     1.390        1.363        0.984        0.895        1.0
================= ============ ============ ============ ============ =====================

With the latch and the flip-flop (``signoff run`` at commit b98f30e) the row holds 11
cells over 402.24 um and the block 9 cells:

================= ============ ============ ============ ============ =====================
figure            row, tt      row, ss      block, tt    block, ss    limit (specification)
================= ============ ============ ============ ============ =====================
vee_shift_mv      4.02 mV      5.42 mV      4.59 mV      7.44 mV      7.5 mV
density_share     1.762        1.604        1.357        1.222        1.0
================= ============ ============ ============ ============ =====================

With the divider (``make test`` at commit 1fc54c8) the row stops at odcml_zgldrv_1
with 9 cells over 419.52 um, since the divider's five tails fill the bias cell's
rating earlier, and the block holds 11 cells with two bias cells:

================= ============ ============ ============ ============ =====================
figure            row, tt      row, ss      block, tt    block, ss    limit (specification)
================= ============ ============ ============ ============ =====================
vee_shift_mv      4.48 mV      6.67 mV      4.51 mV      7.39 mV      7.5 mV
density_share     1.744        1.648        1.225        1.115        1.0
================= ============ ============ ============ ============ =====================

The row's largest densities are beside odcml_eclbuf_2 at tt (5.23 mA in 3 um of VEE
Metal1) and beside odcml_div2_1 at ss (4.95 mA).

The row's density is over its limit, and the row rail_density is on the open list. The
row puts each cell's whole supply current into the rail at the cell's centre, and its
two rows hold the same cells at the same x, so each odcml_zgldrv_1 puts 6 mA into one
Metal1 node, and the Metal1 beside it carries 4.17 mA in 3 um against 3 mA at tt. The
cell itself draws that current through three emitter resistors and its tap strip,
which the row does not model yet. In the routed block, where the cells of two rows do
not line up, the highest density is 0.984, on the VCC Metal1 shared by the two lower
rows (2.95 mA in 3 um). The largest VEE shift from the bias cell is at odcml_buf_1 at
328 um in the row and at buf_2_1 in the block. The block's ss shift is the larger
because its supply enters only at the strap ends through TopVia1 arrays of 4 ohm per
cut.

With the buffers alone (at commit 10e8c08) the row gave 1.80 and 2.70 mV and a
density of 0.891 at a VEE via stack (0.71 mA through two cuts rated 0.4 mA each), and
the block 2.56 and 5.30 mV. An earlier block of four copies of every cell loaded its
one bias cell with 46 tails against its rated 24 and gave 9.1 mV at ss, which is why
the block now takes as many bias cells as its load needs.

The bench first ran with 1.8 um straps, whose TopVia1 arrays have three cuts on a
rail. One VCC crossing then carried 4.3 mA, 1.44 mA per cut against the 1.4 mA
allowed, so the straps are now 3.0 um wide with nine cuts per crossing.

ngspice prints every node with 12 digits (``numdgt``), because the default six digits
leave about 10 uV of rounding, which on a segment of a few milliohms reads as
milliamps of false current.

``tests/rails.test`` checks the networks at one point each. With near-ideal stacks,
eight cells of 1 mA between straps 40 um apart rise 0.489 mV over the first cell at
22.5 um, by the distributed-load formula and in ngspice. On a two-row DEF of our own
(``tests/cases/block_small.def``), 1 mA drawn at an odcml_buf_1 rises 1.017 mV through
its Metal1 and Metal5, nine TopVia1 cuts and the strap's two ends in parallel, by the
series-parallel formula and in ngspice.

The own row wire_density (the Z nets and every cell's own tail and load wiring) is not
measured by this bench and stays open.

Routed block
------------

The block holds every row cell of the library, so a new cell is routed in the issue
that builds it. ``tclsh scripts/block.tcl`` writes its Verilog netlist from the cell
descriptions. It holds one copy of every cell with logic and as many bias cells as
their load needs, the load over the rated 24 tails rounded up (21.8 tails and one bias
cell with the latch and the flip-flop). The cells with logic form differential chains
pair by pair: a cell joins the chain whose output level is its input level, so the ZGL
driver's line goes to a receiver and the ECL buffers form a chain of their own. The
chains run from the ports a/a_n to y/y_n and a2/a2_n to y2/y2_n, every clock pair
goes to the ports clk/clk_n, and the pins of a cell without logic become ports of
their own (bias_1_0_t and bias_1_0_t_n for the first termination). Supply
and bias pins are left to the global connections. The netlist is committed
(``block/odcml_block.v``) and compared with the rebuilt one by signoff.

``block/block.tcl`` is our own OpenROAD script. It makes three rows of odcml_site at
50 % utilisation, 4.8 um in from the die on every side. initialize_floorplan puts rows
on multiples of their height from the die's edge, which would cost a whole row of
margin, so the script makes the rows again with odb. The Metal2 and Metal4 tracks are
moved to x = 0.24 + k x 0.48 um, the pins' tracks. The cells that draw a MIM (the bias
cells, whose TopMetal1 plate is VEE, and the ZGL receiver, whose TopMetal1 plate is
VCC) are placed first, fixed, so that no strap crosses their MIM. Each cell's span is
the x extent of its TopMetal1 shapes and of its Metal5 shapes off the rails, read from
its LEF and widened by half a TopMetal1 space (0.82 um) on each side, and the span must
lie in a gap between two strap groups, 1 um clear of either group. The rest of the
cell may run under the straps. The gaps that the widest span fits are taken column by
column and row by row, the cells spread evenly over them from the first gap of the
bottom row, so a single bias cell keeps that place, and each cell takes the first site
that puts its span inside its gap. Each is checked to lie in its row
and in the row's orientation, because check_placement lets a cell flipped against its
row through. The script stops when they do not all fit. ``ODCML_BLOCK`` names another
folder for the netlist and the results (``tclsh scripts/block.tcl -output`` writes
the netlist there), for both ``block/block.tcl`` and ``block/stream.py``. The ports go on the
left and right edges on Metal3, and global and detailed placement follow. The power
grid is built by pdngen:

================= ============================================================
net               grid
================= ============================================================
VCC, VEE          Metal5 followpins, 3.0 um, over the cells' rails
VB                Metal3 stripe, 0.96 um, at every mid-row (11.34 um into the row)
VCC, VB, VEE      TopMetal1 straps, 3.0 um wide and 1.8 um apart, a group of three
                  every 40 um from 4 um into the core
connections       TopVia1 arrays onto the followpins, and Via3 to TopVia1 stacks
                  onto the VB stripes
================= ============================================================

All three straps come from one pdngen stripe command, ``pdngen -skip_trim`` keeps the
VB stripes across the whole core, and the signals are routed on Metal2 to Metal4. The
script stops when the router leaves a violation. ``block/stream.py`` then streams the
DEF through KLayout with the cells' own GDS for every macro, never their LEF.

From ``make test`` at commit db9a791, with one copy of each cell (the line-driving ECL
buffer's 5.2 mA of current sources leaves room for no second):

=============================== =======================================
item                            figure
=============================== =======================================
block                           161.28 x 77.64 um, 3 rows, 7 cells
core utilisation                0.50 (5160 of 10320 um2)
router violations               0
signoff routed, DRC             no violation in the kit's KLayout deck
signoff routed, LVS             75 devices match
signal wires using Via1         none
=============================== =======================================

The first block, of the buffers and the bias cell alone, was 110.88 x 77.64 um with
55 devices (commit 10e8c08), and two copies of the six cells before the ECL line driver
made 228.48 x 77.64 um with 115 devices (commit fcb7d0c). The router draws the Z nets at its minimum width with
single vias between the cells, so they do not carry a tail current as DC; the cells'
own Z wiring does. This is part of the open row wire_density. signoff does not check
the block's antennas, timing or density.

With the latch and the flip-flop (``make test`` and ``signoff run`` at commit b98f30e)
the block is 256.32 x 77.64 um with 9 cells and one bias cell, the router leaves no
violation, and signoff's routed check passes DRC and matches 117 devices in LVS. Their
load brings the library to 21.8 tails, under one bias cell's 24. A block of two copies,
run outside ``build/``, took two bias cells, at 21.12 and 261.12 um in the bottom row,
and routed as cleanly at 502.56 x 77.64 um. The rails bench on the block of one copy
gives a VEE shift of 4.59 mV at tt and 7.44 mV at ss at eclbuf_2_0, only 0.06 mV under
the limit, and gave 7.93 mV at ss on the block of two copies, over it. The margin
depends on where the placer puts the line-driving ECL buffer against the bias cell, so
a block that grows needs more feed points on its straps or a bias cell nearer that
buffer.

With the divider (``make test`` and ``signoff run`` at commit 1fc54c8) the library
loads 26.8 tails, the divider's two 2 mA cores and its followers counting five, so the
block takes two bias cells, placed at 21.12 and 180.96 um in its bottom row. It is
334.56 x 77.64 um with 9 cells and the two bias cells, the router leaves no violation,
and signoff's routed check passes DRC and matches 150 devices in LVS. The divider's
clock pair goes to clk and clk_n with the other clocked cells', and its outputs to
ports of their own (div2_1_0_q and div2_1_0_q_n), since it has no data input to join a
chain. The first run of this block took 14 min 54 s, 14 min 15 s of it in OpenROAD's
pin access along the divider's feedback wires, which were then part of its Q and Q_N
pins; with the signal pins cut to their stubs (see LEF pins) the whole block flow took
16 s on 8 cores. The rails bench on this block gives a VEE shift of 4.51 mV at tt and
7.39 mV at ss at eclbuf_2_0, 0.11 mV under the limit.

With the line receiver odcml_eclbuf_3 and the receiver's MIM (``make`` and ``signoff
run`` on the tree of commit 7afba60) the library loads 29.8 tails and the block holds 10
cells and two bias cells in 361.92 x 77.64 um. The ZGL receiver now draws TopMetal1, so
it is placed between strap groups with the bias cells: the bias cells at 20.64 um in the
bottom row and 100.80 um in the top row, the receiver at 220.80 um in the middle row.
The router leaves no violation, signoff's routed check passes DRC and matches 168
devices in LVS, and the rails bench gives a VEE shift of 3.77 mV at tt and 6.56 mV at
ss at eclbuf_2_0.

CI
--

``.ci/run`` installs its Debian packages, checks that the machine's EDA tools and the
PDK are there, runs ``make test`` and prints ``signoff/pending``. Each stage prints its
wall time. The stages of ``.ci/run`` on fresh clones measured on 2 cores (``taskset -c
0,1``): commit 05164a3 (eleven cells with the line receiver, the receiver's MIM and the
deck at 8 GHz in the unit tests), commit 1fc54c8 (ten cells with the divider, its bench
and the 0.5 ps headroom deck), commit b98f30e (nine cells, the line benches and the
clocked cells' setup and hold) and commit eae260f (seven cells):

================ ========= ========= ========= ========= ==================
stage            05164a3   1fc54c8   b98f30e   eae260f   budget on 2 cores
================ ========= ========= ========= ========= ==================
install          2 s       4 s       6 s       4 s
devices          5 s       9 s       9 s       8 s
layout           1 s       3 s       2 s       1 s
schematic        0 s       1 s       1 s       0 s
extract          4 s       9 s       5 s       5 s
build, in all    10 s      26 s      23 s      18 s      5 min
characterise     403 s     936 s     853 s     309 s     20 min
verilog, tables  1 s       2 s       2 s       1 s
routed block     9 s       14 s      89 s      52 s      5 min
eyes             33 s      63 s      64 s      61 s
unit tests       85 s      77 s      56 s      34 s
headroom         37 s      49 s      21 s      9 s
signoff run      677 s     955 s     511 s     272 s     25 min
whole run        1257 s    2123 s    1619 s    757 s     60 min
================ ========= ========= ========= ========= ==================

At commit 05164a3 signoff's spec check took 600 s, arcs 400 s, logic 185 s, lvs and
pex 111 s, routed 109 s, abutment 97 s and the four faults 76 s. That run shared the
machine for its first 8 minutes with a second fresh clone run on the other six cores
(468 s in all, characterisation 142 s). It took 1257 s against 2123 s at 1fc54c8 with
one more cell; we have not found what slowed the earlier run, whose characterisation
stage alone took 936 s.

At commit 1fc54c8 signoff's spec check took 854 s, arcs 643 s, logic 516 s, abutment
224 s, lvs and pex 171 s and the four faults 99 s. The spec check grew by 422 s: the
headroom deck's twelve conditions now take 43 to 78 s each at its 0.5 ps step, and the
div2 bench adds two runs of about 9 s and two of about 95 s. The routed block fell from
89 s to 14 s because the signal pins are now their stubs alone (see LEF pins).

At commit b98f30e, of signoff's 511 s, the spec check took 432 s, arcs 342 s, logic
243 s, abutment 173 s, drc 151 s and the two faults 77 s. The checks run side by side
on the two cores. The eyes stage is our own run of line_zgl and line_ecl at tt. With the three buffers and
the bias cell alone (commit 10e8c08) the whole run took 112 s, characterisation 30 s,
and with six cells (commit 9d7738c) 505 s.

Characterisation is now set by the clocked cells. Each takes a chain of eleven decks at
each corner (the timing grid and ten steps of the setup and hold search), run one after
the other, and the flip-flop's chains take 255 to 315 s of one core each, two thirds of
it in its operating point. The chains start first, ss before tt, and the single decks of
the other cells fill the second core around them. The review's estimate of 18 min for
six clocked decks on 2 cores came out at 14.2 min with two clocked cells. One bias cell
shared by every instance of a deck ran about 30 % faster, but it moved the latch's CLK
to Q by up to 0.91 ps, so every instance keeps its own (see Latch and flip-flop under
Characterisation and Liberty). The divider added a single timing deck per corner and
83 s on 2 cores (commit 1fc54c8); AND2, XOR2 and MUX2 will add three single decks per
corner with several side states each.
