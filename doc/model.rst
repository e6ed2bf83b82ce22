ECHTR real-number model
=======================

1 Design
--------

The model ``echtr`` in ``model/echtr.sv`` is a SystemVerilog real-number
model of ECHTR for the microcontroller's top-level simulation. It works on
carrier samples, so the caller samples the 2.44 GHz carrier itself and not
its envelope. It has the following ports.

==========  =========  ======  ===============================================
Port        Direction  Type    Meaning
==========  =========  ======  ===============================================
rfin        input      real    Half the source EMF in volts, which is the pin
                               voltage of a matched 50 ohm source
en          input      logic   Enable, high is on
lowgain     input      logic   Gain mode, high selects the low-gain mode,
                               ignored while en is low
mix_diff    output     real    v(MIXP) - v(MIXN) in volts
==========  =========  ======  ===============================================

Each sample of rfin passes through two band-pass filters, one for each
mode, and each filter feeds its mode's limiter. The output is the weighted
sum of the two limiters, with a weight that follows the inputs through the
settling envelope of section 4. Both filters run in every state, so a mode
change finds the other filter already in step with the input.

The model is evaluated at every change of rfin, en or lowgain. The filters
step only when rfin changes, and the output holds between evaluations.

2 Modes
-------

The state of en and lowgain selects the response as follows. While en is
low the bias is off and the bypass is on, so the transistors pass the
signal at the low-gain mode's gain whatever lowgain is, and so does the
model.

=====  =======  ===================  ==========================================
en     lowgain  Response             Circuit state
=====  =======  ===================  ==========================================
1      0        High-gain            Bias running, bypass off
1      1        Low-gain             Bias off, bypass on
0      any      Low-gain             Bias off, bypass on, the same state
=====  =======  ===================  ==========================================

In the high-gain mode the band-passed input u drives the limiter

``mix_diff = vsat * tanh(a1 * u / vsat)``, with
``vsat = sqrt(a1**3 / (3 * |a3|))``,

whose Taylor series is ``a1 * u + a3 * u**3`` up to the third order. A bare
cubic with the same a1 and a3 is not used because it folds over above half
the intercept amplitude, and an RSSI or gain loop in the top level would
then read a strong signal as a weak one.

In the low-gain mode M1's third-order current reaches the output out of
phase with the signal, and the phasor fit gives its angle (ECHTR
architecture, section 10). A real limiter cannot hold that angle, so this
mode's limiter acts on the envelope. The quadrature q of the band-passed
input is u a quarter carrier period earlier, read from a short history of u
by linear interpolation, and ``A = sqrt(u**2 + q**2)`` is the envelope at
the carrier. The output is

``mix_diff = (Aout(A) / A) * (u * cos(phi(A)) - q * sin(phi(A)))``

with ``Aout = vlim * tanh(a1 * A / vlim * (1 + s * (1 + cos(theta))))``,
``phi = sin(theta) * atan(s)``, ``s = (3/4) * (|a3| / a1) * A**2`` and
``vlim = sqrt(4 * a1**3 / (9 * |a3|))``, where theta is the fitted angle of
a3 to a1. To the third order the fundamental is then
``a1 * x + (3/4) * a3 * |x|**2 * x`` with a3 at its angle, so the two-tone
intercept is that of the phasor fit. The output amplitude rises
monotonically with the input and never exceeds vlim, whatever the angle.

This form was chosen over a cubic term delayed by a fraction of a carrier
period, because the delayed cubic still grows as the cube of the input and
folds over, and over an all-pass, whose phase would follow the input's
frequency. The quadrature is exact at 2.44 GHz and close to it over the
band of a receiver. Far from the carrier only the linear gain, which is set
by the band, is accurate. The envelope limiter makes no third harmonic.

The envelope limiter's fifth-order part moves the two-tone intercept at
-10 dBm a tone by 0.04 dB at -105.5 degrees, 0.11 dB at -45.7 degrees and
0.18 dB at 0 degrees, because a term more in phase needs a harder drive to
stay bounded.

3 Band
------

