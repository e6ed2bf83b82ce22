# ECHTR

ECHTR is a 2.44 GHz low-noise amplifier for the receive path of a wireless
microcontroller on SKY130 (sky130A, 1.8 V MOS). One common-source
nfet_01v8 device is matched at its gate by a series inductor. A feedback
transformer from drain to source neutralises part of its gate-drain
capacitance, sets the gain in closed loop and linearises the stage. The tank
is the primary of a balun in series with the transformer's drain winding, and
the balun's centre-tapped secondary drives the gates of the mixer's
transconductor pair. A constant-gm beta multiplier with start-up biases the
stage through a replica, two RC filters make the stage and bias rails from the
digital rail, and EN turns the amplifier off. LOWGAIN selects a low-gain
mode for strong signals, in which M1 is off and a switched resistor carries
the input around it into the transformer's source winding. A diode to VSS
and a string of two diodes to VSS protect the pin, and a resistor from the
gate inductor's end to VSS damps the input network below the band.

## 1 Block diagram

```
 VDD ──[RF 40 ohm]──┬── VDDF ───────────────────────────┬─────────┐
   │              [CF 29 pF]                        T2 primary    CT
   │                VSS                                 TAP        │
   └──[RFB 49 ohm]──┬── VDDB ──[header]── beta     T1 drain winding│
                  [CFB 7 pF]   multiplier, start-up,    │          │
                   VSS         replica, clamp          DRN ────────┘
 EN, LOWGAIN ──[mode logic]── ENB  │ VBIAS              │
                               [RB 5.2 kohm]            │
 RFIN ──[LG 4.6 nH]─ RFG ──[CB 5 pF]── G ───┴──── M1 gate    M1 drain
   │                  │ │ │                  M1 source ── SRC ── T1 source winding ── VSS
 esd_rfin             │ │ └──[RBYP 148 ohm]──[bypass switch, ENB]──┘
 (diode to VSS,       │ └──[CTERM 0.3 pF]──[termination switch, ENB]── VSS
  string of two)      └──[RDAMP 3.4 kohm]── VSS
 T2 secondary: MIXP, MIXN, centre tap MIXCT ──> mixer_gm (next stage)
```

The blocks are hand-written SPICE subcircuits under `circuits/`, one a file.
The inductors and transformers are lumped models with Q of 8 at 2.44 GHz and
a coupling of 0.7, whose loss is a fixed series resistor unless
`winding_loss = 1` selects a loss that follows the square root of frequency
and aluminium's temperature coefficient. Every bench under `benches/` shares the environment of
`benches/environment.spice`: a 50 ohm source with 40 fF of pad, the supply
through 0.5 ohm and 1 nH, the mixer on its own supply, and EN from a
sky130_fd_sc_hd buffer.

## 2 Drawn core

The core lna_core (M1, its replica, CB, RB, CT, RDAMP, the low-gain bypass
and termination, the bias with its mode logic and the supply filter) is
drawn by Magic Tcl scripts under `layout/`, which place the kit's device
generators and draw every wire. `layout/lna_core.tcl` places `bias_cgm.tcl`
and `supply_filter.tcl` as subcells and draws M1 (`lna_core_m1.tcl`), the
bypass and termination (`lna_core_bypass.tcl`) and RDAMP
(`lna_core_damp.tcl`) into the top cell. M1's fingers are contacted at both
ends by hand-drawn poly bars. The protection esd_rfin is a second drawn
block with its own script, `layout/esd_rfin.tcl`, and its own sign-off
configuration, `signoff/esd_rfin.toml`. The windings stay lumped outside the
core and meet it at labelled ports on its edge. The picture below shows the drawn
core, 199 by 280 um (55,657 um2 in `signoff run signoff/lna_core.toml --only
drc,lvs` at commit 2b321e0, against 52,531 um2 before the low-gain mode), with
the supply filter's MIM array at the north, CB at the west, M1 in two rows of
50 fingers in the centre with its replica below, CT at the north-east, the
bypass and termination east of M1 and the bias at the south. The mode logic
stands in one column under the bias's header, which costs 15.7 um of height.
The picture was made by `make picture`, which runs `klayout -zz -r
layout/lna_core_picture.py` on the built layout.

![lna_core as drawn](doc/lna_core_layout.png)

The following table gives the ports of the core.

| port | function |
|---|---|
| VDD, VSS | digital rail and ground, at the south edge |
| EN | enable, at the south edge |
| LOWGAIN | gain mode, 1.8 V CMOS, high selects the low-gain mode, ignored while EN is low, at the south edge |
| RFG | gate inductor's end, CB's bottom plate, at the west edge |
| SRC, DRN | M1's source and drain, to the feedback transformer, at the east edge |
| VDDF | filtered stage rail, to the balun's primary, at the east edge |

