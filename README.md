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
digital rail, and EN turns the amplifier off.

## 1 Block diagram

```
 VDD ──[RF 40 ohm]──┬── VDDF ───────────────────────────┬─────────┐
   │              [CF 29 pF]                        T2 primary    CT
   │                VSS                                 TAP        │
   └──[RFB 49 ohm]──┬── VDDB ──[header]── beta     T1 drain winding│
                  [CFB 7 pF]   multiplier, start-up,    │          │
                   VSS         replica, clamp          DRN ────────┘
                                   │ VBIAS              │
                               [RB 5.2 kohm]            │
 RFIN ──[LG 4.6 nH]─ RFG ──[CB 5 pF]── G ───┴──── M1 gate    M1 drain
                                             M1 source ── SRC ── T1 source winding ── VSS
 T2 secondary: MIXP, MIXN, centre tap MIXCT ──> mixer_gm (next stage)
```

The blocks are hand-written SPICE subcircuits under `circuits/`, one a file.
The inductors and transformers are lumped models with Q of 8 at 2.44 GHz and
a coupling of 0.7. Every bench under `benches/` shares the environment of
`benches/environment.spice`: a 50 ohm source with 100 fF of pad, the supply
through 0.5 ohm and 1 nH, the mixer on its own supply, and EN from a
sky130_fd_sc_hd buffer.

## 2 Drawn core

The core lna_core (M1, its replica, CB, RB, CT, the bias and the supply
filter) is drawn by three Magic Tcl scripts under `layout/`, which place the
kit's device generators and draw every wire. `layout/lna_core.tcl` places
`bias_cgm.tcl` and `supply_filter.tcl` as subcells. The windings stay lumped
outside the core and meet it at labelled ports on its edge. The picture below
shows the drawn core, 199 by 264 um, with the supply filter's MIM array at
the north, CB at the west, M1 in two rows of 50 fingers in the centre with
its replica below, CT at the east and the bias at the south. It was made by
`make picture`, which runs `klayout -zz -r layout/lna_core_picture.py` on
the built layout.

![lna_core as drawn](doc/lna_core_layout.png)

The following table gives the ports of the core.

| port | function |
|---|---|
| VDD, VSS | digital rail and ground, at the south edge |
| EN | enable, at the south edge |
| RFG | gate inductor's end, CB's bottom plate, at the west edge |
| SRC, DRN | M1's source and drain, to the feedback transformer, at the east edge |
| VDDF | filtered stage rail, to the balun's primary, at the east edge |

VBIAS and REPLICA are labelled in the top cell too, so that benches can probe
them on the extracted netlist.

## 3 Results

The table below is `build/signoff/echtr/spec/table.md` as written by
`signoff run signoff/echtr.toml` at commit de16dae. Every figure comes from
the schematic with lumped passives and estimated wire loads, at the three
corners tt_1v8_27, ss_1v62_m40 and ff_1v98_85.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz, mixer gates over half the source EMF (transistors) | at least 8 | 15.424 | dB | ss_1v62_m40 | 15.424 | 16.658 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source (transistors) | at most 4.5 | 2.0109 | dB | ff_1v98_85 | 1.5862 | 2.0109 | met on the schematic |
| S11, worst from 2.40 to 2.48 GHz (transistors) | at most -8 | -16.704 | dB | ff_1v98_85 | -22.912 | -16.704 | met on the schematic |
| Supply rejection at 2.44 GHz referred to the input (transistors) | at least 25 | 44.277 | dB | ff_1v98_85 | 44.277 | 47.273 | met on the schematic |
| Gain change from 1.62 to 1.98 V, with bias mismatch (transistors) | at most 1 | 0.496 | dB | ss_1v62_m40 sample 7 | 0.23611 | 0.496 | met on the schematic |
| IIP3, tones at 2.440 and 2.445 GHz (model) | at least -10 |  | dBm |  |  |  | not measured |
| Stability factor mu, least from 0.1 to 10 GHz (transistors) | at least 1 | 1.0541 |  | ss_1v62_m40 | 1.0541 | 1.0622 | met on the schematic |
| Bias settling after a 10 us supply ramp ends (transistors) | at most 2 | 0 | us | tt_1v8_27 | 0 | 0 | met on the schematic |
| Model gain against transistor gain at 2.44 GHz | at most 1 |  | dB |  |  |  | not measured |
| Whole circuit in transient, enabled from off, tone at 2.44 GHz (transistors) | at least 8 | 15.389 | dB | ss_1v62_m40 | 15.389 | 16.63 | met on the schematic |
| Supply power, enabled (transistors) | at most 12 | 9.2075 | mW | tt_1v8_27 | 9.2075 | 9.2075 | met on the schematic |
| Whole circuit in transient at the typical corner (transistors) | at least 8 | 16.106 | dB | tt_1v8_27 | 16.106 | 16.106 | met on the schematic |
| Noise figure at 2.44 GHz, stretch | at most 3.5 | 1.8344 | dB | tt_1v8_27 | 1.8344 | 1.8344 | met on the schematic (stretch) |
| IIP3 at 2.44 GHz, stretch (model) | at least -5 |  | dBm |  |  |  | not measured (stretch) |
| Gain at 1.62 V, with bias mismatch (transistors) | at least 8 | 15.197 | dB | ss_1v62_m40 sample 7 | 15.197 | 16.442 | met on the schematic |
| Gain at 1.98 V, with bias mismatch (transistors) | at least 8 | 15.502 | dB | ss_1v62_m40 sample 4 | 15.502 | 16.743 | met on the schematic |
| Supply current with EN low (transistors) | at most 5 | 0.51194 | uA | ss_1v62_m40 | 0.44321 | 0.51194 | met on the schematic |
| Gain after a 50 ns EN low pulse (transistors) | at least 8 | 15.389 | dB | ss_1v62_m40 | 15.389 | 16.63 | met on the schematic |
| Bias settling after the supply ramp, with mismatch (transistors) | at most 2 | 0 | us | ss_1v62_m40 sample 1 | 0 | 0 | met on the schematic |
| IIP3 from the single-tone third-order fit (transistors) | at least -10 | 3.4476 | dBm | ss_1v62_m40 | 3.4476 | 6.3796 | met on the schematic |
| Supply current while the S-parameters run, half the typical or more (transistors) | at least 2.6 | 3.7142 | mA | ss_1v62_m40 | 3.7142 | 6.8098 | met on the schematic |
| Supply current while the power runs, half the typical or more (transistors) | at least 2.6 | 3.7142 | mA | ss_1v62_m40 | 3.7142 | 6.8098 | met on the schematic |
| M1's drain less the replica's drain, worst of 1.62 V and 1.98 V (transistors) | at most 50 | 18.331 | mV | ff_1v98_85 | 12.377 | 18.331 | met on the schematic |