Each mode's filter is a second-order high-pass times a second-order
low-pass, each with its own corner and Q, scaled to 0 dB at 2.44 GHz, so
that a1 and a3 apply in band. The high-pass blocks DC. The fit takes the
transistors' .ac sweep of the mode from 0.1 to 10 GHz, 40 points a decade
(``benches/band.sp``), relative to its gain at 2.44 GHz, and minimises the
squared error in dB over every point. ``tcl/band.tcl`` holds the fit, the
filter's response and the reading and writing of its parameters. A
symmetric second-order band-pass cannot follow the high-gain mode, which
falls 2 to 3.5 dB at 1.2 GHz and 11 to 12 dB at 6.3 GHz.

The sections are stepped by the trapezoidal rule over the actual time step,
solved for the change of their states, so every step is stable and any
spacing of samples, even or uneven, is accepted. A settled state then has a
right-hand side of exactly zero, and DC gives exactly 0.0 at the output.

The band holds as long as the samples are close enough. The table below
gives the model's gain less its filter's response at tt_1v8_27, measured
with single 1 mV tones on even grids.

=========  =============  =============  =============  =============
Spacing    High-gain,     High-gain,     Low-gain,      Low-gain,
           2.44 GHz       6.3 GHz        2.44 GHz       6.3 GHz
=========  =============  =============  =============  =============
4 ps       0.00 dB        -0.03 dB       0.00 dB        +0.07 dB
8 ps       0.00 dB        -0.14 dB       -0.02 dB       +0.29 dB
10 ps      -0.01 dB       -0.22 dB       -0.02 dB       +0.46 dB
20 ps      -0.03 dB       -0.90 dB       -0.10 dB       +2.08 dB
40 ps      -0.13 dB       -4.12 dB       -0.37 dB       +1.68 dB
=========  =============  =============  =============  =============

Samples must therefore come at least every 10 ps (100 GS/s) for the band to
hold within 0.5 dB up to 6.3 GHz. The low-gain mode's peak near 7.4 GHz
warps first. At 1.2 GHz every spacing up to 20 ps holds within 0.1 dB.

4 Settling
----------

The weight w of the high-gain response starts at time zero settled in the
state that the inputs give, and from then on moves exponentially towards
its target, 1 in the high-gain state and 0 otherwise. The output is
``w * high + (1 - w) * low``. Each transition has its own time constant, as
follows.

==================================  ==================  ==============================
Transition                          Time constant       Transistor figure
==================================  ==================  ==============================
en rises with lowgain low           TAU_EN_RISE         startup_late settle_us
lowgain rises with en high          TAU_LOWGAIN_RISE    mode settle_rise_us
lowgain falls with en high          TAU_LOWGAIN_FALL    mode settle_fall_us
en falls                            TAU_LOWGAIN_RISE    none of its own
==================================  ==================  ==============================

En falling takes TAU_LOWGAIN_RISE, because it is the same circuit action as
lowgain rising, which turns the bias off and the bypass on. A transition
that starts before the last one has settled starts from the weight reached.
The weight lands exactly on its target once within 1e-12 of it.

Each time constant is the transistors' settling over ln(50), the time an
exponential takes to come within 2 % of its step. The model's settling is
read as the time for its output amplitude at 2.44 GHz to come within 2 % of
the step between the two states' amplitudes. On a rising edge it comes
within 0.5 % of the transistors' time. On a falling edge the low-gain
output, 27 dB under the high-gain one, adds to the fading high-gain output
at another phase, and the model settles 5 to 9 % early. The constants are not refitted from the model's run, since that
would tie the settling file to the other two and leave it stale whenever
either changed.

5 Unknown inputs
----------------

An unknown or high-impedance input is handled as shown below. An error is
reported once at the start of each stretch of unknown input, and the
output is NaN for as long as the stretch lasts.

=========================  ===========================  ==================
Input                      Output                       Report
=========================  ===========================  ==================
en x or z                  NaN                          ``$error``
lowgain x or z, en high    NaN                          ``$error``
lowgain x or z, en low     Low-gain response            none
either unknown at time 0   NaN until driven             none
=========================  ===========================  ==================