VBIAS, REPLICA, M1's gate G, the switches' gate ENB and the bias rail VDDB
are labelled in the top cell too, so that benches can probe them on the
extracted netlist.

The mode logic sits on VDDB ahead of the header and makes ENB as the NAND of
EN and the inverse of LOWGAIN. The table below gives the state of the circuit
for each input. The low-gain state and EN low are the same state of the
circuit, so M1's gate is protected whenever the bias is off.

| EN | LOWGAIN | header and bias | M1 gate clamp | bypass and termination | state |
|---|---|---|---|---|---|
| high | low | on | off | off | high-gain mode |
| high | high | off | on | on | low-gain mode |
| low | either | off | on | on | off, signal passed at the low-gain mode's gain |

## 3 Results

The table below is `build/signoff/echtr/spec/table.md` as written by
`signoff run signoff/echtr.toml` in the run of `.ci/run` at commit 191ffd9 on
a clean clone with an empty HOME, which ended SIGNOFF PASS. Every row
simulates the drawn core and the protection from their extraction,
although the tool labels each one "on the schematic" (section 5). In the
same run `signoff/lna_core.toml` ended SIGNOFF PASS and
`signoff/esd_rfin.toml` SIGNOFF OPEN, only on its row clamp_string, which
stands in the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz, mixer gates over half the source EMF (transistors) | at least 8 | 14.056 | dB | ss_1v62_m40 | 14.056 | 15.299 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source (transistors) | at most 4.5 | 2.23 | dB | ff_1v98_85 | 1.798 | 2.23 | met on the schematic |
| S11, worst from 2.40 to 2.48 GHz (transistors) | at most -8 | -15.17 | dB | ff_1v98_85 | -26.41 | -15.17 | met on the schematic |
| Supply rejection at 2.44 GHz referred to the input (transistors) | at least 25 | 42.4 | dB | ff_1v98_85 | 42.4 | 45.368 | met on the schematic |
| Gain change from 1.62 to 1.98 V, with bias mismatch (transistors) | at most 1 | 0.47254 | dB | ss_1v62_m40 sample 4 | 0.24975 | 0.47254 | met on the schematic |
| IIP3, tones at 2.440 and 2.445 GHz (model) | at least -10 | 2.7165 | dBm | ss_1v62_m40 | 2.7165 | 6.8136 | met on the schematic |
| Stability factor mu, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0704 |  | ss_1v62_m40 | 1.0704 | 1.0728 | met on the schematic |
| Bias settling after a 10 us supply ramp ends (transistors) | at most 2 | 0 | us | tt_1v8_27 | 0 | 0 | met on the schematic |
| Model gain against transistor gain at 2.44 GHz | at most 1 | 0.051366 | dB | ss_1v62_m40 | 0.018209 | 0.051366 | met on the schematic |
| Whole circuit in transient, enabled from off, tone at 2.44 GHz (transistors) | at least 8 | 14.018 | dB | ss_1v62_m40 | 14.018 | 15.268 | met on the schematic |
| Supply power, enabled (transistors) | at most 12 | 9.2072 | mW | tt_1v8_27 | 9.2072 | 9.2072 | met on the schematic |
| Whole circuit in transient at the typical corner (transistors) | at least 8 | 14.77 | dB | tt_1v8_27 | 14.77 | 14.77 | met on the schematic |
| Noise figure at 2.44 GHz, stretch | at most 3.5 | 2.0512 | dB | tt_1v8_27 | 2.0512 | 2.0512 | met on the schematic (stretch) |
| IIP3 at 2.44 GHz, stretch (model) | at least -5 | 5.3616 | dBm | tt_1v8_27 | 5.3616 | 5.3616 | met on the schematic (stretch) |
| Gain at 1.62 V, with bias mismatch (transistors) | at least 8 | 13.527 | dB | ss_1v62_m40 sample 5 | 13.527 | 15.049 | met on the schematic |
| Gain at 1.98 V, with bias mismatch (transistors) | at least 8 | 13.84 | dB | ss_1v62_m40 sample 5 | 13.84 | 15.36 | met on the schematic |
| Supply current with EN low (transistors) | at most 5 | 0.66826 | uA | ff_1v98_85 | 0.57047 | 0.66826 | met on the schematic |
| Gain after a 50 ns EN low pulse (transistors) | at least 8 | 14.02 | dB | ss_1v62_m40 | 14.02 | 15.268 | met on the schematic |
| Bias settling after EN rises 2 us after the supply ramp ends (transistors) | at most 2 | 0.34254 | us | ss_1v62_m40 | 0.19232 | 0.34254 | met on the schematic |
| Bias settling after a late EN, with mismatch (transistors) | at most 2 | 0.35828 | us | ss_1v62_m40 sample 4 | 0.33933 | 0.35828 | met on the schematic |
| IIP3 from the single-tone third-order fit (transistors) | at least -10 | 2.689 | dBm | ss_1v62_m40 | 2.689 | 6.8132 | met on the schematic |
| Supply current while the S-parameters run, half the typical or more (transistors) | at least 2.6 | 3.5713 | mA | ss_1v62_m40 | 3.5713 | 6.9787 | met on the schematic |
| Supply current while the power runs, half the typical or more (transistors) | at least 2.6 | 3.5713 | mA | ss_1v62_m40 | 3.5713 | 6.9788 | met on the schematic |
| M1's drain less the replica's drain, worst of 1.62 V and 1.98 V, with mismatch (transistors) | at most 50 | 38.125 | mV | ff_1v98_85 sample 3 | 10.13 | 38.125 | met on the schematic |
| Supply power, enabled, with mismatch (transistors) | at most 12 | 9.7823 | mW | tt_1v8_27 sample 2 | 7.9551 | 9.7823 | met on the schematic |
| Bias holding loop, VBIAS overshoot after a 1 uA step into the replica's drain (transistors) | at most 16 | 0.012025 | % | ss_1v62_m40 | 0.00096771 | 0.012025 | met on the schematic |
| Gain in the low-gain mode at 2.44 GHz (transistors) | at least -18 | -13.652 | dB | ss_1v62_m40 | -13.652 | -11.147 | met on the schematic |
| Gain step at 2.44 GHz, high-gain less low-gain mode (transistors) | at least 15 | 26.447 | dB | ff_1v98_85 | 26.447 | 27.707 | met on the schematic |
| S11 in the low-gain mode, worst from 2.40 to 2.48 GHz (transistors) | at most -8 | -19.089 | dB | ss_1v62_m40 | -25.887 | -19.089 | met on the schematic |
| Stability factor mu in the low-gain mode, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0957 |  | ff_1v98_85 | 1.0957 | 1.1013 | met on the schematic |
| Noise figure in the low-gain mode at 2.44 GHz, 50 ohm source (transistors) | at most 20 | 17.163 | dB | ff_1v98_85 | 17.029 | 17.163 | met on the schematic |
| Gain change at -10 dBm from the small-signal gain, either sign, low-gain mode (transistors) | at most 1 | 0.01892 | dB | ss_1v62_m40 | 0.0063195 | 0.01892 | met on the schematic |
| M1's largest peak Vds, Vgd or Vgs at -10 dBm, low-gain mode (transistors) | at most 2.2 | 2.0947 | V | ff_1v98_85 | 1.7445 | 2.0947 | met on the schematic |
| Settling into 2 % of the step after LOWGAIN rises or falls, the later edge (transistors) | at most 1 | 0.36936 | us | ss_1v62_m40 | 0.20181 | 0.36936 | met on the schematic |
| Supply current in the low-gain mode with EN high (transistors) | at most 5 | 0.0079907 | uA | tt_1v8_27 | 0.0079907 | 0.0079907 | met on the schematic |
| Supply current with EN low and LOWGAIN high (transistors) | at most 5 | 0.14403 | uA | ff_1v98_85 | 0.0027122 | 0.14403 | met on the schematic |
| Windows of the EN and LOWGAIN sequence, from a power-up with LOWGAIN high, that end in the wrong state (transistors) | at most 0 | 0 |  | tt_1v8_27 | 0 | 0 | met on the schematic |
| Low-gain IIP3 from the single-tone phasor fit (transistors) | at least 10 | 17.431 | dBm | ff_1v98_85 | 17.431 | 19.804 | met on the schematic |
| Low-gain IIP3, tones at 2.440 and 2.445 GHz (model) | at least 10 | 17.595 | dBm | ff_1v98_85 | 17.595 | 19.834 | met on the schematic |
| Low-gain model gain against transistor gain at 2.44 GHz | at most 1 | 0.08168 | dB | tt_1v8_27 | 0.061257 | 0.08168 | met on the schematic |
| Low-gain model gain at 1.2 and 6.3 GHz, worse error against the transistors' .ac (model against transistors) | at most 3 | 0.96736 | dB | ss_1v62_m40 | 0.42764 | 0.96736 | met on the schematic |
| Model gain with EN low against transistor gain at 2.44 GHz (model against transistors) | at most 1 | 0.076252 | dB | ff_1v98_85 | 0.051772 | 0.076252 | met on the schematic |
| High-gain gain at 1.2 and 6.3 GHz, the worse of the two (model against transistors) | at most 3 | 0.88948 | dB | ff_1v98_85 | 0.86095 | 0.88948 | met on the schematic |
| Settling after EN rises and LOWGAIN rises or falls, the worst edge (model against transistors) | at most 30 | 8.5932 | % | ss_1v62_m40 | 5.2209 | 8.5932 | met on the schematic |
| Stability factor mu with skin-effect windings, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0349 |  | ss_1v62_m40 winding_loss=1 | 1.0349 | 1.0591 | met on the schematic |
| Stability factor mu with skin-effect windings in the low-gain mode, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0352 |  | ss_1v62_m40 winding_loss=1 | 1.0352 | 1.059 | met on the schematic |

