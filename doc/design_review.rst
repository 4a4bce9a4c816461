Design review
=============

The first table carries the findings of the "Design review of the odcml plan", which
was made before any design work and changed the plan before the first cell was drawn.
The second holds the cases of a second review, found by reading the plan and the
specification, with figures recomputed from the plan's numbers. The later tables hold
the reviews of the ZGL pair and of the clocked cells, each made before that part was
built. Each row says how this project covers the case. "Not run yet" means that the
part or bench that covers it does not exist, and its row is in ``signoff/pending``.

First review
------------

== ================================================ ======== ====================================================== ======================================================
#  failing case                                     severity fix                                                    covered by
== ================================================ ======== ====================================================== ======================================================
1  Two-level tail at 2.375 V, 0 C, slow model: Vbc  high     VCC raised to 2.8 V +/- 5 % with npn13G2V tails. The   tests/latch.test (run): the two-level check's worst
   0.514 V static and 0.63 V at the clock crossing,          generator evaluates every stack at the slow model and  tail Vbc, at the clock crossing at the slow model,
   over 0.5 V                                                0 C before any layout exists                           2.66 V and 0 C, is 0.190 V against 0.195 V from an
                                                                                                                    ngspice operating point, and a swing 1 mV past the
                                                                                                                    upper pairs' Vbc edge is refused. headroom bench with
                                                                                                                    the latch and flip-flop clocked (signoff run at
                                                                                                                    b98f30e): their tails' Vbc at most 169 mV, the
                                                                                                                    library's largest Vbc 469 mV
2  ECL buffer with its input at L2: the off input   high     No npn13G2 has its base at L2 and its collector at     tests/ecl_buffer.test (run): the generator's worst Vce
   device has Vce = 1.75 V at 25 C, over 1.6 V;              VCC or L1. The ECL input pair is cascoded and the      of the off input device is 1.236 V, and ngspice agrees
   the same in the AND2's B_N branch                         AND2's B_N branch gets a dummy upper device            at the fast model in an operating point. The headroom
                                                                                                                    bench drives the ECL buffer through a level shift
                                                                                                                    (make test at fcb7d0c) and gives 1577 mV on its input
                                                                                                                    device at 2.94 V and 125 C, under 1.6 V but over the
                                                                                                                    check's figure: the check takes the off cascode's
                                                                                                                    emitter a swing over the on one's, while in a
                                                                                                                    transient it rises further while the device is off.
                                                                                                                    LVS of the ECL buffer passes. AND2 not built
3  ZGL driver with its L1 input on the output pair  high     The output pair switches at L2 behind input emitter    The driver's pair switches at L2 behind followers (LVS
   into a common-base receiver: the on device                followers; the receiver's input bias is stated as a    passes), and the receiver's base is a number of the
   saturates and the receiver's swing halves                 number                                                 template, 0.15 V under VCC. signoff logic of the
                                                                                                                    driver with a receiver fixture, and of the receiver,
                                                                                                                    passes at tt and ss, and the headroom bench's largest
                                                                                                                    Vbc is 474 mV, on the driver's pair with a 60 ohm line
                                                                                                                    (make test at fcb7d0c). line_zgl on the extracted
                                                                                                                    cells (make test at db9a791): no errors at 5 and 10
                                                                                                                    GHz, receiver swing 291 mV at tt and 396 mV at ss
4  0.96 um Metal1 rails carry 0.96 mA, while a row  high     Rails on Metal1 doubled by Metal5, 3 um wide, via      rails bench on a row of every cell with logic and on
   draws 6 mA or more; far tails lose 23 to 45 %             stacks at most 4.8 um apart, TopMetal1 straps every    the routed block at tt and ss (make test at fcb7d0c):
   of their current                                          40 um; a rails bench measures the VEE shift and        VEE shift at most 5.68 mV against 7.5 mV. Density:
                                                             density                                                0.984 in the block, 1.39 in the row, where each cell's
                                                                                                                    current enters the rail at its centre; the row density
                                                                                                                    is a pending row. Slice: not built yet