The x of an undriven logic signal at time zero is not an error, because the
top level's initial blocks may drive it later in the same time step. The
model evaluates itself once at time zero whatever its inputs, and its
weight starts settled at the first evaluation with known inputs. An input
still unknown at any evaluation after time zero raises the error. The
filters keep stepping while the output is NaN, so a recovered input finds
them in step.

6 Parameter files
-----------------

The model includes three files of its corner, each generated by its own
bench at the same corner. The table below lists them and the range that
the model accepts for each value.

====================  ============================  ===============================================
File                  Generator                     Values and accepted ranges
====================  ============================  ===============================================
echtr_high.svh        ``tcl/model_bench.tcl``       HIGH_CORNER, HIGH_A1 (positive), HIGH_A3
                      (bench ``model``)             (negative), HIGH_HP_FREQ, HIGH_HP_Q,
                                                    HIGH_LP_FREQ, HIGH_LP_Q
echtr_low.svh         ``tcl/model_lowgain.tcl``     LOW_CORNER, LOW_A1 and LOW_A3 (positive,
                      (bench ``model_lowgain``)     magnitudes of the phasor fit),
                                                    LOW_A3_PHASE_DEG (-180 to 180, angle of a3
                                                    to a1), LOW_HP_FREQ, LOW_HP_Q, LOW_LP_FREQ,
                                                    LOW_LP_Q
echtr_settle.svh      ``tcl/model_settle.tcl``      SETTLE_CORNER, TAU_EN_RISE, TAU_LOWGAIN_RISE,
                      (bench ``model_settle``)      TAU_LOWGAIN_FALL (seconds, over 0 up to 1 ms)
====================  ============================  ===============================================

Every band corner must lie from 1 MHz to 1 THz and every Q from 0.01 to
100. The model stops with ``$fatal`` on a value out of range and on files
that name different corners, at elaboration and again at time zero, since
Icarus 12 skips elaboration tasks and Icarus 13 misjudges some constant
comparisons of strings. A missing or garbled file fails the compilation.

Values are rounded to five significant digits, so a rerun writes the same
text. signoff's rebuilt check compares each committed file under
``model/corners/`` with the one that its bench wrote under ``build/model/``,
word for word.

