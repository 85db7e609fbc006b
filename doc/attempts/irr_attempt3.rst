=======================================================
Image rejection, attempt 3: C1 and C2 trimmed per die
=======================================================

1. Design
=========

Attempts 1 and 2 place three fixed zeros over the rated band widened by
the whole RC spread of rppd and cap_cmim (0.804 to 1.224), a band ratio
of 66. This attempt takes the spread out instead. A 3-bit bank in every C1
and C2 scales all capacitors of the core together by one of eight
factors, chosen per die from its RC factor. The eight codes divide the RC
range into equal ratios of 1.0539, so a trimmed die lies within half a
step (plus or minus 2.7 %) of the typical RC product. The zeros then need
to cover only 0.2922 to 13.346 MHz (ratio 45.7), the rated band widened
by that half step. They are placed by minimax over that band, and the
poles are refined for ripple over the four trimmed corners, with the
program of attempts 1 and 2. ``python3 design/trim.py`` prints the design
and the figures of section 2.

The zeros and poles are listed below beside those of attempt 2, which is
the drawn core. The element spread falls from 19.14 to 17.21, because the
zeros span a narrower band.

======= ============ ============ ============ ============ ======= =======
Stage   Zero, 2      Zero, 3      Pole, 2      Pole, 3      Gain 2  Gain 3
======= ============ ============ ============ ============ ======= =======
1       -10.880 MHz  -9.528 MHz   23.59 MHz    21.27 MHz    0.679   0.669
2       -1.9605 MHz  -1.9748 MHz  1.986 MHz    1.970 MHz    0.994   1.001
3       -0.3531 MHz  -0.4093 MHz  0.2577 MHz   0.2871 MHz   1.171   1.194
======= ============ ============ ============ ============ ======= =======

The codes that the four corners take are listed below. The RC factor is
that of the kit's passives at the corner.

==================== ========= ===== ============ ============
Corner               RC factor Code  C factor     Trimmed RC
==================== ========= ===== ============ ============
tt_27C_1v20          1.0000    4     0.9819       0.9819
ss_m20C_1v08         1.2008    7     0.8387       1.0072
ss_m20C_1v08_lowrc   0.8046    0     1.2115       0.9748
ff_85C_1v32          0.8195    0     1.2115       0.9929
==================== ========= ===== ============ ============

The bank's switches were not designed. In every simulation below, C1 and
C2 stand as fixed cap_cmim units of the capacitance that the corner's
code selects, so the switches' resistance and parasitic capacitance are
not included.

2. Analysis
===========

The rejection of three stages of this form is the product of their zero
factors, whatever the devices, as the record of attempt 2 shows. Over the
trimmed band three ideal zeros hold at most 18.67 dB, against 17.04 dB
over the untrimmed envelope. Over the trimmed band, 35 dB needs five
stages (35.13 dB) and 40 dB six (43.36 dB). With no trim both need six
(40.11 dB). A continuous trim, with no residual step, leaves the
rated band itself (ratio 43.3), where three zeros hold 18.9 dB.

The nodal model of design/trim.py judged this design over the four
corners, the crossing of wcs passives with ss devices at 85 C and 1.08 V,
and 22 RC factors from 0.804 to 1.224 with typical devices, each at its
own code. The worst least rejection over 0.3 to 13 MHz is 18.660 dB (at
the crossing, 4.45 MHz), against 17.036 dB for attempt 2. The rejection
at 2 MHz is at least 41.5 dB in every condition, against 25.6 dB for
attempt 2. The predicted ripple is at most 0.57 dB.

3. Model
========

The real-number model ran over 0.1 to 100 MHz at both signs of frequency
at every corner, with the parameters of the model bench at that corner
(hinv, the gates and the wire loads of the extracted core) and the R and
C of this design at the corner's passives and code (``python3
design/trim.py --package``, then ``python3 model/records.py
build/records/attempt3 --no-taps``). The sweep has 32 points, so its
least rejection in the band is that of the points and lies above the
dips between them. The figures are listed below.

==================== ============== ============== ============= ==========
Corner               Least, points  At             2 MHz         Ripple
==================== ============== ============== ============= ==========
tt_27C_1v20          18.76 dB       5.01 MHz       58.25 dB      0.46 dB
ss_m20C_1v08         18.74 dB       0.794 MHz      47.34 dB      0.16 dB
ss_m20C_1v08_lowrc   18.76 dB       5.01 MHz       51.24 dB      0.44 dB
ff_85C_1v32          18.78 dB       0.794 MHz      58.32 dB      0.53 dB
==================== ============== ============== ============= ==========

4. Transistors
==============

The design was confirmed on the schematic transistors in scratch copies
of the project, one a corner, whose stage netlists were written by
``python3 design/trim.py --netlists NAME``. In each copy the ac bench ran
as ``signoff sim signoff/hinvpolyphase.toml ac --corner NAME
--schematic``, and at the top of the RC range as ``signoff sim
signoff/hinvpolyphase.toml ac --corner ss_m20C_1v08 --at temp=85
--schematic`` (code 7). The least rejection over the band is listed
below beside the schematic figures of attempts 1 and 2 from their records.

===================== ============ ============ ============ ============ ============ ============ ==========
Run                   Least, 1     Least, 2     Least, 3     2 MHz, 1     2 MHz, 2     2 MHz, 3     Ripple, 3
===================== ============ ============ ============ ============ ============ ============ ==========
tt_27C_1v20           17.001 dB    17.041 dB    18.672 dB    46.13 dB     46.26 dB     57.90 dB     0.55 dB
ss_m20C_1v08          17.000 dB    17.039 dB    18.670 dB    26.33 dB     26.37 dB     47.56 dB     0.21 dB
ss_m20C_1v08_lowrc    17.009 dB    17.048 dB    18.684 dB    26.61 dB     26.62 dB     51.67 dB     0.33 dB
ff_85C_1v32           17.004 dB    17.044 dB    18.674 dB    27.43 dB     27.44 dB     57.78 dB     0.60 dB
ss_m20C_1v08, 85 C    16.996 dB    17.036 dB    18.667 dB    25.61 dB     25.64 dB     41.83 dB     0.20 dB
===================== ============ ============ ============ ============ ============ ============ ==========

The mc bench ran 40 mismatch samples at ss_m20C_1v08 on the schematic of
this design (``signoff sim signoff/hinvpolyphase.toml mc --corner
ss_m20C_1v08 --schematic`` in the copy of that corner). The least
rejection over the band spread from 18.65 to 18.69 dB and the rejection
at 2 MHz from 46.3 to 48.2 dB. No sample reached 30 dB over the band
(irr_pass 0 of 40).

The other rows, the top bench with the controller, the layout and the
planted faults were not run for this design.

5. Result
=========

Trimming C1 and C2 raises the worst-case least rejection over RC 0.804 to
1.224 from 17.04 to 18.67 dB on the schematic, 0.01 dB from the bound of
three zeros over the trimmed band, and it raises the rejection at 2 MHz
above 41 dB at every corner and at the crossing. The rows irr (35 dB),
irr_mismatch (37 of 40 at 30 dB) and the stretch row irr_typical (40 dB)
are still missed by 16 dB and more.

This attempt is recorded and not adopted. The drawn core stays at attempt
2, and the bank needs switches, a larger core and trim codes in the
controller that the specification does not ask for. With the three
records, the image rejection rows are out of reach by analysis for three
stages of this form: even a perfect trim leaves three zeros at 18.9 dB
over the rated band, and 35 dB needs five stages with trim or six
without.
