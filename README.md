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
`signoff run signoff/echtr.toml` in the run of `.ci/run` at commit 6dd609d on
a clean clone with an empty HOME, which ended SIGNOFF PASS. Every row
simulates the drawn core from its Magic extraction, although the tool labels
each one "on the schematic" (section 5).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz, mixer gates over half the source EMF (transistors) | at least 8 | 14.291 | dB | ss_1v62_m40 | 14.291 | 15.518 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source (transistors) | at most 4.5 | 1.9672 | dB | ff_1v98_85 | 1.614 | 1.9672 | met on the schematic |
| S11, worst from 2.40 to 2.48 GHz (transistors) | at most -8 | -14.096 | dB | ff_1v98_85 | -26.599 | -14.096 | met on the schematic |
| Supply rejection at 2.44 GHz referred to the input (transistors) | at least 25 | 42.381 | dB | ff_1v98_85 | 42.381 | 45.372 | met on the schematic |
| Gain change from 1.62 to 1.98 V, with bias mismatch (transistors) | at most 1 | 0.38231 | dB | ss_1v62_m40 sample 4 | 0.23389 | 0.38231 | met on the schematic |
| IIP3, tones at 2.440 and 2.445 GHz (model) | at least -10 | 2.7932 | dBm | ss_1v62_m40 | 2.7932 | 6.8276 | met on the schematic |
| Stability factor mu, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0695 |  | ss_1v62_m40 | 1.0695 | 1.072 | met on the schematic |
| Bias settling after a 10 us supply ramp ends (transistors) | at most 2 | 0 | us | tt_1v8_27 | 0 | 0 | met on the schematic |
| Model gain against transistor gain at 2.44 GHz | at most 1 | 0.054558 | dB | ss_1v62_m40 | 0.022151 | 0.054558 | met on the schematic |
| Whole circuit in transient, enabled from off, tone at 2.44 GHz (transistors) | at least 8 | 14.252 | dB | ss_1v62_m40 | 14.252 | 15.487 | met on the schematic |
| Supply power, enabled (transistors) | at most 12 | 9.2072 | mW | tt_1v8_27 | 9.2072 | 9.2072 | met on the schematic |
| Whole circuit in transient at the typical corner (transistors) | at least 8 | 14.989 | dB | tt_1v8_27 | 14.989 | 14.989 | met on the schematic |
| Noise figure at 2.44 GHz, stretch | at most 3.5 | 1.8283 | dB | tt_1v8_27 | 1.8283 | 1.8283 | met on the schematic (stretch) |
| IIP3 at 2.44 GHz, stretch (model) | at least -5 | 5.4528 | dBm | tt_1v8_27 | 5.4528 | 5.4528 | met on the schematic (stretch) |
| Gain at 1.62 V, with bias mismatch (transistors) | at least 8 | 13.837 | dB | ss_1v62_m40 sample 4 | 13.837 | 15.349 | met on the schematic |
| Gain at 1.98 V, with bias mismatch (transistors) | at least 8 | 14.219 | dB | ss_1v62_m40 sample 4 | 14.219 | 15.669 | met on the schematic |
| Supply current with EN low (transistors) | at most 5 | 0.66127 | uA | ff_1v98_85 | 0.56285 | 0.66127 | met on the schematic |
| Gain after a 50 ns EN low pulse (transistors) | at least 8 | 14.255 | dB | ss_1v62_m40 | 14.255 | 15.486 | met on the schematic |
| Bias settling after EN rises 2 us after the supply ramp ends (transistors) | at most 2 | 0.34296 | us | ss_1v62_m40 | 0.19013 | 0.34296 | met on the schematic |
| Bias settling after a late EN, with mismatch (transistors) | at most 2 | 0.35324 | us | ss_1v62_m40 sample 1 | 0.33512 | 0.35324 | met on the schematic |
| IIP3 from the single-tone third-order fit (transistors) | at least -10 | 2.7636 | dBm | ss_1v62_m40 | 2.7636 | 6.8254 | met on the schematic |
| Supply current while the S-parameters run, half the typical or more (transistors) | at least 2.6 | 3.5713 | mA | ss_1v62_m40 | 3.5713 | 6.9788 | met on the schematic |
| Supply current while the power runs, half the typical or more (transistors) | at least 2.6 | 3.5713 | mA | ss_1v62_m40 | 3.5713 | 6.9788 | met on the schematic |
| M1's drain less the replica's drain, worst of 1.62 V and 1.98 V, with mismatch (transistors) | at most 50 | 39.706 | mV | ff_1v98_85 sample 6 | 11.407 | 39.706 | met on the schematic |
| Supply power, enabled, with mismatch (transistors) | at most 12 | 10.909 | mW | tt_1v8_27 sample 6 | 8.1065 | 10.909 | met on the schematic |
| Bias holding loop, VBIAS overshoot after a 1 uA step into the replica's drain (transistors) | at most 16 | 0.011905 | % | ss_1v62_m40 | 0.00094951 | 0.011905 | met on the schematic |
| Gain in the low-gain mode at 2.44 GHz (transistors) | at least -18 | -13.517 | dB | ss_1v62_m40 | -13.517 | -10.974 | met on the schematic |
| Gain step at 2.44 GHz, high-gain less low-gain mode (transistors) | at least 15 | 26.492 | dB | ff_1v98_85 | 26.492 | 27.808 | met on the schematic |
| S11 in the low-gain mode, worst from 2.40 to 2.48 GHz (transistors) | at most -8 | -17.327 | dB | ss_1v62_m40 | -22.969 | -17.327 | met on the schematic |
| Stability factor mu in the low-gain mode, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0946 |  | ff_1v98_85 | 1.0946 | 1.1005 | met on the schematic |
| Noise figure in the low-gain mode at 2.44 GHz, 50 ohm source (transistors) | at most 20 | 16.993 | dB | tt_1v8_27 | 16.895 | 16.993 | met on the schematic |
| Gain change at -10 dBm from the small-signal gain, either sign, low-gain mode (transistors) | at most 1 | 0.020859 | dB | ss_1v62_m40 | 0.0053501 | 0.020859 | met on the schematic |
| M1's largest peak Vds, Vgd or Vgs at -10 dBm, low-gain mode (transistors) | at most 2.2 | 2.0977 | V | ff_1v98_85 | 1.7471 | 2.0977 | met on the schematic |
| Settling into 2 % of the step after LOWGAIN rises or falls, the later edge (transistors) | at most 1 | 0.36884 | us | ss_1v62_m40 | 0.20144 | 0.36884 | met on the schematic |
| Supply current in the low-gain mode with EN high (transistors) | at most 5 | 0.0079934 | uA | tt_1v8_27 | 0.0079934 | 0.0079934 | met on the schematic |
| Supply current with EN low and LOWGAIN high (transistors) | at most 5 | 0.14402 | uA | ff_1v98_85 | 0.0027124 | 0.14402 | met on the schematic |
| Windows of the EN and LOWGAIN sequence, from a power-up with LOWGAIN high, that end in the wrong state (transistors) | at most 0 | 0 |  | tt_1v8_27 | 0 | 0 | met on the schematic |
| Low-gain IIP3 from the single-tone phasor fit (transistors) | at least 10 | 17.125 | dBm | ff_1v98_85 | 17.125 | 19.635 | met on the schematic |
| Low-gain IIP3, tones at 2.440 and 2.445 GHz (model) | at least 10 | 17.305 | dBm | ff_1v98_85 | 17.305 | 19.666 | met on the schematic |
| Low-gain model gain against transistor gain at 2.44 GHz | at most 1 | 0.08273 | dB | tt_1v8_27 | 0.059355 | 0.08273 | met on the schematic |
| Low-gain model gain at 1.2 and 6.3 GHz, worse error against the transistors' .ac (model against transistors) | at most 3 | 1.0479 | dB | ss_1v62_m40 | 0.48675 | 1.0479 | met on the schematic |
| Model gain with EN low against transistor gain at 2.44 GHz (model against transistors) | at most 1 | 0.07785 | dB | ff_1v98_85 | 0.051696 | 0.07785 | met on the schematic |
| High-gain gain at 1.2 and 6.3 GHz, the worse of the two (model against transistors) | at most 3 | 0.70304 | dB | ss_1v62_m40 | 0.67373 | 0.70304 | met on the schematic |
| Settling after EN rises and LOWGAIN rises or falls, the worst edge (model against transistors) | at most 30 | 8.7221 | % | ss_1v62_m40 | 5.3376 | 8.7221 | met on the schematic |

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
| `make check` | runs the Tcl tests, builds the layout, fits the model at the three corners (`make model-fit`), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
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
recorded attempts, and `make check` prints it. It lists one item.

| key | reason |
|---|---|
| `netlist_label` | tool: signoff calls every row of `signoff/echtr.toml` "on the schematic", although lna_core is simulated from its extraction |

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