5  Characterisation on 2 cores takes 94 min before  high     One transient per complementary pair, one ngspice      .ci/run on 2 cores (run): characterisation of both
   any signoff check                                         process per cell and corner, 4 x 4 and 3 x 3 grids,    buffers at tt and ss took 14 s at commit 14dbd45, and
                                                             a stage budget measured on 2 cores                     of six cells with logic on a grid of 50 points 309 s
                                                                                                                    at commit eae260f, whose whole run took 757 s. Budget
                                                                                                                    table and the estimate for the twelve cells in the
                                                                                                                    design document: about 15 min, at the limit
6  L1 cells with no levels: signoff drives inputs   medium-  Every pin gets its levels, VB comes from the bias cell  signoff logic and arcs at L1 levels with VB from the
   0 V to VCC and wants outputs within 10 % of a    high     as a fixture, and headroom adds reverse Vbe (1.0 V)     bias cell pass for both buffers at tt and ss, and the
   rail, and a 0 V input reverse-biases the off                                                                      headroom bench's reverse Vbe row passes (largest
   emitter by 1.62 V                                                                                                 -440 mV, no reverse bias) (run at 675c513)
7  Liberty has one pair of slew thresholds per      medium   The ZGL pair's timing view is decided when it is       The ECL buffer has a library file of its own; the ZGL
   library, and the ZGL driver and receiver need             built; what Liberty can't state becomes a pending row  cells are in the main file, with thresholds as shares
   different bands on their two sides                        that names the format's limit                          of each pin's swing. The driver has no timing arc and
                                                                                                                    the receiver's pin capacitance is its wiring's; both
                                                                                                                    are pending rows that name Liberty's limit (make test
                                                                                                                    at fcb7d0c)
8  ZGL receiver driven by ideal voltages: one Vbe   medium   The receiver is driven through a ZGL driver or a       The driver is judged with a receiver as its fixture.
   shift of 63 mV pushes about 2 mA of common-mode           source with the line's impedance                       The receiver is driven at the line levels measured on
   current into its input                                                                                           the extracted pair at each corner, so no common-mode
                                                                                                                    current flows beyond the keep-alive's, and its logic
                                                                                                                    passes at tt and ss (make test at fcb7d0c). line_zgl
                                                                                                                    drives it through the driver and the ladder with no
                                                                                                                    errors (make test at db9a791)
9  Offset hand figure sqrt(2) VT x 0.1 = 3.7 mV is  medium-  Hand figure 0.1 x (VT + Ic x Rs) per device, 5.7 mV     independent offset deck: not run yet
   1.7 times below a Monte Carlo of one pair (6.2   low      for a pair
   mV), too loose to catch a factor of 2
10 95 % observed in 200 samples leaves a 91.7 %     medium   The study prints the Clopper-Pearson bound beside the   offset yield row and tests of the bound: not run yet.
   lower bound, so a 93 % cell passes 17 % of the            fraction. The threshold is no longer chosen from the
   time                                                      spread (see S3)
11 The highest Vce is at the fast model (0.782 V    medium-  An own headroom run at hbt_bcs, 2.94 V and 125 C        make headroom on the extracted netlists (run at
   Vbe at 125 C), which no signoff corner has       low      beside the signoff figures, with self-heating stated    675c513): highest Vce 2009 mV on the bias cell's
                                                                                                                     follower against 2.2 V, tails 1951 mV, tails 13 to 14 K
                                                                                                                     over ambient; reported in the Headroom document
12 A straight 300 ohm rsil load is about 20 um      low      Height set by the tallest device column, rsil loads     height 22.68 um holds the buffers (drc run). At 1 mA
   long, and two npn13G2 fit a 15.12 um height               bent                                                    per um of width an rsil load of CML swing is about
   only when rotated                                                                                                 43 um. The kit's rsil PCell has no bends, so the ZGL
                                                                                                                     receiver draws its loads as four straight segments
                                                                                                                     (drc and lvs run); the buffers' fit check still
                                                                                                                     refuses rsil (tests/checks.test)