## 4 Use

The commands below cover normal use. Each bench target takes CORNER
(tt_1v8_27 by default), and an unknown CORNER stops with the list of corners.

| command | what it does |
|---|---|
| `make sp` | runs the ac and sp benches (gain, S11 and mu from 0.1 to 10 GHz) |
| `make noise`, `make tran`, `make psr` | run the noise, single-tone and supply rejection benches |
| `make layout` | builds the drawn core and the protection from `layout/lna_core.tcl` and `layout/esd_rfin.tcl` into `build/layout/lna_core.gds` and `build/layout/esd_rfin.gds` |
| `make drc`, `make lvs` | build the layout, then run that check of `signoff/lna_core.toml` |
| `make pex` | builds and extracts the core, then runs ac, sp and noise on the extraction |
| `make check` | builds the layout, runs the Tcl tests beside the model's fit at the three corners (`make model-fit`), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make model` | fits the model at the three corners, renews `model/corners/`, then lints and compiles the model |
| `make crossings`, `make loopgain` | the records outside CI (ECHTR crossings, and the holding loop's gain) |
| `make mu-record` | mu of both modes to 40 GHz with skin-effect windings at the three corners, written to `records/mu_record.csv` |
| `make esd-sweep` | the DC sweep of RFIN on the extracted protection at the three corners, written to `records/esd_sweep.csv` with both clamps at 1 and 10 mA and the leakage |
| `make im3` | the two-tone records of both modes on the transistors at the three corners, written to `records/im3.csv` and `records/im3_lowgain.csv` beside each mode's own fit, and to `records/im3_model.csv` beside the model's intercepts of the last `signoff run` (`RECORD_JOBS`, default 2) |
| `make strong` | the strong-signal record from -20 to +10 dBm in the high-gain, low-gain and EN-low states at the three corners, written to `records/strong.csv` with the crossings in `records/strong_summary.csv` |
| `make datasheet` | writes `doc/datasheet.md` and its plots under `doc/` from the last `signoff run` of both configurations, the model's committed band parameters and the records |

`make datasheet` stops with a message, and writes nothing, when a run, a data
file or a plot it needs is missing or garbled, or when a tracked input of the
run differs from the files of HEAD. `.ci/run` installs what is missing
and runs `make check`.

The project needs these tools on the machine: ngspice, Magic, Netgen,
KLayout, Icarus Verilog, Verilator, tclsh with tcltest and tcllib, gnuplot,
GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed is listed in `signoff/pending`.

## 5 Open items

`signoff/pending` holds every row that is not met yet and every part that is
not built yet, including those recorded as out of reach after analysis and
recorded attempts, and `make check` prints it. It lists three items.

| key | reason |
|---|---|
| `netlist_label` | tool: signoff calls every row of `signoff/echtr.toml` "on the schematic", although lna_core is simulated from its extraction |
| `esd_well_junction` | tool: the first string diode's n-well junction to the substrate cannot stand in the schematic, since signoff's LVS refuses an element without a drawn counterpart, so the protection's own extraction carries it |
| `esd_rfin:spec:clamp_string` | out of reach: the diode string reads 1.620, 1.958 and 1.303 V at +1 mA against 1.0 to 1.6 V, because the kit's pd2nw card is in high injection at 1 mA (ECHTR design failures, section 8) |

M1's gate resistance is in neither the kit's model nor the capacitance-only
extraction, so no row sees it. `tclsh records/gate_resistance.tcl`, run on
the circuit of commit d12cb90 (record committed at 6f73786), estimates
2.92 ohm with both ends of the fingers contacted (8.04 ohm with one), which
raised the noise figure at tt_1v8_27 on the extracted core from 2.05 dB to
2.21 dB (2.48 dB with one end).

## 6 Documents

ECHTR design review holds the review table, with the test or run that covers
each finding, and the DC sweep of M1 against its replica. ECHTR design
failures holds each failure met, with its cause and fix, and the searches for
the model's planted slip in each mode. ECHTR crossings records the runs outside CI at the
crossings of the ranges, mu against the windings' Q, the holding loop's gain
and the two-tone intermodulation. ECHTR real-number model describes the
model, its use at each corner and its model bench. All four are under
`doc/`, beside the datasheet (`doc/datasheet.md`), which `make datasheet`
writes from the last sign-off run.
