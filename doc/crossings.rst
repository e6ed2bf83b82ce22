ECHTR crossings
===============

1 Corners
---------

Each sign-off corner of ECHTR ties its process to one end of the supply and
temperature ranges (ss with 1.62 V and -40 C, ff with 1.98 V and 85 C), with
the resistors and capacitors of the same speed. The crossings run the
shortest benches where the specification's ranges allow other ties, outside
CI. Every winding in sign-off has Q of 8 at 2.44 GHz at every temperature.
Aluminium's temperature coefficient of 0.39 %/K would give Q of 10.8 at
-40 C and 6.5 at 85 C, which the crossings set through the corner parameter
``winding_q``.

The crossing corners are listed in the table below. They are defined in
``records/crossings.toml``, which includes the benches and rows of
``signoff/echtr.toml`` and adds its own corners.

===================  =======  ======  ======  ===========  =========
Corner               Process  Supply  Temp.   Res. and     Winding Q
                                              cap.
===================  =======  ======  ======  ===========  =========
ss_1v98_m40          ss       1.98 V  -40 C   high         8
ff_1v62_85           ff       1.62 V  85 C    low          8
ss_1v62_m40_rclow    ss       1.62 V  -40 C   low          8
ff_1v98_85_rchigh    ff       1.98 V  85 C    high         8
ss_1v62_m40_q10p8    ss       1.62 V  -40 C   high         10.8
ff_1v98_85_q6p5      ff       1.98 V  85 C    low          6.5
===================  =======  ======  ======  ===========  =========

2 Results
---------

Every figure below was made by ``make crossings`` at commit 9303646, whose
first command is ``signoff sim records/crossings.toml ac noise psr sp startup
startup_late --corner CORNERS --samples 0 -j 2``, on the extracted core with
lumped windings and without mismatch. The whole target took 47 s on two
cores. The table gives the figures of the ac, noise, psr and sp benches.

===================  ========  =========  =======  ========  =====  ===========  =======
Corner               Gain      S11        NF       PSR       mu     mu, 0.3 to   Supply
                                                                    1.5 GHz      current
===================  ========  =========  =======  ========  =====  ===========  =======
ss_1v98_m40          14.66 dB  -29.79 dB  1.51 dB  46.80 dB  1.064  1.148        3.84 mA
ff_1v62_85           15.39 dB  -16.00 dB  2.00 dB  43.62 dB  1.069  1.164        6.63 mA
ss_1v62_m40_rclow    15.80 dB  -19.11 dB  1.47 dB  43.13 dB  1.065  1.167        4.85 mA
ff_1v98_85_rchigh    14.52 dB  -25.97 dB  2.06 dB  47.40 dB  1.067  1.131        5.19 mA
ss_1v62_m40_q10p8    15.10 dB  -29.78 dB  1.31 dB  46.85 dB  1.042  1.068        3.70 mA
ff_1v98_85_q6p5      15.06 dB  -20.10 dB  2.22 dB  43.60 dB  1.085  1.225        6.72 mA
===================  ========  =========  =======  ========  =====  ===========  =======

Every row of the specification that these benches feed is met at every
crossing: gain of at least 8 dB, S11 of at most -8 dB, NF of at most 4.5 dB,
supply rejection of at least 25 dB and mu above 1. The least mu over the
whole sweep lies at 10 GHz at every crossing, where the two-port is passive.

The start-up benches give the settling in the table below. The ramp case
settles before the ramp ends at every crossing, as it does at the sign-off
corners, so only the late case (EN raised 2 us after the ramp ends) shows
the start-up's speed.

===================  ===========  ==============
Corner               Ramp case    EN raised late
===================  ===========  ==============
ss_1v98_m40          0 us         0.306 us
ff_1v62_85           0 us         0.208 us
ss_1v62_m40_rclow    0 us         0.226 us
ff_1v98_85_rchigh    0 us         0.298 us
ss_1v62_m40_q10p8    0 us         0.346 us
ff_1v98_85_q6p5      0 us         0.189 us
===================  ===========  ==============

