ECHTR design review
===================

1 Scope
-------

The plan of ECHTR (ECHTR architecture, sections 1 to 7) was reviewed before
any circuit was designed, and the findings R1 to R9 of ECHTR design review of
the architecture, section 1, were fixed in the plan. A second reading of the
plan and the specification added the cases S1 to S3. Each row below gives the
failing case, its severity, the fix and the run or test that covers it. The
figures were made by ``signoff run signoff/echtr.toml`` at commit de16dae on the
schematic with lumped passives, unless a row names another run.

2 Findings
----------

The table below holds one row for each finding.

+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| ID  | Failing case                  | Severity | Fix                            | Covered by                     |
+=====+===============================+==========+================================+================================+
| R1  | With a 100 ohm load resistor  | serious  | No load resistor. The gain is  | Rows gain and function at      |
|     | the loop gain T is near 1 and |          | budgeted in closed loop, and   | every corner (15.4 to 16.7 dB  |
|     | the mixer gates reach about   |          | the balun's 3 nH halves step   | on ac). The hand estimate of T |
|     | 7 dB, under the 8 dB row.     |          | the 6.2 nH tank up.            | stands beside the sizes in     |
|     |                               |          |                                | lna_core.spice.                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R2  | A diode replica near 0.55 V   | serious  | The replica's drain is held at | Row replica_drain (bias bench, |
|     | against M1 near 1.6 V gives   |          | a fixed drop below the bias    | 18.3 mV worst), row power      |
|     | M1 1.4 to 1.7 times its share |          | rail, which tracks RF's drop   | (9.21 mW), rows gain_supply,   |
|     | and over 12 mW.               |          | (see S1). The 1:50 ratio is    | gain_low and gain_high. The    |
|     |                               |          | held by the DC sweep of        | sweep is recorded in section   |
|     |                               |          | section 3.                     | 3.                             |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R3  | Ripple reaches the gate       | serious  | RF of 40 ohm with CF of 29 pF  | Row psr (44.3 dB worst), with  |
|     | through Cgd, where the        |          | for VDDF, and the bias on its  | vddf_ripple_db printed beside  |
|     | neutralisation does not act,  |          | own 49 ohm, 7.3 pF filter      | it (-26.5 dB at tt_1v8_27).    |
|     | and one filter gave about     |          | VDDB.                          |                                |
|     | 26 dB after extraction.       |          |                                |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R4  | A part with 8.0 dB at 1.98 V  | serious  | The supply bench prints the    | Rows gain_low and gain_high    |
|     | and 7.0 dB at 1.62 V passes,  |          | gain at each end, and prints   | with 10 mismatch samples at    |
|     | and a dead bias reads a       |          | nothing when the supply        | every corner. The planted      |
|     | difference of 0.              |          | current is under 2.6 mA.       | start-up fault belongs to the  |
|     |                               |          |                                | part that adds the faults.     |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R5  | A stuck header, a half-driven | serious  | The ENB inverter sits on VDDB  | Rows off_current (0.51 uA      |
|     | clamp or a half-discharged    |          | ahead of the header. The       | worst) and pulse_gain (15.4 dB |
|     | multiplier after a short EN   |          | function bench runs EN low,    | worst) at every corner.        |
|     | low pulse is never simulated. |          | rising, falling and a 50 ns    |                                |
|     |                               |          | low pulse.                     |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R6  | An EMF taken as EMF/2 reads   | serious  | The model bench will compare   | The tcltest case of the gain   |
|     | IIP3 6 dB high and leaves the |          | the model with its own .ac     | convention (20 dB for 0.1 V    |
|     | model's gain error at 0.      |          | run. The gain convention has a | over 20 mV of EMF). The        |
|     |                               |          | test of known answer.          | model_gain row belongs to the  |
|     |                               |          |                                | model, which is not built yet. |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R7  | The drawn core would have no  | partly   | A locked analog limits file    | signoff run on the core's      |
|     | DRC or LVS, since kind models | shown    | comes with the drawn core.     | configuration, which belongs   |
|     | has neither.                  |          |                                | to the layout, not built yet.  |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R8  | The drain swings about 1.0 V  | minor    | The drain clips near -6 dBm    | The tran bench's levels. The   |
|     | at ss_1v62_m40, not 1.5 V,    |          | available at ss_1v62_m40, so   | model's fit belongs to the     |
|     | so a fit level could sit in   |          | the tran bench stops at        | model, not built yet.          |
|     | clipping.                     |          | -20 dBm.                       |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| R9  | Aluminium's coefficient made  | minor    | Every winding's series         | The crossings record, which is |
|     | Q 10.8 at -40 C and 6.5 at    |          | resistor has no temperature    | run with the corners' closing, |
|     | 85 C.                         |          | coefficient, so Q is 8 at      | not yet.                       |
|     |                               |          | every corner.                  |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| S1  | A replica drain held near     | serious  | The target hangs 19.4 kohm     | Row startup_mismatch (10       |
|     | VDDF can't be reached by a    |          | below the switched bias rail,  | samples at ss_1v62_m40, 0 us   |
|     | mirror under VDDB while M1 is |          | not below VDDF.                | in every sample) and the       |
|     | off, so the loop holds the    |          |                                | function row. With the target  |
|     | bias off at ss_1v62_m40.      |          |                                | below VDDF the bias stayed off |
|     |                               |          |                                | after EN rose (note 7 of ECHTR |
|     |                               |          |                                | design failures).              |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| S2  | sp and power pass with the    | serious  | Every bench that runs enabled  | Rows sp_enabled and            |
|     | amplifier off, since a        |          | prints no figure when the      | power_enabled (3.71 mA worst), |
|     | passive two-port has mu above |          | supply current is under        | and the guard in every deck.   |
|     | 1 and draws no power.         |          | 2.6 mA.                        |                                |
+-----+-------------------------------+----------+--------------------------------+--------------------------------+
| S3  | The model's ports, scaling    | serious  | The model's port table sets    | The model bench, not built     |
|     | and disabled state are not    |          | the input as half the EMF, the | yet. The table stands in ECHTR |
|     | defined, so the MCU's own     |          | output as the differential     | real-number model interface.   |
|     | top level could read it 6 dB  |          | voltage and zero output with   |                                |
|     | low.                          |          | EN low.                        |                                |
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