At tt_1v8_27 the function bench, a transient of the whole circuit with a
-30 dBm tone, reads 16.106 dB, and the ac bench reads 16.135 dB, so the two
gains agree within 0.03 dB. The off current is the mean supply current from
50 to 100 ns after EN falls, and its bound of 5 uA is the design's own. In the
same run the function bench took 64 to 87 s a corner, and the whole of
`.ci/run` took 1 min 32 s on 8 cores.

## 4 Use

The commands below cover normal use. Each bench target takes CORNER
(tt_1v8_27 by default), and an unknown CORNER stops with the list of corners.

| command | what it does |
|---|---|
| `make sp` | runs the ac and sp benches (gain, S11 and mu from 0.1 to 10 GHz) |
| `make noise`, `make tran`, `make psr` | run the noise, single-tone and supply rejection benches |
| `make layout` | builds the drawn core from `layout/lna_core.tcl` into `build/layout/lna_core.gds` |
| `make drc`, `make lvs` | build the layout, then run that check of `signoff/lna_core.toml` |
| `make pex` | builds and extracts the core, then runs ac, sp and noise on the extraction |
| `make check` | runs the Tcl tests, builds the layout, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make crossings`, `make loopgain` | the records outside CI (ECHTR crossings, and the holding loop's gain) |

`make model` and `make datasheet` belong to parts that are not built yet and
exit with an error. `.ci/run` installs what is missing and runs `make check`.

The project needs these tools on the machine: ngspice, Magic, Netgen,
KLayout, tclsh with tcltest, GNU make, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed is listed in `signoff/pending`.

## 5 Open items

`signoff/pending` holds every row that is not met yet and every part that is
not built yet. At commit de16dae it lists the following.

| key | reason |
|---|---|
| `echtr:spec:iip3` | no figure yet: the real-number model and its model bench are not built yet (the transistor fit gives 3.4 dBm worst, row iip3_transistors) |
| `echtr:spec:model_gain` | no figure yet: the real-number model and its model bench are not built yet |
| `model` | SystemVerilog real-number model, its model bench and make model, to the ports of ECHTR real-number model interface |
| `layout` | drawn core from layout/lna_core.tcl, make layout drc lvs pex, and the analog configuration of lna_core with its locked limits |
| `fault_model_figure` | planted circuit fault that moves a figure of the model |
| `fault_startup` | planted start-up or enable fault in the circuits |
| `fault_layout` | planted layout fault aimed at the LVS or DRC of lna_core |
| `crossings` | the crossings run outside CI (slow and cold, fast and hot at low supply, passives against transistors, aluminium's temperature coefficient) |
| `datasheet` | datasheet with its plots and the departures from the bipolar original |

## 6 Documents

ECHTR design review holds the review table, with the test or run that covers
each finding, and the DC sweep of M1 against its replica. ECHTR design
failures holds each failure met, with its cause and fix. ECHTR real-number
model interface fixes the ports and scaling of the model that is still to
come. All three are under `doc/`.