Every block works at every crossing, and no row is missed there.

3 Stability against winding Q
-----------------------------

Besides its least value at 10 GHz, mu has a second minimum near 0.75 GHz,
below the band, which falls as the windings' Q rises. The table below gives
that minimum at ss_1v62_m40 for Q from 6.5 to 20. It was made by the second
command of ``make crossings``, ``signoff sim records/crossings.toml sp
--corner Q_SWEEP --samples 0 -j 2``, in the same run. The sweep has 40
points a decade, so the minimum is read at 0.708 GHz to 0.794 GHz.

=========  ================  =========  ==============
Winding Q  Least mu, 0.3 to  Frequency  Least mu, 0.1
           1.5 GHz                      to 10 GHz
=========  ================  =========  ==============
6.5        1.216             0.708 GHz  1.081
8          1.147             0.708 GHz  1.064
10.8       1.068             0.708 GHz  1.042
16         0.990             0.750 GHz  0.990
20         0.954             0.794 GHz  0.954
=========  ================  =========  ==============

Stability is shown for windings with Q of at most 10.8 at 2.44 GHz. On the
extracted core mu falls to 0.990 near 0.75 GHz with Q of 16 and to 0.954
with Q of 20, under the row's limit of 1 (on the schematic, at commit
54d9c8e, Q of 16 still gave 1.002). The specification sets Q of 8, where mu
is 1.147 below the band, and aluminium's Q of 10.8 at -40 C still gives
1.068, so no row is missed at a crossing. Windings of higher Q than about 15
would need more loss or more source feedback below the band. The Q sweep's
misses at 16 and 20 are expected, and ``make crossings`` fails only when a
Q value gives no figure.

4 Holding loop
--------------

The bias holding loop (the replica, the common-gate pair XLEVEL and XSENSE
and the VBIAS capacitor XCBIAS, with RB and M1 on its output) is broken at
the replica's gates by ``make loopgain``, which runs ``tclsh
tcl/loopgain.tcl`` on a copy of the schematic under ``build/loopgain``. The
table below gives its result at commit 5e0a46e.

============  ==========  ============  =============
Corner        Unity gain  Phase margin  Gain at 1 kHz
============  ==========  ============  =============
tt_1v8_27     79.9 MHz    76.4 deg      61.7 dB
ss_1v62_m40   60.0 MHz    77.4 deg      60.0 dB
ff_1v98_85    104.4 MHz   76.2 deg      64.0 dB
============  ==========  ============  =============

In CI the loop bench steps 1 uA into the replica's drain and reads VBIAS,
whose overshoot must stay under 16 % (row loop_overshoot). It reads under
0.01 % at the three corners. The bound was set on copies of
``circuits/bias_cgm.spice`` with XCBIAS cut, each run through the loop-gain
copy and the loop bench at commit 5e0a46e. The table below gives the phase
margin and the overshoot that each copy gave.

============  =================  =================  =================
XCBIAS side   tt_1v8_27          ss_1v62_m40        ff_1v98_85
============  =================  =================  =================
30 um         76.4 deg, 0.0 %    77.4 deg, 0.0 %    76.2 deg, 0.0 %
15 um         58.5 deg, 3.4 %    61.5 deg, 0.5 %    58.1 deg, 4.0 %
12 um         52.1 deg, 9.1 %    55.8 deg, 5.2 %    51.3 deg, 10.1 %
10 um         47.3 deg, 13.6 %   51.5 deg, 9.2 %    46.1 deg, 15.3 %
9 um          44.9 deg, 16.0 %   49.2 deg, 11.5 %   43.5 deg, 18.5 %
7 um          40.2 deg, 21.5 %   44.9 deg, 16.5 %   38.3 deg, 24.6 %
============  =================  =================  =================

