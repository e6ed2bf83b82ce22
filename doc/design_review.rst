ECHTR design review
===================

1 Scope
-------

The plan of ECHTR (ECHTR architecture, sections 1 to 7) was reviewed before
any circuit was designed, and the findings R1 to R9 of ECHTR design review of
the architecture, section 1, were fixed in the plan. A second reading of the
plan and the specification added the cases S1 to S3. Each row below gives the
failing case, its severity, the fix and the run or test that covers it. The
figures were made by ``signoff run signoff/echtr.toml`` at commit 5882433 on the
extracted core with lumped windings, unless a row names another run.

2 Findings
----------

The table below holds one row for each finding.

+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| ID  | Failing case                  | Severity | Fix                            | Covered by                     |
+=====+===============================+==========+================================+================================+
| R1  | With a 100 ohm load resistor  | serious  | No load resistor. The gain is  | Rows gain and function at      |
|     | the loop gain T is near 1 and |          | budgeted in closed loop, and   | every corner (14.4 to 15.7 dB  |
|     | the mixer gates reach about 7 |          | the balun's 3 nH halves step   | on ac, extracted core). The    |
|     | dB, under the 8 dB row.       |          | the 6.2 nH tank up.            | hand estimate of T stands      |
|     |                               |          |                                | beside the sizes in            |
|     |                               |          |                                | lna_core.spice.                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R2  | A diode replica near 0.55 V   | serious  | The replica's drain is held at | Row replica_drain with 10      |
|     | against M1 near 1.6 V gives   |          | a fixed drop below the bias    | mismatch samples at every      |
|     | M1 1.4 to 1.7 times its share |          | rail, which tracks RF's drop   | corner (37.2 mV worst), rows   |
|     | and over 12 mW.               |          | (see S1). The 1:50 ratio is    | power (9.21 mW) and            |
|     |                               |          | held by the DC sweep of        | power_mismatch (10.40 mW worst |
|     |                               |          | section 3.                     | of 10 samples), rows           |
|     |                               |          |                                | gain_supply, gain_low and      |
|     |                               |          |                                | gain_high. The sweep is        |
|     |                               |          |                                | recorded in section 3.         |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R3  | Ripple reaches the gate       | serious  | RF of 40 ohm with CF of 29 pF  | Row psr (43.8 dB worst on the  |
|     | through Cgd, where the        |          | for VDDF, and the bias on its  | extracted core), with          |
|     | neutralisation does not act,  |          | own 49 ohm, 7.3 pF filter      | vddf_ripple_db printed beside  |
|     | and one filter gave about 26  |          | VDDB.                          | it.                            |
|     | dB after extraction.          |          |                                |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R4  | A part with 8.0 dB at 1.98 V  | serious  | The supply bench prints the    | Rows gain_low and gain_high    |
|     | and 7.0 dB at 1.62 V passes,  |          | gain at each end, and prints   | with 10 mismatch samples at    |
|     | and a dead bias reads a       |          | nothing when the supply        | every corner (14.2 dB and 14.5 |
|     | difference of 0.              |          | current is under 2.6 mA.       | dB worst). The planted fault   |
|     |                               |          |                                | rb_length_slip slows the bias  |
|     |                               |          |                                | after EN and fails row         |
|     |                               |          |                                | startup_late.                  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R5  | A stuck header, a half-driven | serious  | The ENB inverter sits on VDDB  | Rows off_current (0.66 uA      |
|     | clamp or a half-discharged    |          | ahead of the header. The       | worst) and pulse_gain (14.4 dB |
|     | multiplier after a short EN   |          | function bench runs EN low,    | worst) at every corner.        |
|     | low pulse is never simulated. |          | rising, falling and a 50 ns    |                                |
|     |                               |          | low pulse.                     |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R6  | An EMF taken as EMF/2 reads   | serious  | The model bench will compare   | The tcltest case of the gain   |
|     | IIP3 6 dB high and leaves the |          | the model with its own .ac     | convention (20 dB for 0.1 V    |
|     | model's gain error at 0.      |          | run. The gain convention has a | over 20 mV of EMF), and row    |
|     |                               |          | test of known answer.          | model_gain, which sets the     |
|     |                               |          |                                | model's two-tone gain against  |
|     |                               |          |                                | the model bench's own .ac run  |
|     |                               |          |                                | (0.027 to 0.029 dB, make model |
|     |                               |          |                                | on commit 316a79e).            |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R7  | The drawn core would have no  | partly   | A locked analog limits file    | signoff run                    |
|     | DRC or LVS, since kind models | shown    | comes with the drawn core.     | signoff/lna_core.toml (kind    |
|     | has neither.                  |          |                                | analog, locked limits): zero   |
|     |                               |          |                                | DRC errors, an LVS match and   |
|     |                               |          |                                | the start-up row on the        |
|     |                               |          |                                | extraction at every corner.    |
|     |                               |          |                                | The planted fault              |
|     |                               |          |                                | replica_gate_via fails its     |
|     |                               |          |                                | LVS.                           |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R8  | The drain swings about 1.0 V  | minor    | The drain clips near -6 dBm    | The tran and model benches fit |
|     | at ss_1v62_m40, not 1.5 V, so |          | available at ss_1v62_m40. The  | seven levels up to -12 dBm     |
|     | a fit level could sit in      |          | tran bench now stops at -12    | available, about 6 dB under    |
|     | clipping.                     |          | dBm (0.15 dB of compression),  | clipping at ss_1v62_m40, each  |
|     |                               |          | each level from its own        | from its own operating point,  |
|     |                               |          | operating point (case C1).     | and leave out any level more   |
|     |                               |          |                                | than 1 dB under the lowest     |
|     |                               |          |                                | level's gain. Rows             |
|     |                               |          |                                | iip3_transistors and iip3      |
|     |                               |          |                                | (2.86 and 2.87 dBm worst, make |
|     |                               |          |                                | model on commit 316a79e).      |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R9  | Aluminium's coefficient made  | minor    | Every winding's series         | ECHTR crossings, section 2, on |
|     | Q 10.8 at -40 C and 6.5 at 85 |          | resistor has no temperature    | the extracted core: Q of 10.8  |
|     | C.                            |          | coefficient, so Q is 8 at      | at -40 C and 6.5 at 85 C meet  |
|     |                               |          | every corner.                  | every row run there.           |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| S1  | A replica drain held near     | serious  | The target hangs 19.4 kohm     | Row startup_mismatch (10       |
|     | VDDF can't be reached by a    |          | below the switched bias rail,  | samples at ss_1v62_m40 on the  |
|     | mirror under VDDB while M1 is |          | not below VDDF.                | late start-up, 0.35 us worst)  |
|     | off, so the loop holds the    |          |                                | and the function row. With the |
|     | bias off at ss_1v62_m40.      |          |                                | target below VDDF the bias     |
|     |                               |          |                                | stayed off after EN rose (note |
|     |                               |          |                                | 7 of ECHTR design failures,    |
|     |                               |          |                                | section 1).                    |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| S2  | sp and power pass with the    | serious  | Every bench that runs enabled  | Rows sp_enabled and            |
|     | amplifier off, since a        |          | prints no figure when the      | power_enabled (3.57 mA worst), |
|     | passive two-port has mu above |          | supply current is under 2.6    | and the guard in every deck.   |
|     | 1 and draws no power.         |          | mA.                            |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| S3  | The model's ports, scaling    | serious  | The model's port table sets    | The model (model/echtr.sv)     |
|     | and disabled state are not    |          | the input as half the EMF, the | follows ECHTR real-number      |
|     | defined, so the MCU's own top |          | output as the differential     | model, and tests/model.test    |
|     | level could read it 6 dB low. |          | voltage and zero output with   | holds a zero output with en    |
|     |                               |          | EN low.                        | low and the intercept of a     |
|     |                               |          |                                | known a1 and a3. Rows iip3 and |
|     |                               |          |                                | model_gain.                    |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+

3 Bias sweep
------------

M1's current and its drain less the replica's drain were swept at both supply
ends by ``signoff sim signoff/echtr.toml bias --corner C`` at each corner, at
commit de16dae. The table below gives the result. M1 follows the 1:50 replica
within 18.3 mV of drain voltage everywhere, so drain-induced barrier lowering
moves M1's current by about 7 % at most over the supply range.

============  ==============  ==============  =====================
Corner        M1 at 1.62 V    M1 at 1.98 V    Drain less replica
============  ==============  ==============  =====================
tt_1v8_27     4.80 mA         5.08 mA         -4.4 to 14.8 mV
ss_1v62_m40   3.60 mA         3.86 mA         -12.4 to 5.2 mV
ff_1v98_85    6.25 mA         6.57 mA         -3.0 to 18.3 mV
============  ==============  ==============  =====================

4 Checked and not faulted
-------------------------

Every poly resistor makes noise in the noise bench (RB, RF, the multiplier's
resistor and the drain target's resistor). This was seen in the device
contributions printed by a copy of the noise bench, run by ``signoff sim
signoff/echtr.toml noise --corner tt_1v8_27`` on the circuits of commit
de16dae. The noise figure stays under the review's worst
estimate of 3.2 dB (2.01 dB at ff_1v98_85), and the input match meets its
-10 dB target at every corner (-16.7 dB worst).

The drain's headroom was taken from a copy of the tran bench with levels up
to -2 dBm available, run by ``signoff sim signoff/echtr.toml tran --corner
ss_1v62_m40``. The drain's lowest value was 0.41 V at -7 dBm and 0.01 V at
-4 dBm, and the gain fell 1 dB near -6.5 dBm. The bench's highest level of
-20 dBm is therefore 14 dB under clipping.

5 First circuit and drawn core
------------------------------

The first circuit was read once more, and the cases C1 to C6 were found in
copies of it. The changed plan of the drawn core and the model was reviewed
as well and gave R10 to R15. The table below holds one row for each.

+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| ID  | Failing case                  | Severity | Fix                            | Covered by                     |
+=====+===============================+==========+================================+================================+
| C1  | The single-tone fit scattered | serious  | Each level is reset to its     | Rows iip3_transistors and      |
|     | by about 0.4 dB, since levels |          | operating point and runs 60 ns | iip3. On the schematic the fit |
|     | 2 to 5 did not start from the |          | at reltol 1e-4, seven levels   | gave 5.50, 3.46 and 6.79 dBm   |
|     | operating point and the       |          | from -40 to -12 dBm. The       | at tt, ss and ff before the    |
|     | trapezoid amplitude read      |          | amplitude is a time-weighted   | change (signoff sim at commit  |
|     | 0.010 dB high.                |          | least-squares fit, tested      | 2ab9e4a) and 5.52, 3.94 and    |
|     |                               |          | within 0.0001 dB on a known    | 6.53 dBm after it (commit      |
|     |                               |          | tone.                          | e1d1dd1). The two-tone record  |
|     |                               |          |                                | (ECHTR crossings, section 5)   |
|     |                               |          |                                | lay 1.91 dB under the cubic    |
|     |                               |          |                                | fit at ss, and lies within 0.5 |
|     |                               |          |                                | dB of the fifth-order fit at   |
|     |                               |          |                                | every corner (ECHTR design     |
|     |                               |          |                                | failures, section 4).          |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| C2  | With EN on the ramping rail   | moderate | A late start-up bench raises   | Rows startup_late at every     |
|     | the start-up row reads 0 us   |          | EN 2 us after the ramp ends,   | corner (0.34 us worst) and     |
|     | in every case, so a slow      |          | from the zero-current state.   | startup_mismatch, and the      |
|     | start can never show.         |          |                                | planted fault rb_length_slip.  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| C3  | The holding loop's stability  | serious  | A loop bench steps 1 uA into   | Row loop_overshoot (0.012 %    |
|     | was not shown.                |          | the replica's drain and reads  | worst). The loop-gain record   |
|     |                               |          | the VBIAS overshoot, bounded   | gave 76.2 to 77.4 degrees at   |
|     |                               |          | at 16 %, which stands for 45   | 60 to 104 MHz (ECHTR           |
|     |                               |          | degrees on this loop (derived  | crossings, section 4).         |
|     |                               |          | beside the row). make loopgain |                                |
|     |                               |          | keeps the loop-gain run.       |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| C4  | CB of 50 um a side is beyond  | serious  | CB is four 25 um units. LG was | LVS of the core, and rows gain |
|     | the generator's 30 um, and    |          | retuned to 4.6 nH on the       | and s11 on the extraction      |
|     | Magic adds about 4.3 % of     |          | extraction. A retune of CT     | (14.4 dB and -16.1 dB worst).  |
|     | plate coupling to every MIM.  |          | spoilt S11 and was dropped     |                                |
|     |                               |          | (ECHTR design failures,        |                                |
|     |                               |          | section 3).                    |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| C5  | No gate resistance anywhere,  | minor    | M1's fingers are contacted at  | tclsh                          |
|     | since rgatemod is 0 and the   |          | both ends by hand-drawn poly   | records/gate_resistance.tcl on |
|     | extraction is capacitance     |          | bars, since the generator      | the circuit of commit d12cb90: |
|     | only.                         |          | alternates the contacts at L = | 2.92 ohm (8.04 ohm at one      |
|     |                               |          | 0.15 um. The estimate counts   | end), NF at tt_1v8_27 on the   |
|     |                               |          | poly, contacts, necks and      | extraction 2.05 dB without it, |
|     |                               |          | straps.                        | 2.21 dB with it and 2.48 dB at |
|     |                               |          |                                | one end.                       |
|     |                               |          |                                | tests/gate_resistance.test.    |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| C6  | mu's minimum below the band   | minor    | The crossings record states    | ECHTR crossings, section 3: on |
|     | falls as the windings' Q      |          | the Q for which stability is   | the extracted core mu below    |
|     | rises.                        |          | shown.                         | the band is 1.147 at Q of 8    |
|     |                               |          |                                | and 1.068 at 10.8, and falls   |
|     |                               |          |                                | under 1 at 16. Stability is    |
|     |                               |          |                                | shown for Q up to 10.8.        |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R10 | The ramp case cannot fail, so | serious  | The samples moved to the late  | Row startup_mismatch (10       |
|     | its mismatch samples show     |          | start-up case.                 | samples at ss_1v62_m40, 0.335  |
|     | nothing.                      |          |                                | to 0.355 us).                  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R11 | A plain deck cannot break the | serious  | The row steps a current into   | Row loop_overshoot, and the    |
|     | holding loop inside the core. |          | the replica's drain, labelled  | loop-gain record.              |
|     |                               |          | in the top cell, and reads     |                                |
|     |                               |          | VBIAS, also labelled. A 10 mV  |                                |
|     |                               |          | supply step read the same at   |                                |
|     |                               |          | 76 and 45 degrees, so no port  |                                |
|     |                               |          | step shows this loop.          |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R12 | Faults inside the drawn core  | serious  | The start-up slip is patched   | [[fault]] rb_length_slip in    |
|     | would be caught by LVS alone. |          | into both lna_core.spice and   | signoff/echtr.toml. No slip in |
|     |                               |          | lna_core.tcl, so LVS still     | the windings, the rail, the    |
|     |                               |          | matches and the late start-up  | bias ratio or the tank         |
|     |                               |          | row fails. The model's slip    | capacitor was found that takes |
|     |                               |          | belongs to the model.          | the model's IIP3 under -10 dBm |
|     |                               |          |                                | with a clean fit; the nearest, |
|     |                               |          |                                | CT drawn as a MOS varactor,    |
|     |                               |          |                                | read -9.93 dBm at tt_1v8_27.   |
|     |                               |          |                                | The model's fault is recorded  |
|     |                               |          |                                | as out of reach and stays in   |
|     |                               |          |                                | signoff/pending (ECHTR design  |
|     |                               |          |                                | failures, section 5).          |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R13 | Every finger is its own       | serious  | Each transient was timed on    | The function bench took about  |
|     | device after extraction, so   |          | the extraction. Each tran      | 10 min a corner on the         |
|     | the transients grow about 7   |          | level runs 60 ns from its      | extraction when first timed.   |
|     | times.                        |          | operating point.               | The run of .ci/run at commit   |
|     |                               |          |                                | 191ffd9 took 23 min 44 s on 8  |
|     |                               |          |                                | cores (ECHTR datasheet,        |
|     |                               |          |                                | section 12). On a slower       |
|     |                               |          |                                | machine the runs at commits    |
|     |                               |          |                                | f29a9c7 and 0174423 took 32    |
|     |                               |          |                                | min 2 s and 33 min 1 s, and    |
|     |                               |          |                                | the function bench at          |
|     |                               |          |                                | ff_1v98_85 (996 and 1115 s)    |
|     |                               |          |                                | was the longest path of each.  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R14 | The model's cubic folds over  | serious  | A limiter vsat tanh(a1 x /     | tests/model.test drives rfin   |
|     | above half the IIP3           |          | vsat) with vsat = sqrt(a1^3 /  | to 2 V (about +16 dBm) at      |
|     | amplitude.                    |          | (3 abs(a3))), which has the    | every committed corner and     |
|     |                               |          | fitted a1 and a3.              | holds the output monotonic and |
|     |                               |          |                                | within vsat.                   |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R15 | CB's bottom plate on the gate | minor    | CB's top plate is on G and its | LVS of the core, and rows s11  |
|     | loads it with about 50 fF.    |          | bottom plate on RFG, in the    | and nf on the extraction       |
|     |                               |          | schematic and the layout.      | (-16.1 dB and 1.93 dB worst).  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+

6 Strong signals and the low-gain mode
--------------------------------------

The signed-off design, the low-gain mode's plan and the input protection's
plan were reviewed in turn (ECHTR design review of the architecture,
sections 5 to 7), which gave the findings D1 to D5, G1 to G5 and P1 to P4.
The low-gain mode answers D1, G1 to G5 and P2, and the two-mode model
answers D5. The protection answers D2 and P3, and the skin-effect windings
with RDAMP answer D4 and P4. D3 and P1 stand open, because the ground plan
they need is not built. The figures below are from
``signoff sim signoff/echtr.toml BENCH --corner C`` on the extracted core at
the three corners at commits 945c9d4 to 4efa736, unless a row names another
run. The table below holds one row for each finding.

+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| ID  | Failing case                  | Severity | Fix                            | Covered by                     |
+=====+===============================+==========+================================+================================+
| D1  | A strong input overstresses   | serious  | The low-gain mode. LOWGAIN     | Rows stress_lowgain (2.09 V    |
|     | M1. At 0 dBm the drain        |          | turns the bias off through the | worst, ff_1v98_85) and         |
|     | reaches 2.87 V with \|Vgd\|   |          | header, clamps M1's gate and   | compression_lowgain (0.019 dB  |
|     | at 2.52 V, and the drain      |          | switches RBYP (148 ohm) and    | worst) in the run of .ci/run   |
|     | passes 1.98 V near -13 dBm.   |          | CTERM (0.3 pF) in at RFG.      | at commit 191ffd9. make strong |
|     |                               |          |                                | on the extracted core (ECHTR   |
|     |                               |          |                                | crossings, section 6): M1's    |
|     |                               |          |                                | peak reaches 2.2 V at -10.8    |
|     |                               |          |                                | dBm in the high-gain mode and  |
|     |                               |          |                                | -4.4 dBm in the low-gain mode  |
|     |                               |          |                                | at ff_1v98_85, and a gain      |
|     |                               |          |                                | control should leave the high- |
|     |                               |          |                                | gain mode at -13.8 dBm there.  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| D2  | RFIN has no protection and no | serious  | The block esd_rfin at RFIN, a  | signoff/esd_rfin.toml (DRC,    |
|     | DC path.                      |          | diode to VSS and a string of   | LVS, row clamp_string, fault   |
|     |                               |          | two diodes to VSS, drawn by    | string_link_missing), every    |
|     |                               |          | its own script, with the       | row of signoff/echtr.toml on   |
|     |                               |          | bench's capacitance at RFIN    | its extraction, and make esd-  |
|     |                               |          | cut to the pad's 40 fF.        | sweep.                         |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| D3  | Every bench has an ideal      | serious  | Not built. The ground's bond   | Open, with P1.                 |
|     | ground.                       |          | and a ground-ripple figure     |                                |
|     |                               |          | beside the PSR row need a      |                                |
|     |                               |          | ground plan.                   |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| D4  | Stability rests on the        | moderate | A winding model whose loss     | Rows mu_real_windings and      |
|     | windings' fixed series loss.  |          | follows the square root of     | mu_real_windings_lowgain at    |
|     |                               |          | frequency and aluminium's      | every corner, and make mu-     |
|     |                               |          | temperature coefficient,       | record to 40 GHz (ECHTR        |
|     |                               |          | selected by winding_loss, and  | crossings, section 7).         |
|     |                               |          | RDAMP (3.4 kohm from RFG to    |                                |
|     |                               |          | VSS).                          |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| D5  | The model misleads an         | serious  | The model has both modes, a    | Rows model_band,               |
|     | integrator: full gain the     |          | band-pass ahead of each mode's | model_band_lowgain,            |
|     | instant en rises, a silent    |          | limiter, a settling envelope   | model_settle and               |
|     | 0.0 on an unknown en, and a   |          | for each edge, and an error    | model_gain_off, and            |
|     | flat response.                |          | with NaN on an unknown en or   | tests/model_modes.test and     |
|     |                               |          | lowgain (ECHTR real-number     | tests/model_settle.test (DC,   |
|     |                               |          | model).                        | 1.2 and 6.3 GHz, each edge, en |
|     |                               |          |                                | and lowgain unknown).          |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| G1  | The gate clamp takes the      | serious  | ENB drives both the header and | Row current_lowgain (0.008 uA  |
|     | holding loop's current if the |          | the clamp, so the bias is off  | at tt_1v8_27). The mode bench  |
|     | multiplier runs while VBIAS   |          | in the low-gain mode as with   | reads M1's gate at 0.005 mV in |
|     | is clamped.                   |          | EN low.                        | the low-gain state at every    |
|     |                               |          |                                | corner, and row                |
|     |                               |          |                                | iip3_lowgain_transistors holds |
|     |                               |          |                                | (17.1 dBm worst).              |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| G2  | A magnitude fit cannot see    | serious  | tcl/phasor.tcl fits complex a1 | Row iip3_lowgain_transistors   |
|     | the low mode's third-order    |          | and a3 from four levels (-16   | (18.2, 19.6 and 17.1 dBm),     |
|     | term, which lies near         |          | to -4 dBm) referred to the     | tests/phasor.test (a3 at 0, 90 |
|     | quadrature.                   |          | source, and fails without a    | and 180 degrees, too few       |
|     |                               |          | figure on a fit it cannot      | levels, garbled data), and     |
|     |                               |          | make.                          | the low-gain two-tone record   |
|     |                               |          |                                | of make im3 (ECHTR crossings,  |
|     |                               |          |                                | section 5).                    |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| G3  | Settling against a final      | serious  | tcl/post_mode.tcl reads each   | Row settle_lowgain (0.369 us   |
|     | value near zero reads the end |          | edge against 2 % of the step   | worst, ss_1v62_m40), and       |
|     | of the window.                |          | between the states, the later  | tests/mode.test (clean steps   |
|     |                               |          | of M1's current and the bypass | in both orders, a step that    |
|     |                               |          | switch's gate.                 | never settles, missing and     |
|     |                               |          |                                | unparsed data).                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| G4  | The model fault would push CI | serious  | The low-gain model bench fits  | The CI time of the clean-clone |
|     | past 30 minutes.              |          | four levels of 24 ns, about    | run (ECHTR datasheet, section  |
|     |                               |          | 2.5 minutes a corner on the    | 12). The fault clamp_rail_slip |
|     |                               |          | extraction, and the clamp      | fails row iip3_lowgain at      |
|     |                               |          | fault reruns it alone.         | every corner.                  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| G5  | The low-gain budget assumed a | serious  | The budget follows the detuned | Rows gain_lowgain (-13.5 dB    |
|     | resonant tank, while the      |          | tank, and a row bounds the low | worst, at least -18) and       |
|     | detuned tank gives about -12  |          | gain from below.               | gain_step (26.5 dB worst, at   |
|     | dB.                           |          |                                | least 15). The planted fault   |
|     |                               |          |                                | bypass_resistor_slip fails row |
|     |                               |          |                                | s11_lowgain at every corner.   |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| P1  | A ground bond carries the     | serious  | Not built. It waits for a      | Open.                          |
|     | supply filter's ripple into   |          | ground plan, with D3.          |                                |
|     | the input.                    |          |                                |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| P2  | With EN low the gate is not   | serious  | ENB is the NAND of EN and the  | Rows off_current_lowgain       |
|     | protected, since the bypass   |          | inverse of LOWGAIN, so the     | (0.144 uA worst) and           |
|     | would be open with M1 off.    |          | bypass is on whenever the bias | mode_states (no window wrong   |
|     |                               |          | is off.                        | at any corner, from a power-up |
|     |                               |          |                                | with LOWGAIN high). make       |
|     |                               |          |                                | strong reads the EN-low state  |
|     |                               |          |                                | alike with the low-gain mode   |
|     |                               |          |                                | at every level and corner.     |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| P3  | A capacitance row cannot fail | serious  | The row is the string's        | Row clamp_string, which stands |
|     | for a broken protection.      |          | voltage at +1 mA on the        | open in the pending list       |
|     |                               |          | extraction. The first string   | (1.620 and 1.958 V at          |
|     |                               |          | diode's well junction is added | tt_1v8_27 and ss_1v62_m40      |
|     |                               |          | to the project's own           | against 1.6 V), LVS, and the   |
|     |                               |          | extraction at MID, and the pin | fault string_link_missing,     |
|     |                               |          | order stands beside each       | which fails LVS.               |
|     |                               |          | diode.                         |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| P4  | Stability with real windings  | serious  | RDAMP damps the input          | Rows mu_real_windings and      |
|     | is not shown at the cold      |          | network's mode near 0.75 GHz   | mu_real_windings_lowgain       |
|     | corner.                       |          | at RFG, where it reads 2.5     | (1.035 worst at ss_1v62_m40 in |
|     |                               |          | kohm against 92 ohm in band,   | the run of .ci/run at commit   |
|     |                               |          | for about 0.2 dB of gain and   | 191ffd9, against 0.965 at 0.71 |
|     |                               |          | NF.                            | GHz without RDAMP at commit    |
|     |                               |          |                                | 01aa82d),                      |
|     |                               |          |                                | tests/winding_ladder.test and  |
|     |                               |          |                                | make mu-record.                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+

7 Found while the low-gain mode was built
-----------------------------------------

The points below were found while the low-gain benches were written, on the
schematic by ``signoff sim signoff/echtr.toml BENCH --schematic`` at the
three corners on the circuits of commit c90b2a7, unless a point names
another run. None of them fails a row, and each stays open.

1. The low-gain NF reads 16.9 to 17.0 dB on the extracted core in the run
   of ``.ci/run`` at commit f22c0b5, against the
   plan's trial of 15.5 dB with an ideal 120 ohm bypass, because the bypass
   is 186 ohm with its switch and the termination adds its own loss. Row
   nf_lowgain (at most 20 dB) holds.
2. In the low-gain mode M1's peak reaches 2.2 V at -4.6 dBm at ff_1v98_85 on
   the extracted core (``make strong`` at commit 4efa736), 5.4 dB over the -10 dBm of row
   stress_lowgain, because the drain sits at VDDF with M1 off.
3. In the low-gain mode RFG reaches -0.49 V at 0 dBm and -0.68 V at +3 dBm,
   so the bypass switch's junctions start to conduct near 0 dBm, where M1
   also conducts on the gate's peaks and the gain expands.
4. The differential output carries components near 25 to 30 GHz about
   24 dB under the fundamental in both modes at tt_1v8_27, which scale with
   the signal. They stay with trapezoidal integration at a 1 ps step and
   vanish with Gear. Their cause is not found. They may be a lightly damped
   mode above the 10 GHz sweep of mu (D4) or the integration. The Hann
   window of the phasor fit removes them.
5. An ngspice ``reset`` returns the circuit to the high-gain mode after
   ``alter vmod``, so every low-gain deck sets the mode again after each
   reset.
6. The benches read M1's current as v(SRC) over 1.916 ohm, the source
   winding's resistance at Q of 8. The 1 % test is a ratio and holds at the
   crossings' other Q values, but the current printed there is off by the
   ratio of the resistances.
7. Row off_current reads the supply 50 ns after EN falls, while row
   off_current_lowgain reads it 0.6 us after the edge, so the first
   includes the bias's decay and the two are not alike (0.66 and 0.14 uA
   worst on the extracted core in the run of ``.ci/run`` at commit
   f22c0b5).

8 Lesser points of the signed-off design's review
-------------------------------------------------

The review of the drawn and signed-off design (ECHTR design review of the
architecture, section 5) also listed the lesser points below, each given a
row here.

+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| ID  | Failing case                  | Severity | Fix                            | Covered by                     |
+=====+===============================+==========+================================+================================+
| L1  | The datasheet's stability     | minor    | make datasheet reads the Q     | tests/datasheet_ratings.test   |
|     | limit gave the least mu at Q  |          | sweep's table from ECHTR       | (the project's own record      |
|     | of 10.8 as 1.068, which is    |          | crossings and states both      | gives 1.042 at Q of 10.8, a    |
|     | the minimum below the band,   |          | minima, and the highest Q for  | sweep under 1 at every Q, a    |
|     | while the full sweep of ECHTR |          | which mu stays above 1.        | record without the section or  |
|     | crossings, section 3, gives   |          |                                | a commit).                     |
|     | 1.042.                        |          |                                |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| L2  | XFEED keeps only 0.14 to 0.21 | minor    | None yet.                      | Open. Not examined in this     |
|     | V of headroom against a Vdsat |          |                                | change.                        |
|     | near 0.08 V at ss_1v62_m40.   |          |                                |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| L3  | Ten mismatch samples cannot   | minor    | ECHTR datasheet, section 5.1,  | The datasheet's text.          |
|     | show a 3-sigma figure, and    |          | says that the ten fixed-seed   |                                |
|     | the datasheet did not say     |          | samples can catch a gross      |                                |
|     | what they show.               |          | sensitivity to mismatch and    |                                |
|     |                               |          | cannot show a 3-sigma figure   |                                |
|     |                               |          | or a yield, and section 13     |                                |
|     |                               |          | lists that as a check not      |                                |
|     |                               |          | made.                          |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| L4  | The results section of ECHTR  | minor    | That section keeps the         | ECHTR, section 3, and the      |
|     | (section 3) read like a run   |          | sign-off table and the run     | datasheet's text.              |
|     | log.                          |          | that made it. The run history, |                                |
|     |                               |          | the faults caught, the CI time |                                |
|     |                               |          | and the older figures moved to |                                |
|     |                               |          | ECHTR datasheet, section 12.   |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