== ================================================ ======== ====================================================== ======================================================

Second review
-------------

== ================================================ ======== ====================================================== ======================================================
#  failing case                                     severity fix                                                    covered by
== ================================================ ======== ====================================================== ======================================================
S1 A ZGL line carries the driver's tail current as  high     Inside cells every tail, load and supply wire and via  Inside cells every path is sized by rule and its vias
   DC: 1 mA on one wire while the clock stops,               array is sized from the tail current (1 mA/um Metal1,  counted: the driver's Z nets are 1.0 um Metal2 with 18
   against about 0.4 mA for a minimum Metal2 wire            2 mA/um Metal2 to Metal5, 0.4 mA per via). Z nets get  Via1 cuts, the receiver's 1.2 um with 15 (drc and lvs
   or a single via, and nothing checks it                    a wide-wire, multi-via routing rule, and the rails     run). The line's DC current on the line bench is 1.97
                                                             bench measures every such wire                         mA at tt, 0.984 of the driver's Z Metal2 (own row
                                                                                                                    zgl_line_density, make test at db9a791). The routed
                                                                                                                    block draws Z at minimum width, and every cell's own
                                                                                                                    wiring is not measured: own row wire_density stays
                                                                                                                    open
S2 The termination has no stated line or value. A   medium   T and T_N terminate the far end of an ECL line only.   own row term_ohm on the bias bench (run at 675c513):
   matched 64 ohm across a ZGL receiver of about             A ZGL line is terminated by its receiver's low input   63.8 ohm at tt, 68.6 ohm at ss. line_ecl ends its line
   100 ohm input takes 61 % of the signal current,           impedance and gets no termination. line_ecl connects   on the bias cell's extracted termination (make test at
   and the receiver swing falls to about 117 mV              the extracted termination, and a row bounds its value  db9a791): no errors, the receiving gate swung 205 mV
                                                                                                                    at tt and 163 mV at ss. With 0.38 V swings in the
                                                                                                                    driver and the new receiving odcml_eclbuf_3, allowed by
                                                                                                                    the cascode base drop, ecl_rx_swing reads 298 and
                                                                                                                    248 mV at 5 GHz, 292 and 242 mV at 10 GHz (signoff run
                                                                                                                    on the tree of 7afba60)
S3 A yield threshold chosen for 99 % expected       medium   The threshold is the library's minimum swing, 200 mV,   own row swing_threshold (at least 200 mV) and the
   yield follows the spread: a cell at 205 mV with           fixed before any Monte Carlo. A low yield changes the    offset bench: not run yet
   10 mV sigma misses 200 mV in 31 % of parts and            design, never the threshold
   still reports 99 %
S4 Vertical Metal4 VB straps cross the rails, whose high     VB is strapped on TopMetal1 and drops to its Metal3    template rule in tcl/odcml/template.tcl. signoff's
   via stacks put a Metal4 landing at least every            rail only at mid-row, where no cell draws Metal4 or    routed DRC and LVS of the block pass: 55 devices with
   4.8 um at any x, so some strap shorts VB to VCC           Metal5. Metal4 carries no strap                        the buffers (10e8c08), 115 with every cell (make test
   or VEE                                                                                                           at fcb7d0c)
== ================================================ ======== ====================================================== ======================================================

Review of the ZGL pair
----------------------

These are the cases of the review of the ZGL pair, which was made with small ngspice decks
on the kit's models before the pair was built.