A second-order loop with 45 degrees overshoots by 23 %. This loop reads
about 16 % at 45 degrees at every corner, because RB and the gate add a slow
pole and zero that raise the final value. The overshoot was checked to be
the loop's in three ways. The step reaches neither the supply filter nor the
package, and at tt_1v8_27 it moved VDDB by 0.03 mV and VDDF by 1.4 mV, the
latter slowly through M1's 34.5 uA of extra current. Only XCBIAS differs
between the copies, and the reading follows the loop-gain record's margin,
with its first peak 1.2 ns after the step at 45 degrees and none at 76
degrees. A 10 mV step of the supply, the port step that was tried first,
gave the same peak in M1's current (29 uA at tt_1v8_27) at 76 and 45
degrees, so no step at a port shows this loop.

5 Two-tone intermodulation
--------------------------

``make im3`` runs the whole circuit with two equal tones at 2.440 and
2.445 GHz from the 50 ohm source, on the extracted core at the three sign-off
corners. Each tone is -25 dBm and then -20 dBm available, so the combined
peak stays 2 dB under the single-tone bench's highest level. Each level
starts from its own operating point at reltol 1e-4 and runs 200 ns, which
is four time constants of the rectified bias at ss_1v62_m40, before its
record of one 200 ns beat period on an even 5 ps grid. Both tones and both
third-order products (2.435 and 2.450 GHz) fall on whole cycles of the
record, so they are read without a window. The input amplitude of a tone is
half its EMF, and the intercept is taken on the side with the larger
product. The deck is ``records/im3.sp``, which ``records/im3.toml`` adds to
the benches of ``signoff/echtr.toml``. The same target runs the tran bench
at each corner, and ``tcl/im3_record.tcl`` writes both results to
``records/im3.csv`` and ``records/im3_fit.csv``.

The table below gives the record of ``make im3`` on the circuits of commit
191ffd9, with M1's gate bars, RDAMP and the protection, committed at
d11582a. Both modes took 1187 s together on six jobs. The run at commit
55e8e10, before those changes, took 2264 s for the high-gain mode on two
jobs and read intercepts 0.2 to 0.4 dB higher. Output amplitudes are of
v(MIXP) - v(MIXN).

===========  =============  ==========  ===========  ===========  ==========  =========
Corner       Available per  Input per   Mean         Larger       Intercept   Product
             tone           tone        fundamental  product                  slope
===========  =============  ==========  ===========  ===========  ==========  =========
tt_1v8_27    -25 dBm        17.785 mV   97.1 mV      99.5 uV      4.90 dBm    2.92
tt_1v8_27    -20 dBm        31.625 mV   171.8 mV     534.3 uV     5.08 dBm
ss_1v62_m40  -25 dBm        17.785 mV   89.0 mV      178.7 uV     1.97 dBm    2.83
ss_1v62_m40  -20 dBm        31.625 mV   156.8 mV     909.0 uV     2.37 dBm
ff_1v98_85   -25 dBm        17.785 mV   102.9 mV     69.8 uV      6.69 dBm    3.03
ff_1v98_85   -20 dBm        31.625 mV   182.3 mV     399.3 uV     6.60 dBm
===========  =============  ==========  ===========  ===========  ==========  =========

The product slope is the rise of the larger product in dB over the rise of
the tones from -25 to -20 dBm, which is 3 for a pure third-order term.

The next table sets each corner's intercept, the lower of its two levels,
beside the single-tone fit of the tran bench in the same run, the
fifth-order fit of the model bench.

===========  =========  ===========  ==========  ==========
Corner       Two-tone   Single-tone  Fit error   Difference
                        fit
===========  =========  ===========  ==========  ==========
tt_1v8_27    4.90 dBm   5.35 dBm     0.0003 %    -0.45 dB
ss_1v62_m40  1.97 dBm   2.69 dBm     0.0002 %    -0.72 dB
ff_1v98_85   6.60 dBm   6.81 dBm     0.0005 %    -0.22 dB
===========  =========  ===========  ==========  ==========