``make model-fit`` clears ``build/model/`` and runs the three benches at the
three corners (``MODEL_BENCHES``, side by side as ``MODEL_JOBS``, default
3, with each corner's tran levels split between three decks). ``make
model`` then copies the files named in ``MODEL_FILES`` over the committed
ones, lints the model with Verilator and compiles it with Icarus at each
corner. Note that the rebuilt check runs beside the benches of ``signoff
run``, not after them, so ``make check`` runs ``make model-fit`` first, and
a bench only ever replaces a parameter file whole.

7 Use
-----

The corner is chosen by the include path, one corner per compilation. The
following commands compile the model at tt_1v8_27 with Icarus and lint it
with Verilator.

.. code-block:: sh

   iverilog -g2012 -I model/corners/tt_1v8_27 -o top.vvp model/echtr.sv top.sv
   verilator --lint-only -Wall -Imodel/corners/tt_1v8_27 model/echtr.sv

Icarus needs ``-g2012`` for the real ports. A sample costs Icarus 13 about
50 us with a simple testbench, so a microsecond of carrier at 10 ps takes
about 5 s.

8 Benches
---------

8.1 Model bench
~~~~~~~~~~~~~~~

The model bench is the command bench ``model`` of ``signoff/echtr.toml``,
which runs ``tcl/model_bench.tcl``. Its parameter files and Icarus runs are
in ``tcl/model_run.tcl``, which the settling bench shares. It writes its decks into the run folder, each with signoff's header and
netlist (lna_core extracted), the top level of ``circuits/echtr.spice``,
``benches/environment.spice`` and the body of a bench deck.

- The body of ``benches/band.sp`` gives the .ac gain from 0.1 to 10 GHz and
  leaves ``band_high.dat`` in the run folder.
- The body of ``benches/tran.sp`` gives the single tone at seven levels from
  -40 to -12 dBm available, each from the operating point, at reltol 1e-4.

The fundamental of each level is fitted to
``a1 * x + (3/4) * a3 * x**3 + (5/8) * a5 * x**5`` and the model takes a1
and a3. Levels more than 1 dB under the lowest level's gain are left out,
at least 4 must remain, and the fit must miss them by at most 5 %. The
bench fails when a1 is not positive or a3 is not negative. It then fits the
band to ``band_high.dat``, writes ``echtr_high.svh`` into the run folder and
``build/model/<corner>/``, and runs ``model/echtr_tb.sv`` three times with
the model in Icarus. The first run drives two tones of 0.01 V (-30 dBm
available each) at 2.440 and 2.445 GHz, the others one tone at 1.2 and at
6.3 GHz. Each record starts at 50 ns, after the filters' start, and holds
20000 samples on a 10 ps grid, which is a whole number of cycles of every
tone and third-order product. The model finds its other two files in the
committed folder of the corner, after the run folder (``--include`` puts one
more folder of corner folders between them).

The bench prints the figures below, only once every step has passed.

==================  =====  =============================================================
Figure              Unit   Meaning
==================  =====  =============================================================
iip3_dbm            dBm    Model's intercept from the two tones, worse side (row iip3)
gain_error_db       dB     abs(gain_model_db - gain_ac_db) (row model_gain)
band_error_db       dB     Worse of the model's errors at 1.2 and 6.3 GHz (row model_band)
gain_model_db       dB     Mean of the two fundamentals over the tone amplitude
gain_ac_db          dB     Gain at 2.44 GHz from the band deck
gain_1g2_model_db   dB     Model's gain at 1.2 GHz
gain_1g2_ac_db      dB     Transistors' gain at 1.2 GHz
gain_6g3_model_db   dB     Model's gain at 6.3 GHz
gain_6g3_ac_db      dB     Transistors' gain at 6.3 GHz
band_fit_rms_db     dB     RMS miss of the band fit over the sweep
a1, a3                     High-gain parameters written to the corner's file
levels_fitted              Levels kept in the fit
fit_error_pct       %      RMS miss of the fit over the kept levels
iip3_fit_dbm        dBm    Intercept of a1 and a3 of the single-tone fit
==================  =====  =============================================================

8.2 Settling bench
~~~~~~~~~~~~~~~~~~

The settling bench is the command bench ``model_settle``. It runs the
bodies of ``benches/startup_late.sp`` and ``benches/mode.sp`` side by side
in the same way, and reads them with the post steps of the startup_late and
mode benches (``tcl/post.tcl`` and ``tcl/post_mode.tcl``), whose options it
repeats. It writes ``echtr_settle.svh`` and runs ``model/echtr_edges_tb.sv``
with a 0.01 V tone at 2.44 GHz. En rises at 0.2 us, lowgain rises at
1.2 us and falls at 1.5 us, and en falls at 2.5 us, up to 2.8 us. The output
amplitude is fitted over windows of one carrier period every half period,
and each state's amplitude is its mean over the last 0.1 us before the
next edge. The bench prints the figures below.

===========================  =====  ===================================================
Figure                       Unit   Meaning
===========================  =====  ===================================================
settle_error_pct             %      Worst relative error of the three edges (row model_settle)
en_rise_model_us             us     Model's settling after en rises
en_rise_transistor_us        us     startup_late settle_us
lowgain_rise_model_us        us     Model's settling after lowgain rises
lowgain_rise_transistor_us   us     mode settle_rise_us
lowgain_fall_model_us        us     Model's settling after lowgain falls
lowgain_fall_transistor_us   us     mode settle_fall_us
en_fall_model_us             us     Model's settling after en falls
===========================  =====  ===================================================

9 Status
--------

The committed parameter files were written by ``make model`` at commit
3baac5a on the extracted core with M1's gate bars, RDAMP and the
protection, in 7 min 31 s with the three benches of every corner on three
jobs, while ``make strong`` ran beside it on two. The sign-off run of ``.ci/run`` at commit 191ffd9 fitted them again
and matched them at every corner, and its high-gain model bench gave the
figures below, with the gains in dB.

===========  ======  =======  ========  ========  ========  =============  ===========  =======
Corner       a1      a3       IIP3,     IIP3,     Gain      1.2 GHz,       6.3 GHz,     Band
                              fit       model     error     model / .ac    model / .ac  error
===========  ======  =======  ========  ========  ========  =============  ===========  =======
tt_1v8_27    5.4822  -21.333  5.35 dBm  5.36 dBm  0.034 dB  11.58 / 12.00  2.18 / 3.04  0.86 dB
ss_1v62_m40  5.0346  -36.141  2.69 dBm  2.72 dBm  0.051 dB  11.57 / 12.11  1.24 / 2.13  0.89 dB
ff_1v98_85   5.8038  -16.119  6.81 dBm  6.81 dBm  0.018 dB  11.48 / 11.64  3.03 / 3.92  0.89 dB
===========  ======  =======  ========  ========  ========  =============  ===========  =======

The low-gain model bench of the same run gave the figures below. The angle
is that of a3 against a1 in the phasor fit.

===========  ======  ======  ======  =========  =========  ========  ===============  =============  =======
Corner       a1      a3      a3      IIP3,      IIP3,      Gain      1.2 GHz,         6.3 GHz,       Band
                             angle   fit        model      error     model / .ac      model / .ac    error
===========  ======  ======  ======  =========  =========  ========  ===============  =============  =======
tt_1v8_27    0.2413  0.0459  -105.6  18.46 dBm  18.50 dBm  0.082 dB  -18.53 / -17.81  -7.18 / -7.05  0.72 dB
ss_1v62_m40  0.2074  0.0289  -135.8  19.80 dBm  19.83 dBm  0.081 dB  -17.97 / -17.00  -7.19 / -7.01  0.97 dB
ff_1v98_85   0.2766  0.0666  -48.4   17.43 dBm  17.59 dBm  0.061 dB  -18.91 / -18.48  -7.47 / -7.28  0.43 dB
===========  ======  ======  ======  =========  =========  ========  ===============  =============  =======

With en low the model's gain came within 0.06, 0.05 and 0.08 dB of the
transistors' bypass gain at tt_1v8_27, ss_1v62_m40 and ff_1v98_85 (row
model_gain_off).

