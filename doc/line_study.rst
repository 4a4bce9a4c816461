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
gate 3       odcml_zglrcv_1          odcml_eclbuf_1          y_p, y_n
gate 4       odcml_buf_1             odcml_eclbuf_1          q_p, q_n, 10 fF each
============ ======================= ======================= ======================

In line_ecl the bias cell sits at the far end, so its 64 ohm termination (pins T and
T_N) ends the line; in line_zgl the receiver ends it, and the termination is not
connected. The ECL line is driven by odcml_eclbuf_2, whose 1.6 mA followers and 2 mA
pair come after a first try with odcml_eclbuf_1 in every place, where the receiving
gate swung only 173 mV at tt. Every gate has a supply source of its own, so the power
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

From ``make test`` at commit db9a791 (signoff's runs of the four benches):

================== ========== ========== ========== ========== ========== ========== ========== ==========
figure             ZGL, tt    ZGL, ss    ECL, tt    ECL, ss    ZGL, tt    ZGL, ss    ECL, tt    ECL, ss
                   5 GHz      5 GHz      5 GHz      5 GHz      10 GHz     10 GHz     10 GHz     10 GHz
================== ========== ========== ========== ========== ========== ========== ========== ==========
errors             0          0          0          0          0          0          0          0
errors_load        0          0          0          0          0          0          0          0
rx_swing_mv        291        396        205        163        284        360        201        160
delay_ps           41.0       51.8       34.2       38.7       40.9       51.7       34.2       38.7
ringing, wire %    37.0       21.7       113        80.5       41.8       28.6       150        91.6
ringing, diff. %   0          0          0.28       0          0          0          0          0
power_mw           17.1       15.2       40.0       35.3       17.1       15.2       40.0       35.3
line swing, near   202        213        208        190        197        190        203        186
line swing, far    84         103        71         68         81         97         62         66
line current, mA   1.97       1.83       1.16       1.03       1.97       1.75       1.18       1.04
================== ========== ========== ========== ========== ========== ========== ========== ==========

Both pairs carry every bit at both corners and both rates. ECL draws 2.3 times ZGL's
power at both corners (40.0 against 17.1 mW at tt), and rings 3.1 times as much on one
wire at tt (113 against 37 %). Almost all of that is common mode: the difference of
the two wires barely moves past its settled level in either pair, because 60 ohm of
series resistance per wire against 32 ohm of odd-mode impedance damps the odd mode.
The ZGL pair's delay from the driver's input to the receiver's output is 7 ps longer
than ECL's at tt and 13 ps at ss.

The specification's rows on this bench:

================ ====================== ========================== =========================
row              limit                  ZGL                        ECL
================ ====================== ========================== =========================
errors           0                      0 (pass)                   0 (pass)
rx_swing_mv      at least 200 mV        291 and 396 mV (pass)      205 and 163 mV (open)
delay_ps         at most 150 ps         41 and 52 ps (pass)        report only
ringing_pct      at most 25 %           37 and 22 % (open)         report only
power_mw         at most 40 mW          17.1 and 15.2 mW (pass)    report only
================ ====================== ========================== =========================

Two rows are on the open list with their figures. The ZGL pair's ringing is a
common-mode dip of both wires, about 10 ps long after an edge, 28 mV under their
settled low at tt against a far-end swing of 84 mV; a run with 0.05 mm sections gave
36.0 %, so the ladder's sections do not cause it. The ECL receiver's swing at ss is
short because the line's resistance and the 64 ohm termination leave 68 mV per wire at
the far end, which its 1 mA pair does not switch fully at 125 C. Of the stretch rows,
ZGL's delay (at most 60 ps) is met and its power (15 mW) and ringing (10 %) are not.

Beside the paper
----------------

The paper's figures are comparisons here, never pass marks:

============================== ============================= =============================
figure                         the paper                     this study, tt, 5 GHz
============================== ============================= =============================
clock                          5 GHz                         5 GHz, and 10 GHz
power of ECL over ZGL          about three times             2.3 times
power saved by ZGL             about 50 %                    57 %
ringing                        substantially more in ECL     3.1 times per wire; none
                                                             differential in either
line swing                     as small as 50 mV             84 mV per wire at the far end,
                                                             202 mV at the near end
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

The line's DC current is the driver's tail: 1.97 mA at tt in the driver's 1.0 um of
Z Metal2, 0.984 of what the process specification allows (own row zgl_line_density,
which passes). The receiver's 1.2 um carries it with the keep-alive. The margin is thin,
because the Z wiring is sized for the nominal 2 mA, and the bias cell sets the tail up
to 1.28 times that at the fast model, 2.94 V and 125 C.

The eye
-------

``make eye`` (part of ``make``) runs line_zgl and line_ecl at tt and 5 GHz on the
extracted cells and draws the difference of the receiver's outputs, cut into windows of
two bits, into ``build/eye/line_zgl.svg`` and ``build/eye/line_ecl.svg``, which any
browser shows. They are not committed.