The record agrees with the fit within 0.75 dB at every corner. In the run
at commit 55e8e10 the difference was 0.46 dB at ss_1v62_m40, and the same run
fitted by a bare cubic, as the tran bench did first, gave 5.65, 4.31 and
6.53 dBm, so the record lay 1.91 dB under it at ss_1v62_m40. There a term of
fifth or higher order with the opposite sign to the third-order one grows at
the fit's two highest levels (-16 and -12 dBm), and the cubic absorbed it as
a smaller a3, with a fit error of 0.051 % against at most 0.009 % at the
other corners. The fifth-order term takes it up, and the fit error falls to
0.0002 to 0.0007 %. The record's lower slope at ss_1v62_m40 (2.83) and its
lower intercept at -25 dBm come from the same opposing term. Longer
settling was ruled out on the schematic at ss_1v62_m40, where 600 ns of
settling and two beat periods moved the intercept by under 0.01 dB.

Low-gain mode
~~~~~~~~~~~~~

``make im3`` also runs the low-gain mode with two tones of -10 dBm
available each at 2.440 and 2.445 GHz, so that their combined peak equals
the top level of the phasor fit (-4 dBm). The bias is off in this mode, so
the record of one 200 ns beat period starts after 50 ns. The deck is
``records/im3_lowgain.sp``, which ``records/im3_lowgain.toml`` adds to the
cells and corners of ``signoff/echtr.toml``. The same file holds the
record's own phasor fit, the bench im3_phasor (``benches/lowgain_fit.sp``,
the four levels from -16 to -4 dBm of the low-gain fit), so the record
needs no bench of the sign-off configuration. ``tcl/im3_lowgain_record.tcl``
writes both intercepts to ``records/im3_lowgain.csv``. Both run on the
extracted core unless ``IM3_VIEW=--schematic`` is given.

