Line study
==========

This is our version of the bench in section 2 of Ha and Brewer's "Power and Signal
Integrity Improvement in Ultra High-Speed Current Mode Logic": four gates in a row,
the second driving a 3 mm differential line and the third taking it, once with the
ZGL pair and once with ECL buffers. Everything runs on the netlists that
``signoff extract`` writes, with VB from the bias cell, at both corners of the
specification, and signoff judges the locked rows on it.

The benches
-----------

============ ======================= ======================= ======================
place        line_zgl                line_ecl                pins between them
============ ======================= ======================= ======================
source       ideal, at L1            ideal, at L2            src_p, src_n
gate 1       odcml_buf_1             odcml_eclbuf_1          a_p, a_n
gate 2       odcml_zgldrv_1          odcml_eclbuf_2          z_p, z_n (near end)
line         3 mm ladder             3 mm ladder             far_p, far_n (far end)
gate 3       odcml_zglrcv_1          odcml_eclbuf_3          y_p, y_n
gate 4       odcml_buf_1             odcml_eclbuf_1          q_p, q_n, 10 fF each
============ ======================= ======================= ======================

In line_ecl the bias cell sits at the far end, so its 64 ohm termination (pins T and
T_N) ends the line; in line_zgl the receiver ends it, and the termination is not
connected. The ECL line is driven by odcml_eclbuf_2, whose 1.6 mA followers and 2 mA
pair come after a first try with odcml_eclbuf_1 in every place, where the receiving
gate swung only 173 mV at tt. Both odcml_eclbuf_2 and the receiving odcml_eclbuf_3 swing
0.38 V, which the ECL buffer's cascode base drop allows (see ECL buffer in the design
document); with 0.3 V in both the receiving gate swung 205 mV at tt and 163 mV at ss. Every gate has a supply source of its own, so the power
of the four gates is read apart from the bias cell's and the sources'.

The line is the paper's per mm of each wire: 20 ohm in series, 80 fF to ground, 68 fF
to the other wire, 1.46 nH of self and 1.24 nH of mutual inductance (coupling 0.849).
``odcml::benches::ladder`` builds it from 30 sections of 0.1 mm. Its odd-mode impedance
is 31.9 ohm, 64 ohm across the pair, and its 60 ohm of series resistance per wire is
larger than that, so the line is lossy.

The source sends a preamble of six zeros and six ones and then 127 bits of PRBS7
(x^7 + x^6 + 1), with an edge every bit, as the paper's pulse train at the clock rate:
a bit is 100 ps at 5 GHz and 50 ps at 10 GHz, with 10 ps edges. ``scripts/benches.tcl``
writes the four decks (``benches/line_zgl.sp``, ``line_ecl.sp`` and their ``_10g``
twins), and ``benches/line_post.tcl`` turns each run's waveforms into figures:

================== ===================================================================
figure             how it is taken
================== ===================================================================
errors             bits of the receiver's output (gate 3, y) whose difference has the
                   wrong sign half a bit after the median delay from the driver's input
errors_load        the same at the load's output (gate 4, q)
rx_swing_mv        swing of the receiver's output, the smaller wire, between its levels
                   after runs of at least three equal bits
delay_ps           from the driver's input crossing (a) to the receiver's output
                   crossing (y), the larger of the rising and falling edges' worst
ringing_pct        the largest excursion past the settled level within one bit of an
                   edge, as a share of the swing, at the far end: each wire, and the
                   difference; the larger of the two
power_mw           the four gates' supply power over the 127 bits
line_swing_*_mv    swing of each wire at the near end (z) and the far end, the smaller
line_current_ma    the DC current in a wire of the line, after runs of equal bits
================== ===================================================================

Figures
-------