== ================================================ ======== ====================================================== ======================================================
#  failing case                                     severity fix                                                    covered by
== ================================================ ======== ====================================================== ======================================================
Z1 The receiver's base a Vbe over a fixed           high     The receiver's base is referenced to VCC by a divider  tests/zgl_driver.test (run): the check's worst driver
   reference, and the line's DC drop (2 mA over 60           inside the cell; each ZGL cell states its rated line   Vbc is 0.366 V at 60 ohm against 0.351 V in ngspice,
   ohm) left out of the headroom formula: the                resistance, and the headroom check adds I_tail x       and a line over 114 ohm is refused. headroom bench
   driver's on device reaches Vbc 0.516 V at 2.94            R_line to the driver pair's Vbc                        with the pair on a 60 ohm line: largest Vbc 474 mV
   V, 125 C, fast model                                                                                             (make test at fcb7d0c). The base sits 0.15 V under
                                                                                                                    VCC, not 0.1 V, because the receiver's rsil loads are
                                                                                                                    1.37 times their rppd reference hot at res_wcs
Z2 The line swing is 191 to 231 mV per wire at the  medium   Both ends stated with the I x R term; line_swing_mv    far-end levels measured on the extracted pair
   near end and 72 to 112 mV at the far end, not             reported at both ends                                  (tests/levels.test, run): 79 mV at tt and 101 mV at
   the plan's 50 to 60 mV                                                                                           ss, near end 199 and 213 mV with 60 ohm, in the design
                                                                                                                    document's line table. line_zgl (make test at
                                                                                                                    db9a791): 84 and 103 mV per wire at the far end, 202
                                                                                                                    and 213 mV at the near end
Z3 signoff logic drives the receiver's inputs with  medium-  Per-corner line levels; if the receiver still cannot   signoff takes no params for the locked corners, so
   ideal voltages, and a fixture cannot put an      high     be judged, a 'tool:' pending row with line_zgl         each line level is the straight line in vdd through
   impedance between: at fixed offsets from VCC the          standing in                                            its measured tt and ss values. signoff logic of
   output swing falls and the tt and ss levels                                                                      odcml_zglrcv_1 passes at tt and ss, its outputs judged
   overlap                                                                                                          between VCC - 0.31 and VCC - 0.10 V (make test at
                                                                                                                    fcb7d0c); no 'tool:' row was needed. line_zgl has no
                                                                                                                    errors at either corner (make test at db9a791)
Z4 The receiver's base RB sits on a bare divider    high     A MIM of 500 fF from RB to VCC inside                  zgl_ringing under signoff run on the tree of 7afba60:
   (568 ohm to AC ground). The driver's tail node            odcml_zglrcv_1, over devices that use neither Metal5   9.09 % at tt and 2.96 % at ss at 5 GHz, 13.6 % and
   dips about 90 mV at each hand-over, the charge            nor TopMetal1, so it takes no area; the block places   1.63 % at 10 GHz (limit 25 %, stretch row 10 % met).
   of its capacitance is drawn through both wires,           the cell with its MIM between strap groups. The        Probe runs on the extracted cells of 70ca05f with an
   and the pulse moves RB at the far end: both               driver's share of the pulse (7.7 % with RB held        ideal capacitor on RB gave 13.2 % at 0.1 pF, 9.7 % at
   wires dip together, 37 % ringing per wire at tt           ideally) stays; 50 ohm in each pair emitter would      0.3 pF and 8.9 % at 0.5 pF at tt, and a MIM of 0.1 and
   and 5 GHz against the specification's 25 %                take it to 7.3 % and is not built                      0.3 pF the same within 0.4 points. Line study, ZGL
                                                                                                                    ringing, holds the table of the driver's probes
Z5 Documents put the receiver's outputs at L1,      low      README, level table and pin table except them          rx_swing_mv 291 mV at tt, 396 mV at ss (signoff run
   which its rsil loads leave away from tt                                                                          on the tree of 7afba60)
== ================================================ ======== ====================================================== ======================================================

Review of the clocked cells
---------------------------

These are the cases of the review of the latch, flip-flop and divider, which was made
with schematic-level cells of the plan's form around the extracted bias cell, buffer
and ZGL pair before the clocked cells were built. H1 to H3 are the hazards that the
review stated without a severity.