The settling bench gave the figures below, in microseconds.

===========  ===============  ===============  ===============  ========  =====
Corner       En rises,        Lowgain rises,   Lowgain falls,   En falls  Error
             model / trans.   model / trans.   model / trans.
===========  ===============  ===============  ===============  ========  =====
tt_1v8_27    0.2553 / 0.2543  0.0156 / 0.0167  0.2706 / 0.2696  0.0156    6.9 %
ss_1v62_m40  0.3439 / 0.3425  0.0153 / 0.0168  0.3708 / 0.3694  0.0153    8.6 %
ff_1v98_85   0.1929 / 0.1923  0.0166 / 0.0176  0.2024 / 0.2018  0.0167    5.2 %
===========  ===============  ===============  ===============  ========  =====

10 Tests
--------

``tests/model.test``, ``tests/model_modes.test``, ``tests/model_settle.test``
and ``tests/band.test`` run in the project's test run and call Icarus,
Verilator and ngspice, which must be installed. A missing tool fails the
test. The tests cover the following.

- Known a1 and a3 give back their two-tone intercept in the high-gain mode,
  and in the low-gain mode at -105.5, 90, -135, -45.7 and 0 degrees, and
  the low-gain term comes back at its angle within 2 degrees.
- The output rises with every level from -38 to +19 dBm available in both
  modes and stays within vsat or vlim, where a bare cubic folds over.
- En low gives the low-gain response whatever lowgain is, and the model
  starts settled.
- DC from time zero gives exactly 0.0 out, and an offset stepping under a
  tone is blocked in both modes.
- The gains at 1.2, 2.44 and 6.3 GHz agree with the band parameters, also
  on uneven steps.
- Each edge settles with its own time constant, en falling with that of
  lowgain rising, and doubled constants double every settling time.
- Unknown en, and unknown lowgain with en high, give one ``$error`` a
  stretch and NaN, while unknown lowgain with en low and inputs driven
  late in time zero give neither.
- A missing or garbled parameter file, files of different corners and
  every value out of range fail to build, and Verilator lint passes at
  every committed corner.
- The band fit gives back filters of known parameters and fails on a
  garbled or flat sweep, and the settling measurement reads known
  exponentials and fails on garbled records.