From ``signoff run`` on the tree of commit 7afba60 (signoff's runs of the four benches):

================== ========== ========== ========== ========== ========== ========== ========== ==========
figure             ZGL, tt    ZGL, ss    ECL, tt    ECL, ss    ZGL, tt    ZGL, ss    ECL, tt    ECL, ss
                   5 GHz      5 GHz      5 GHz      5 GHz      10 GHz     10 GHz     10 GHz     10 GHz
================== ========== ========== ========== ========== ========== ========== ========== ==========
errors             0          0          0          0          0          0          0          0
errors_load        0          0          0          0          0          0          0          0
rx_swing_mv        291        396        298        248        281        353        292        242
delay_ps           41.0       51.9       35.7       40.5       41.0       51.9       35.9       40.7
ringing, wire %    9.09       2.96       145        103        13.6       1.63       178        122
ringing, diff. %   0          0          0          0          0          0          0          0
power_mw           17.1       15.2       40.0       35.3       17.1       15.2       40.0       35.3
line swing, near   203        213        256        235        189        181        252        228
line swing, far    83         103        86         84         79         98         78         79
line current, mA   1.97       1.83       1.42       1.26       1.98       1.79       1.43       1.29
================== ========== ========== ========== ========== ========== ========== ========== ==========

Both pairs carry every bit at both corners and both rates. ECL draws 2.3 times ZGL's
power at both corners (40.0 against 17.1 mW at tt), and rings 16 times as much on one
wire at tt (145 against 9.1 %). Almost all of that is common mode: the difference of
the two wires does not move past its settled level in either pair, because 60 ohm of
series resistance per wire against 32 ohm of odd-mode impedance damps the odd mode.
The ZGL pair's delay from the driver's input to the receiver's output is 5 ps longer
than ECL's at tt and 11 ps at ss.

The specification's rows on this bench:

================ ====================== ========================== =========================
row              limit                  ZGL                        ECL
================ ====================== ========================== =========================
errors           0                      0 (pass)                   0 (pass)
rx_swing_mv      at least 200 mV        291 and 396 mV (pass)      298 and 248 mV (pass)
delay_ps         at most 150 ps         41 and 52 ps (pass)        report only
ringing_pct      at most 25 %           9.1 and 3.0 % (pass)       report only
power_mw         at most 40 mW          17.1 and 15.2 mW (pass)    report only
================ ====================== ========================== =========================

Of the stretch rows, ZGL's delay (at most 60 ps) and ringing (at most 10 %, 9.09 % at tt
so 0.9 points to spare) are met and its power (15 mW) is not.

ZGL ringing
~~~~~~~~~~~

Before the receiver had its MIM on RB, the ZGL pair rang 37.0 % at tt and 21.7 % at ss
at 5 GHz (41.8 % and 28.6 % at 10 GHz), against the specification's 25 %: both wires
dipped together for about 10 ps after an edge, 28 mV under their settled low at tt
against a far-end swing of 84 mV. A run with 0.05 mm sections gave 36.0 %, so the
ladder's sections did not cause it. The dip is a common-mode pulse from the driver.
Its tail node falls about 90 mV each time the pair hands over, and the charge of that
node's capacitance (the tail's collector, its wiring and the pair's base-emitter
junctions) is drawn through both wires at once, 0.8 mA for about 15 ps and 10 fC an
edge at tt. It reached RB, whose divider holds it through 568 ohm, and moved both of
the receiver's emitters with it. In probe runs on the extracted cells of 70ca05f:

================================================ ============ ============
change, at tt                                    5 GHz        10 GHz
================================================ ============ ============
none                                             37.0 %       41.8 %
tail Q7 as an ideal current source               17.1 %
tail ideal and its wiring capacitance removed    5.5 %
pair's base-emitter capacitance removed          13.0 %
pair's base-collector capacitance removed        38.8 %
a capacitor of 20 fF to 1 pF on the tail node    71 to 92 %
50 ohm in each pair emitter                      7.3 %        11.7 %
pair at nx 1                                     19.5 %       23.2 %
RB held by 0.1, 0.3 and 0.5 pF                   13.2, 9.7,   18.0, 14.4,
                                                 8.9 %        13.6 %
RB held by 100 pF                                7.7 %        12.5 %
================================================ ============ ============

The receiver now holds RB with 500 fF of MIM (odcml_zglrcv_1, C1), which takes no area
of its own, and rings 9.09 % at tt and 2.96 % at ss. Even with RB held ideally 7.7 %
stays at tt, the driver's own share. The driver could make less of the pulse: 50 ohm
in each pair emitter took the ringing to 7.3 % alone and to 4.8 % with 0.1 pF on RB,
for 0.5 ps of delay and 2 to 8 mV of receiver swing, but it also takes 20 to 60 mV
of the tail's Vbc margin. We have not built it.

ECL receiving swing
~~~~~~~~~~~~~~~~~~~