Last, ``tcl/im3_model.tcl`` sets each mode's record beside the model's
intercept in the last ``signoff run signoff/echtr.toml`` (the model bench's
iip3_dbm and the low-gain model bench's iip3_lowgain_dbm) and writes
``records/im3_model.csv``. A difference of more than 1 dB is printed as a
miss with its cause, the larger of the model's distance from the fit and the
fit's distance from the record, and does not fail the target. A corner
without a figure does.

The table below gives the low-gain record of the same run of ``make im3``.
The angle is that of a3 against a1 in the phasor fit. The target then wrote
``records/im3_model.csv`` from the sign-off run of ``.ci/run`` at commit
191ffd9, on the same circuits. The model lies within 0.75 dB of the record
at every corner of both modes, and furthest at ss_1v62_m40 in the high-gain
mode (+0.75 dB, of which the fit accounts for +0.72 dB).

===========  ===========  ==========  =========  ==========  ==========  ==========
Corner       Mean         Larger      Two-tone   Phasor      a3 angle    Difference
             fundamental  product                fit
===========  ===========  ==========  =========  ==========  ==========  ==========
tt_1v8_27    24.1 mV      34.6 uV     18.43 dBm  18.46 dBm   -105.6 deg  -0.03 dB
ss_1v62_m40  20.7 mV      21.5 uV     19.83 dBm  19.80 dBm   -135.8 deg  0.02 dB
ff_1v98_85   27.7 mV      50.9 uV     17.37 dBm  17.43 dBm   -48.4 deg   -0.06 dB
===========  ===========  ==========  =========  ==========  ==========  ==========

On the schematic at commit 63ed240 the same target read 17.06, 19.30 and
15.55 dBm on two tones against 17.11, 19.28 and 15.59 dBm from the fit, in
155 s on two jobs. The record agrees with the phasor fit within 0.1 dB at
every corner. The
third-order term lies near quadrature to the linear one at tt_1v8_27 and
ss_1v62_m40, where it turns the gain's phase and barely moves its magnitude.
On the schematic a cubic fitted to the magnitudes of the same four levels
read 29.0, 22.6 and 16.4 dBm, up to 12 dB above the record. Above the fit's
levels M1 conducts on the gate's peaks and the gain expands, by 0.67 dB at
0 dBm available at ff_1v98_85 on the schematic, and a cubic whose top level
was 0 dBm read 9.6 dBm there.

6 Strong signal
---------------

``make strong`` runs the strong bench (``benches/strong.sp``) with one tone
at 2.44 GHz from -20 to +10 dBm available, in 2 dB steps, at the three
sign-off corners in three states: the high-gain mode, the low-gain mode and
EN low with LOWGAIN low. ``records/strong.toml`` adds the bench under the name
strong_sweep, so that the low-gain rows of ``signoff/echtr.toml`` do not
judge the other states, and each state is one ``signoff sim`` sweep of the
bench's parameters pin_dbm, enable and lowgain. Each level starts from its
own operating point and runs 20 ns, of which the last 10 ns are read. The
gain is the fundamental of v(MIXP) - v(MIXN) over half the EMF, and M1's
peak is the largest of \|Vds\|, \|Vgd\| and \|Vgs\| at M1's own terminals.
``tcl/strong_record.tcl`` writes every level to ``records/strong.csv`` and
the crossings to ``records/strong_summary.csv``.

A gain control must leave the high-gain mode 3 dB under the lower of two
inputs: the one at which the high-gain gain is 1 dB under its small-signal
gain, and the one at which M1's peak reaches 2.2 V. Each crossing is
interpolated linearly between the two levels around it. The margin covers a
signal strength reading a few dB low.

The table below gives the summary of ``make strong`` on the extracted core
with the protection and RDAMP, on the circuits of commit d12cb90 (the record
is committed at 191ffd9). It took 1478 s on two jobs, of which the first
7 minutes ran beside ``make model``. The same target at commit 4efa736,
before the protection, RDAMP and the gate bars, read between 0.1 and 0.3 dB
lower at every crossing.

===========  ==============  ==============  ==============  ===========  ==========
Corner       M1 at 2.2 V,    M1 at 2.2 V,    M1 at 2.2 V,    High-gain    Leave the
             high gain       low gain        EN low          1 dB         high gain
                                                             compression
===========  ==============  ==============  ==============  ===========  ==========
tt_1v8_27    -7.1 dBm        +0.5 dBm        +0.5 dBm        -2.2 dBm     -10.1 dBm
ss_1v62_m40  -1.3 dBm        +3.6 dBm        +3.6 dBm        -2.2 dBm     -5.2 dBm
ff_1v98_85   -10.8 dBm       -4.4 dBm        -4.4 dBm        -2.6 dBm     -13.8 dBm
===========  ==============  ==============  ==============  ===========  ==========

In the high-gain mode M1's stress, not its compression, sets the level to
leave it at every corner, and the fast corner sets the lowest one, at
-13.8 dBm. The low-gain mode and EN low read alike at every level, because
both turn the bias off and the bypass on. There the largest peak is Vgd,
since the drain sits at the rail, and at -10 dBm it is 1.92, 1.74 and 2.09 V
at the three corners. The low-gain gain stays within 0.1 dB of its
small-signal value up to 0 dBm at tt_1v8_27, +2 dBm at ss_1v62_m40 and
-4 dBm at ff_1v98_85. Above that, M1's gate swings past its threshold, M1
conducts on each cycle, and the gain rises, by up to 16 dB at +10 dBm. On
the schematic the same target gave high-gain crossings 1.9 to 3.7 dB lower
than those of commit 4efa736 and low-gain crossings within 0.1 dB of them,
and took 348 s on two jobs.

7 Stability with skin-effect windings
-------------------------------------

Every sign-off row sees windings whose loss is a fixed series resistor. With
``winding_loss = 1`` each winding instead has a series resistor and four
R-L sections whose resistance follows the square root of frequency within
-0.50 % and +1.09 % from 0.1 to 40 GHz, with Q of 8 at 2.44 GHz, 0.155 of
that resistance at DC, and aluminium's 0.39 %/K from 27 C. Self and mutual
inductance are exact at 2.44 GHz at every temperature, and the windings read
10 % more inductance at 0.75 GHz. The rows ``mu_real_windings`` and
``mu_real_windings_lowgain`` run the sp benches this way at every corner.
The source winding's DC resistance falls from 1.916 to 0.297 ohm, so M1
draws 5.86 mA in place of 5.12 mA at tt_1v8_27.

Below the band this loss is that of a fixed winding of Q near 14 at 27 C and
near 19 at -40 C, and mu fell to 0.965 at 0.71 GHz at ss_1v62_m40. With the
source termination that is most nearly unstable there (+j202 ohm, from the
S-parameters at 0.71 GHz) the input network rings at 0.82 GHz with a Q near
12, and on the schematic RFG and M1's gate read 2.5 and 2.0 kohm against 92 and 85 ohm at
2.44 GHz, while SRC, DRN and VDDF show no peak. RDAMP, 3.4 kohm of
res_high_po from RFG to VSS in the drawn core, damps that mode. RFG sits at
0 V, so RDAMP carries no current and moves no bias. Loss in series with
CT, or across VDDF, left the mode in place. A resistor in series with the
drain winding or the balun primary, bypassed by about 11 pF, damped it with
under 0.1 dB of gain, but it carries M1's current and would move M1's drain
by 70 to 140 mV against the replica's 50 mV row.

The table below is ``records/mu_record.csv``, written by ``make
mu-record`` at commits 01aa82d (before RDAMP) and d12cb90 (with RDAMP, the
gate bars and the protection), which sweeps both sp benches to 40 GHz. The
band column is the least mu from 0.3 to 1.5 GHz. The run at commit 8088ccc,
with RDAMP alone, read the same to the third decimal but for two band
figures of the high-gain mode, 1.075 at tt_1v8_27 and 1.040 at
ss_1v62_m40. The runs at 01aa82d and 8088ccc took 5 s each on two jobs.

===========  =========  ================  ================  ================
Corner       Mode       Before RDAMP      With RDAMP        With RDAMP, 0.3
                                                            to 1.5 GHz
===========  =========  ================  ================  ================
tt_1v8_27    high-gain  1.018, 0.67 GHz   1.048, 0.10 GHz   1.074, 0.32 GHz
tt_1v8_27    low-gain   1.048, 0.10 GHz   1.048, 0.10 GHz   1.083, 0.32 GHz
ss_1v62_m40  high-gain  0.965, 0.71 GHz   1.035, 0.10 GHz   1.039, 0.63 GHz
ss_1v62_m40  low-gain   1.035, 0.10 GHz   1.035, 0.10 GHz   1.061, 0.32 GHz
ff_1v98_85   high-gain  1.058, 0.10 GHz   1.059, 0.10 GHz   1.097, 0.32 GHz
ff_1v98_85   low-gain   1.059, 0.10 GHz   1.059, 0.10 GHz   1.102, 0.32 GHz
===========  =========  ================  ================  ================

No minimum lies above 10 GHz. The least mu now lies at the sweep's lowest
frequency in every case, where it does not depend on RDAMP. With RDAMP the
Q sweep of section 3 (``signoff sim records/crossings.toml sp`` at the five
Q corners, at commit 8088ccc) gives 1.085, 1.070, 1.051, 1.029 and 1.017
for Q of 6.5, 8, 10.8, 16 and 20, each at 10 GHz, and its least mu from 0.3
to 1.5 GHz at 0.71 GHz is 1.042 at Q of 20. RDAMP costs 0.16 to 0.18 dB of
gain and raises the noise figure by 0.15 to 0.23 dB at the three corners.

The pad capacitance at RFIN was raised from 100 to 160 fF in a copy of the
bench environment, and both sp benches gave the same mu at every corner to
the printed digits, with either winding model. A lossless element at port 1
cannot move mu, which measures the distance to the unstable loads.

8 Not run
---------

The crossings and the two-tone record hold no mismatch samples. The
function, tran, supply, power, bias and loop benches were not run at the
crossings, and the two-tone record was not run there either. The holding loop's
record of section 4 ran on a copy of the schematic, since the loop can't be
broken inside the extracted core. With skin-effect windings only the sp
benches were run, and neither mismatch nor the crossing corners.