== ================================================ ======== ====================================================== ======================================================
#  failing case                                     severity fix                                                    covered by
== ================================================ ======== ====================================================== ======================================================
C1 One copy of every row cell loads the block's     high     The block places as many bias cells on its VB net as   tests/block.test (run): the count at a load just over
   single bias cell past its rated 24 tails, so the          its load needs, and the bias bench shows bias cells in one rating, at it, and with unequal loads in both
   block's copy count comes out 0 and make stops             parallel holding VB and sharing the load               orders. The divider brings the library's load to 26.8
                                                                                                                    tails, so the block takes two bias cells and routes
                                                                                                                    cleanly, 150 devices in signoff's LVS (make test at
                                                                                                                    1fc54c8), with a rails VEE shift of 7.39 mV at ss. Bias
                                                                                                                    bench, own rows vb_parallel_shift and load_share_a and
                                                                                                                    _b (signoff run at b98f30e): two bias cells at 48
                                                                                                                    tails give VB within 1 uV of one at 24, each supplying
                                                                                                                    50 % of the base current, at tt and ss
C2 A clocked deck runs 2.7 to 2.9 times a buffer's, medium   Characterisation budget of 20 min and signoff run of   .ci/run on a fresh clone of b98f30e on 2 cores (run):
   so six clocked decks bring characterisation to            25 min, measured on 2 cores; the clocked cells keep a  characterisation 853 s with the latch and flip-flop,
   about 18 min on 2 cores                                   small grid with points added only where a table bends; signoff run 511 s, whole run 1619 s; budget table in
                                                             one bias cell per deck was tried and not kept          the design document
C3 The plan's 80 GHz divider figure had an ideal L2 low      The divider's maximum rate is stated from the          div2 bench on the extracted divider (make test at
   clock; with the clock followers a schematic               extracted divider bench at ss                          1fc54c8): no errors and 249.8 / 226.7 mV at 25 GHz at
   divider failed at 50 GHz at ss                                                                                   tt / ss; fmax_ghz 39.1 GHz at tt and 30.6 GHz at ss,
                                                                                                                    the stated rate. The first extracted divider, with
                                                                                                                    1 mA cores, reached only 175 mV at ss and 25 GHz under
                                                                                                                    its feedback wiring, so its cores run 2 mA
H1 The specification's fault, D and D_N swapped in  hazard   Two faults: the specification's in the netlist names   signoff faults (make test at 1fc54c8): all four caught,
   one latch's subcircuit line, leaves the                   lvs; a second makes the same swap in the generator so  latch_d_swap and div2_d_swap by lvs,
   extraction unchanged, so logic passes; it shows           that every view follows it, names logic, and its build latch_d_swap_source by logic, and div2_d_swap_source
   at the ports as Q and Q_N swapped                         remakes only what logic reads. The divider gets the    by spec:div2_errors (128 errors at 25 GHz, tt and ss)
                                                             same two, its generator fault caught by the div2 bench
H2 A CML latch's D to Q delay shrinks as D nears    hazard   Setup and hold are the last offset at which the right  signoff arcs on the latch and flip-flop at tt and ss,
   the edge, and the hold glitch sits within 2 to 9          value is stored and held, found by bisection; the      setup and hold included (signoff run at b98f30e):
   % of the 50 % that signoff disturbs with                  chains run ss first                                    every item passes. tests/clocked.test compares the ss
                                                                                                                    hold and the tt setup with a scan of its own
H3 signoff's start state does not reach the div2    hazard   The div2 deck sets its own initial state with .ic      div2 bench (make test at 1fc54c8): its deck starts Q,
   deck                                                      (Q, Q_N, M and M_N) and judges from the third output   Q_N, M and M_N through .ic and judges 64 output cycles
                                                             cycle                                                  from the fifth clock edge; tests/div2.test plants
                                                                                                                    edges just before and after that edge. signoff's logic
                                                                                                                    takes the same start from signoff/odcml.toml
== ================================================ ======== ====================================================== ======================================================