With 0.3 V swings in every ECL buffer the receiving gate swung 205 mV at tt and only
163 mV at ss, against the specification's 200 mV. The far end carries under 100 mV per
wire, and a pair switches that only partly, so the receiving gate's output is a
fraction of its own swing, and a larger swing was the one lever. Probe runs of the
bench found that more follower current in the driver barely helps (177 mV at ss with
3 mA) and that the receiver's current density does not matter, while 0.38 V in both
the driver and the receiver gave 241 mV at ss and 10 GHz. With the cascode bases and
follower collectors on VCC those swings broke the headroom bench's Vbc row (534 to 551
mV for a 0.38 V receiver), so the ECL buffer now holds both 0.15 V under VCC through
R6 (see ECL buffer in the design document). The line bench's rows pass with 48 mV to
spare at ss and 5 GHz (42 mV at 10 GHz), and the headroom bench's largest npn13G2 Vce
fell from 1585 to 1407 mV.

Beside the paper
----------------

The paper's figures are comparisons here, never pass marks:

============================== ============================= =============================
figure                         the paper                     this study, tt, 5 GHz
============================== ============================= =============================
clock                          5 GHz                         5 GHz, and 10 GHz
power of ECL over ZGL          about three times             2.3 times
power saved by ZGL             about 50 %                    57 %
ringing                        substantially more in ECL     16 times per wire; none
                                                             differential in either
line swing                     as small as 50 mV             83 mV per wire at the far end,
                                                             203 mV at the near end
============================== ============================= =============================

Our ECL is a differential pair with 1.6 mA followers on a terminated line, and our ZGL
receiver carries its keep-alives and divider, so the ratio falls short of the paper's
threefold. The line's swing is set by the receiver's two Vbe and the line's I x R drop,
not by the paper's 50 mV (see The ZGL line in the design document).

Checks
------

``tests/ladder.test`` checks the ladder and the bench against hand figures:

============================================ ================ ======================
figure                                       hand             margin
============================================ ================ ======================
odd-mode impedance                           31.9 ohm         near end of a matched
                                                              step at half, 10 %
far end of the matched step, settled         0.2577 V per V   2 %
ZGL bench power at tt, VCC x the sources'    16.7 mW          10 % (bench 17.1 mW)
currents
============================================ ================ ======================

The post-processing (``tcl/odcml/line.tcl``) has its own tests in ``tests/line.test``:
each limit from both sides, rising and falling edges in both orders where the worst
delay is picked, a synthetic step with a 12 mV overshoot on 100 mV for the ringing,
a planted wrong bit, and garbled and missing waveforms, which fail.

The line's DC current is the driver's tail: 1.97 mA at tt in the driver's 1.45 um of Z
Metal2, 0.678 of what the process specification allows (own row zgl_line_density). The
receiver's 1.68 um carries it with the keep-alive. Both are sized for the highest tail
in the operating range, 1.401 times its design value (see The ZGL line in the design
document). Our own run at that condition (hbt_bcs, res_bcs, 2.94 V, 125 C, in
tests/ladder.test) measures 2.770 mA and reads 0.955. Any rate from 2 to 12 GHz runs
(see Decks).

Decks
-----

Between edges ngspice takes whole 1 ps steps, but its time drifts by rounding, and
when a source corner sat a hair (about 1e-22 s) past a time it reached, it crept up to
the corner in tiny steps. At 8 GHz (62.5 ps bits, so corners on half picoseconds)
line_zgl then wrote one time five times into line.dat at tt, which the
post-processing refuses, and stopped with "timestep too small" at ss. So the deck
writer puts every source corner on the 1 ps step grid and rounds the stop up to a whole
step. At rates whose bit is not a whole picosecond an edge may sit up to 0.5 ps off the
ideal clock, which moved ECL's ringing at 9 GHz from 143 to 126 % at tt and nothing
else by more than 2 %. The 5 and 10 GHz decks did not change. ``.options interp`` was
not taken: it hid the repeated times but not the stop at ss, and its output grid took
up to 5 % off ZGL's ringing.

A sweep on the extracted cells of 70ca05f, before the receiver's MIM and the ECL
changes, ran both benches at tt and ss at 2, 3, 4, 4.44, 5, 5.71, 6, 7, 7.3, 8, 9,
10, 11 and 12 GHz: the old decks failed at 8, 4.44 and 5.71 GHz, and the new ones ran
all 56 runs with no errors. ``tests/line_rates.test`` checks the deck at 7.3 and 8 GHz and
runs line_zgl at ss and 8 GHz on the extracted cells, in steps of at most 1 ps and
with no errors.

The eye
-------

``make eye`` (part of ``make``) runs line_zgl and line_ecl at tt and 5 GHz on the
extracted cells and draws the difference of the receiver's outputs, cut into windows of
two bits, into ``build/eye/line_zgl.svg`` and ``build/eye/line_ecl.svg``, which any
browser shows. They are not committed.
