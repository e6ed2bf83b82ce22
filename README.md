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
 RFIN ──[LG 5 nH]── RFG ──[CB 5 pF]── G ───┴──── M1 gate    M1 drain
                                             M1 source ── SRC ── T1 source winding ── VSS
 T2 secondary: MIXP, MIXN, centre tap MIXCT ──> mixer_gm (next stage)
```

The blocks are hand-written SPICE subcircuits under `circuits/`, one a file.
The inductors and transformers are lumped models with Q of 8 at 2.44 GHz and
a coupling of 0.7. Every bench under `benches/` shares the environment of
`benches/environment.spice`: a 50 ohm source with 100 fF of pad, the supply
through 0.5 ohm and 1 nH, the mixer on its own supply, and EN from a
sky130_fd_sc_hd buffer.

## 2 Results

The table below is `build/signoff/echtr/spec/table.md` as written by
`signoff run signoff/echtr.toml` at commit @RUN@. Every figure comes from
the schematic with lumped passives and estimated wire loads, at the three
corners tt_1v8_27, ss_1v62_m40 and ff_1v98_85.

@TABLE@

@AGREEMENT@

## 3 Use

Two commands cover normal use:

| command | what it does |
|---|---|
| `make sp` | runs the ac and sp benches (gain, S11 and mu from 0.1 to 10 GHz) at CORNER, by default tt_1v8_27 |
| `make check` | runs the Tcl tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make noise`, `make tran` and `make psr` take CORNER in the same way, and an
unknown CORNER stops with the list of corners. `make layout`, `drc`, `lvs`,
`pex`, `model` and `datasheet` belong to parts that are not built yet, and
exit with an error. `.ci/run` installs what is missing and runs `make check`.

The project needs these tools on the machine: ngspice, tclsh with tcltest,
GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed
is listed in `signoff/pending`.

## 4 Open items

`signoff/pending` holds every row that is not met yet and every part that is
not built yet. At commit @RUN@ it lists the following.

| key | reason |
|---|---|
@PENDING@

## 5 Documents

ECHTR design review holds the review table, with the test or run that covers
each finding, and the DC sweep of M1 against its replica. ECHTR design
failures holds each failure met, with its cause and fix. ECHTR real-number
model interface fixes the ports and scaling of the model that is still to
come. All three are under `doc/`.
