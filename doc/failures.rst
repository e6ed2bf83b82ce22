ECHTR design failures
=====================

1 Circuit
---------

Each note gives a design failure met while the first circuit was built, its
cause and its fix. Figures of the failing states come from plain ngspice
decks in a scratch folder, unless a note names a ``signoff sim`` run. Those
runs used copies of the circuits of commit de16dae, with the benches as they
stood at the time. Figures of the circuit as it now stands come from
``signoff run signoff/echtr.toml`` at commit de16dae.

1. **Tank tuned low, input unmatched.** With LG of 7 nH, LS of 0.3 nH, LD of
   1 nH, LP of 2.5 nH and CT of 1 pF the gain peaked at 1.98 GHz and S11 was
   -5.7 dB at 2.44 GHz. The drain's junction capacitance, the balun's
   reflected load and the closed loop pulled the tank down, and the budget's
   0.72 pF gate was too large for the device at 5 mA. A coordinate search
   over the six values in an exploration deck moved LG to 5 nH, LP to 4.2 nH
   and CT to 1.04 pF.

2. **Too little source feedback, mu under 1.** The point of best S11 and noise
   (LS of 0.21 nH, LD of 0.46 nH, so M/Ltot near 0.05) had a least mu of 0.04
   near 1 GHz. M1's Cgd is 0.20 pF against a Cgs of 0.39 pF at 5 mA, so a is
   near 0.5 and not the 0.2 of the budget, and with so little neutralisation
   Cgd against the inductive tank below resonance gave the gate a negative
   resistance. LS of 1 nH and LD of 2 nH set M/Ltot near 0.16, which
   neutralises about a third of Cgd. Full neutralisation would cap the gain
   from gate to drain at 1/a, near 2, so the partial ratio is kept and the
   closed loop still bounds the gain. The least mu is now 1.054, at the
   10 GHz end where the two-port is passive, and 1.15 near 0.6 GHz.

3. **Start-up latched low.** The first start-up injected into NBIAS, which
   tied the multiplier's gates and held a false low-current state at 1.62 V.
   The injector now pulls PBIAS to VSS.

4. **Holding loop out of headroom.** An NMOS differential pair with PMOS loads
   could not hold the replica's drain at 1.62 V, because pfet_01v8 needs 1.0
   to 1.15 V of Vsg at ss and -40 C, which put the pair's drains below its
   tail. A matched PMOS common-gate pair (XLEVEL, XSENSE) replaced it.

5. **Header leakage.** The header at L = 0.15 um leaked 1.15 uA at ff and
   85 C with EN low. It is drawn at L = 0.25 um, and the off current is
   now 0.51 uA worst, 50 ns after EN falls (row off_current).

6. **Winding drops starved M1.** The series resistors that give every winding
   Q of 8 put 11.9 ohm in the drain path and 1.9 ohm at the source, so M1
   fell to 4.46 mA at tt (3.72 mA at ss and 1.62 V) and the replica's drain
   sat 15 to 32 mV off M1's. The multiplier's resistor XRS went from 7.3 to
   6.8 kohm and the drain target's XRTARGET from 16.5 to 19.4 kohm, which
   restored 4.95 mA at tt with the drains within 18.3 mV.

7. **Drain target below VDDF (case S1).** On a copy whose target hangs 12 mV
   below VDDF, ``signoff sim signoff/echtr.toml function --corner
   ss_1v62_m40`` left the bias off after EN rose. The supply current was
   0.039 mA 0.6 us later, so the bench printed no figure. The startup bench
   at the same corner settled in 1.39 us, and in 0.19 to 2.88 us over the ten
   mismatch samples, against the 2 us row. The feed under VDDB could not reach
   the target while M1 was off. The target now hangs below the switched bias
   rail, and every sample settles before the ramp ends.

8. **Slow enable at the slow corner.** The first function bench read its gain
   250 ns after EN rose and found 3.28 mA and 15.10 dB at ss_1v62_m40, against
   3.73 mA and 15.39 dB settled. With the high resistor corner the multiplier
   runs near 9 uA, which slews VBIAS and the gate's RB and CB slowly, so the
   bias needs up to 0.4 us. The bench now reads the gain 0.45 us after EN
   rises.

2 Benches
---------

1. **Port nets inside the core.** The psr bench first probed
   ``v(xdut.xcore.vddf)``, which does not exist, because a port net takes the
   name of the net above it. It probes ``v(xdut.vddf)``.

2. **No pi in the kit's mode.** ngspice with ngbehavior=hsa does not know
   ``pi`` in an expression, so the winding resistors are written as numbers.

3 Drawn core
------------

Each note below was met while lna_core was drawn and extracted. The layout
checks are ``signoff run signoff/lna_core.toml --only drc,lvs`` and the
extracted figures are ``signoff sim signoff/echtr.toml BENCH --corner C``,
run on the layout scripts of commits ac6175d to a43783f (notes 1 to 4) and
of commit 93f7881 (notes 5 and 6, where LG and CT were tried in copies). Note
7 was run by ``tclsh records/gate_resistance.tcl`` at commit d8ed847.

1. **Subcell ports read from the wrong place.** ``findlabel`` after ``load``
   left the box where it was, so the top cell drew its supply wires to the
   wrong spots, and LVS found VDD, VDDF and VDDB shorted to VSS through the
   substrate. The top script now selects the subcell's top before each
   ``findlabel``, reads every port before it opens lna_core, and stops on a
   missing label.

2. **Bias resistors lost their implant.** A second ``gds write`` in one Magic
   session leaves out the RPM layer of cells that an earlier write streamed
   out. The subcell scripts wrote their own GDS before the core's, so LVS read
   XRS and XRTARGET as res_generic_po. The subcell scripts now write GDS only
   when they run alone.

3. **Script errors passed silently.** Magic exits with status 0 after an
   error in a batch script, so a broken build left an old GDS in place. The
   core script exits with 1 on a missing subcell or port, and ``make layout``
   empties build/layout first and fails when no lna_core.gds is written.

4. **Finger coupling cost gain and match.** The first extraction read
   14.94 dB and -17.66 dB of S11 at tt_1v8_27, against 16.23 dB and -22.11 dB
   on the schematic. Removing one extracted capacitor at a time in a copy
   showed that the drain-to-gate coupling of M1's fingers (16.5 fF, about
   13 % on top of Cgd) cost 0.63 dB and most of the S11, and the
   drain-to-source coupling (104 fF) 0.35 dB. The plate coupling of CT
   (47.6 fF) cost only 0.13 dB. M1's drain and source bars were narrowed to
   1.7 um, which cut the drain-to-gate coupling to 14.4 fF (15.03 dB and
   -18.02 dB).

5. **Input match moved below the band.** On the extracted core the least S11
   fell at 2.34 GHz at tt_1v8_27 and 2.35 GHz at ff_1v98_85, where the
   in-band worst was -13.8 dB, because the extra gate capacitance lowers the
   input resonance. LG went from 5 nH to 4.6 nH, which puts the least S11 at
   2.40 to 2.47 GHz and the in-band worst at -16.1 dB (ff_1v98_85).

6. **CT can't centre the gain without losing the match.** The gain on the
   extracted core peaks near 2.0 GHz and falls 1.2 dB by 2.44 GHz, because
   the closed loop flattens the tank. A copy with CT drawn at 19 um a side
   moved the peak to 2.52 GHz, but the worst S11 in band rose to -3.8 dB,
   since the input's real part comes from the tank current through the
   source winding. CT stays at 22.7 um (1.04 pF), and the gain at 2.44 GHz
   keeps more than 6 dB of margin at every corner.

7. **Gate resistance higher than planned.** The plan estimated 1.3 ohm for
   M1's gate with every finger contacted at both ends. At L = 0.15 um the
   kit's generator contacts each finger at one end only, alternating from
   finger to finger, so ``tclsh records/gate_resistance.tcl`` estimates
   7.0 ohm (536 ohm of poly and 161 ohm of contact a finger). In a copy of the
   noise bench the noise figure at tt_1v8_27 rose from 1.813 dB to 2.288 dB on
   the schematic. Neither the kit's model nor the capacitance-only extraction
   holds this resistor, so the rows do not see it, and the datasheet must
   state it.

4 Corners and mismatch
----------------------

1. **A supply step can't show the holding loop.** A 10 mV step on the supply
   gave the same peak in M1's current (29 uA at tt_1v8_27) in copies at 76
   and at 45 degrees of phase margin, and M1's current reaches VBIAS only
   through RB and the gate, so it never overshoots. The loop bench steps
   1 uA into the replica's drain and reads VBIAS, which is labelled in the
   core's top cell. Copies with XCBIAS cut until the loop-gain record read
   45 degrees overshot by 16.0 to 16.6 %, which sets the bound of row
   loop_overshoot.

2. **A plain least-squares amplitude read high.** Fitted without weights,
   the tone's amplitude was 0.04 dB above a run with even 1 ps steps,
   because ngspice clusters its short steps where the waveform bends. Each
   sample is now weighted by the time it stands for, and the two agree within
   0.0011 dB.

3. **The fit's top levels settle slowly at ss.** At ss_1v62_m40 the bias
   shifted by the rectified tone settles with a time constant near 50 ns, so
   60 ns a level reads IIP3 about 0.25 dB low against 300 ns a level. The
   error is on the pessimistic side, and 60 ns keeps the bench short on the
   extracted core.

4. **Replica drain offset close to its bound under mismatch.** With 10
   samples at every corner the worst offset on the schematic was 49.68 mV
   (ff_1v98_85, sample 10) against the design's own 50 mV. The spread
   (sigma near 17 mV at 1.98 V) is the drain target's drop, a mirrored
   multiplier current through 19.4 kohm, while the holding loop keeps the
   replica within 3 mV of the target. On the extracted core, in the run of
   ``.ci/run`` at commit 5882433, the worst of the 30 samples was 37.2 mV,
   in sample 3 and not sample 10, so the extracted netlist draws other
   samples. Why it does was not traced.

5. **A dead bias is no catch.** A start-up slip that leaves the bias off
   gives no figure, and signoff counts a row with no value as no catch. The
   injector's drain on NBIAS, the kick pull-up's gate on VRAIL or on KICK, a
   weaker injector and a stronger XKICKN either left the bias dead or moved
   the late settling only from 0.17 to 0.49 us on the schematic, so the
   planted start-up slip slows the gate's bias instead.

6. **A cubic fit read the slow corner's intercept high.** On the extracted
   core the single-tone cubic fit gave 4.31 dBm at ss_1v62_m40, while the
   two-tone record (``make im3`` at commit 55e8e10) read 2.40 dBm, so the
   model would have read 1.9 dB optimistic there. A fifth-order term of the
   opposite sign grows at the two highest levels, and the cubic took it up
   as a smaller a3. The fit now carries a fifth-order term beside the
   third, the model keeps a1 and a3, and the record agrees within 0.5 dB at
   every corner (ECHTR crossings, section 5).


5 Model fault
-------------

The plan puts the planted slip for the model in an undrawn block, and a slip
in the drawn core, patched into the schematic and the layout script alike,
would serve as well. It must take the model's IIP3 under the
specification's -10 dBm with a clean fit, because the model's gain is
compared with a .ac run of the same netlist. The model's
two-tone intercept equals the single-tone fit's, so each candidate was
judged by the tran bench. No slip was found that does this. Notes 1 to 5
searched the undrawn blocks, and notes 6 to 9 searched the drawn core, where
a slip would be patched into both the schematic and the layout script. Every
figure in notes 1 to 4 comes from ``signoff sim signoff/echtr.toml
tran --corner C`` on a patched copy of the circuits of commit 7c750a9
(``--schematic`` where the note says so), with the cubic fit taken on the
levels whose gain lies within 1 dB of the lowest level's. The clean circuit
reads 5.09 dBm at tt_1v8_27 on the schematic.

1. **Winding values barely move IIP3.** On the schematic at tt_1v8_27, 38
   value slips were tried: inductances, couplings and series resistors of
   ind_gate, xfmr_fb and balun ten times too large or too small, six winding
   capacitors ten times too large, five entered in pF or nF in place of fF,
   LP and LG with swapped digits, LS in uH and a winding Q of 80. All but one
   left the intercept between 1.85 dBm (LA and LB at 30 nH, 28.7 dB of gain)
   and 24.3 dBm (LG at 46 nH). On the extracted core at ff_1v98_85, LS at
   0.1 nH, LD at 0.2 nH and KDS at 0.07 read 4.61, 8.23 and 7.69 dBm. M1 is
   nearly linear at its bias, and its gate-source swing is close to the pin
   voltage (80 mV at 76 mV on the pin, -12 dBm at tt_1v8_27). In plain
   ngspice decks with M1's gate bias shifted by 40 mV either way, the
   intercept moved only to 4.77 and 7.35 dBm.

2. **A capacitive source is not enough.** The one exception is CS1 entered
   as 7.5 pF in place of 7.5 fF. With LS it makes M1's source capacitive at
   2.44 GHz, and so regenerative. On the schematic it read -4.86 dBm at
   tt_1v8_27 and -3.86 dBm at ss_1v62_m40, and it oscillated at ff_1v98_85.
   On the extracted core it read 0.04, -1.06 and -4.58 dBm at ss_1v62_m40,
   tt_1v8_27 and ff_1v98_85, with 15.5 to 22.2 dB of gain, so it misses the
   -10 dBm that the fault needs at every corner.

3. **A reversed dot oscillates on the schematic.** With S1 and S2 swapped
   at XT1 the stage oscillated from the operating point on the schematic at tt_1v8_27. On the
   extracted core at the same corner it did not, and read 8.98 dBm with
   8.3 dB of gain. A negative coupling between the balun's secondary halves
   makes the windings' inductance matrix indefinite, and the transient stops
   on a time step too small.

4. **Wiring slips break the circuit first.** Each port of XT1, XT2 and XLG
   in circuits/echtr.spice was moved to each other net of the top level,
   except that the windings' capacitor reference was moved only to SRC, DRN
   and RFG, which made 124 copies, all run on the schematic at tt_1v8_27.
   69 gave no figure, four of them because they ran on for minutes and were
   stopped, and the rest because the bias was dead or the output floated.
   The seven that read under
   0 dBm shorted a rail through a winding, with the gain under 2 dB and the
   supply current drawn through the short, so they stand for a broken
   circuit and not a catch. The lowest of the rest read 1.02 dBm with
   19.4 dB of gain, with the balun's S2 on SRC, which leaves the mixer's
   negative gate floating.

5. **A winding in the drain's DC path starves M1 but stays linear.** With
   the loss of T1's drain winding written as ``{3.833*8*winding_q}``, so Q
   multiplied where it divides (245 ohm), M1 runs at the edge of triode.
   The model bench on the extracted core (``signoff sim signoff/echtr.toml
   model`` on a patched copy of commit 479b357, cubic fit) read 0.41, -0.59
   and 0.74 dBm at tt_1v8_27, ss_1v62_m40 and ff_1v98_85, with 3.6, 2.7 and
   4.3 mA and 1.1, 0.5 and 1.5 dB of gain. The gain falls with the
   headroom, so the input-referred intercept hardly moves.

The figures of notes 6 to 9 come from ``tclsh tcl/model_bench.tcl --freq
2.44e9 --periods 40 --tone-dbm -30 --level-jobs 2`` run by hand with
SIGNOFF_HEADER and SIGNOFF_NETLIST set to the header and the netlist that
``signoff sim signoff/echtr.toml model`` wrote at commit 3a8c7a6, with the
netlist's extracted devices edited by hand. The slips were not drawn, so no
layout, DRC or LVS run stands behind them. Each names the fifth-order fit
(iip3_fit_dbm) and, where given, the model's two-tone figure (iip3_dbm), which
row iip3 reads. The clean core reads 5.24, 2.87 and 6.50 dBm at tt_1v8_27,
ss_1v62_m40 and ff_1v98_85.

6. **A starved rail can't reach the drain's edge.** With RF narrowed to
   raise the drop from VDD to VDDF, M1's current falls with its drain voltage
   (drain-induced barrier lowering), so the guard stops the bench before the
   drain nears triode. RF at 6 um wide in place of 60 (400 ohm) left 0.59 V
   across M1 at 3.07 mA at tt_1v8_27 and read -1.88 dBm (fit); at
   ff_1v98_85 it read -0.57 dBm, and at ss_1v62_m40 the current fell under
   the guard. The lowest fit over widths that keep the current above the
   guard was -3.08 dBm at ff_1v98_85 (3.5 um, 0.39 V and 2.68 mA).

7. **M1 is least linear at its own bias.** The replica drawn with one
   finger in place of two doubles M1's current and read 7.37, 4.39 and
   7.88 dBm (fit) at tt_1v8_27, ss_1v62_m40 and ff_1v98_85. With three
   fingers M1 runs at 3.7 mA and read 5.72 dBm at tt_1v8_27; with four it
   read 11.08 dBm at ff_1v98_85 and fell under the guard at tt_1v8_27. The
   replica drawn as nfet_01v8_lvt left the current under the guard at every
   corner. So a slip in the bias ratio raises the intercept whichever way it
   moves the current.

8. **A varactor tank comes nearest, and misses.** CT drawn as the kit's
   cap_var_lvt with its well on DRN and its gate on VDDF, sized to 1.04 pF
   at the 59 mV that the windings drop across it (122 units of 5 x 1 um),
   read -9.93 dBm (iip3_dbm, fit -10.09 dBm) at tt_1v8_27, -4.43 dBm at
   ss_1v62_m40 and 6.89 dBm at ff_1v98_85, with the gain at 14.89, 15.73 and
   11.21 dB. The same capacitance as 69 units of 10 x 1 um read -9.81 dBm at
   tt_1v8_27. Units of 5 x 0.5 um read no lower than -8.50 dBm (fit) at
   tt_1v8_27 over 140 to 240 units, the well on VDDF read -2.90 dBm, and CB
   drawn as varactors too read -9.66 dBm (fit). Only 60 units of 10 x 1 um,
   10 % under the tank's capacitance, read -10.16 dBm, which is a size chosen
   to reach the limit and not a slip. The kit's varactor model prints
   ``Error: ... out of range for cosh`` on the first Newton step of the
   operating point, and the bench voids a log with such a line, although
   gmin stepping then converges. The figures of the 122-unit and 69-unit
   sizes were read with ``.option noopiter`` added to a scratch copy of
   benches/environment.spice, which starts the operating point with gmin
   stepping and prints no such line. The other figures of this note were
   read with a scratch copy of the bench that let the line through, which
   gave the same gain and fit for the 122-unit size (14.89 dB, -10.09 dBm).
   The varactor's capacitance moves with the drain, but the tank lies inside
   the transformer's loop, which divides its effect by about 1 + T, with the
   loop gain T near 3 at tt_1v8_27.

9. **Regeneration gives no clean fit.** CS1 at 10 and 15 pF in place of
   7.5 fF left only one level within 1 dB of the lowest level's gain at
   ff_1v98_85, so no fit was made, and 10 pF expanded at tt_1v8_27 (a3 > 0).
   At 5 pF it read 5.53 dBm at ff_1v98_85. The runs of notes 7 and 9 went
   through the scratch bench of note 8 but printed no error line, so the
   project's bench would have read the same.

**Out of reach.** M1 is the only nonlinear device in the signal path. Its
intercept rose when a slip moved its current either way (note 7), the
supply-current guard of every bench (half the typical 5.2 mA) stops a bias
starved enough to be strongly nonlinear (section 4, note 5), the drain can't
be pushed to its edge within the guard (note 6), and a nonlinear element in
the tank is divided by the loop (note 8). Outside the loop lie only the input
network and the balun's secondary, which hold lumped windings and the
mixer's gates. The slips that raised the gain most (LA and LB at 30 nH,
28.7 dB) lowered the intercept by only about 3 dB, and the regenerative ones
either stayed above -5 dBm or left no clean fit. After these searches the
planted model fault is recorded as out of reach, with its best figure of
-9.93 dBm at tt_1v8_27 (note 8). It stays in the pending list, and the
faults of signoff/echtr.toml hold only the start-up slip.

6 Low-gain mode
---------------

Each note gives a design failure met while the low-gain mode was built. The
figures of notes 1 and 2 come from ``signoff sim signoff/echtr.toml
ac_lowgain --schematic`` at the three corners on scratch copies of the
circuits between commits ac14dd4 and c90b2a7. Those of notes 3 and 4 come
from ``signoff run signoff/lna_core.toml --only drc,lvs`` on the layout
scripts before commit 2b321e0.

1. **A bypass alone cannot match the pin.** With M1 off, CB and the off gate
   leave RFG nearly open, so the pin sees LG's +j70 ohm in series with the
   bypass. Every bypass resistor tried left S11 no better than about
   -10.5 dB, because the reactance stayed. A 0.3 pF MIM
   capacitor (CTERM) from RFG to VSS through a second switch cancels it, and
   the resistor rose to 148 ohm (res_generic_po, 3 by 9 um). S11 in the
   low-gain mode then read -27.3, -31.7 and -22.8 dB on the schematic.

2. **The termination switch costs high-gain match.** Both switches are off in
   the high-gain mode, but their junctions still load RFG. On the schematic
   NF rose from 1.813 to 1.821 dB at tt_1v8_27 and S11 at ff_1v98_85 moved
   from -15.82 to -15.10 dB, against limits of 4.5 and -8 dB. The switches
   were kept at 20 um, where the bypass's on-resistance is 38 ohm, rather
   than grown for a lower low-gain NF.

3. **RFG's turn too close to CB.** The metal4 lane that takes RFG east from
   CB's south strip first turned north 0.395 um from CB's top plate. Metal4
   wider than 3 um needs 0.4 um (met4.5b), so the turn moved 0.4 um east.

4. **via2 under the termination capacitor.** The via2 joining the
   termination switch's drain to CTERM's bottom plate sat under the
   capacitor's top plate (capm.8). It now stands west of the plate, on a
   metal3 tab that overlaps the bottom plate's edge.

5. **The mode bench rang with trapezoidal integration.** In the low-gain
   state M1's current read by the mode bench rang by about 20 to 30 uA and
   never settled, within a factor of two of the 1 % low-gain test at
   tt_1v8_27. Gear integration removes it, and the settling times agree
   within about 1 ns for steps of 0.2 and 2 ns (``signoff sim
   signoff/echtr.toml mode --schematic`` at the three corners).

7 Two-mode model
----------------

Each note gives a failure met while the model gained its low-gain mode, band
and settling. The figures come from ``signoff sim signoff/echtr.toml
lowgain_fit`` and ``model_lowgain`` on the extracted core at the three
corners (tt_1v8_27, ss_1v62_m40, ff_1v98_85), on scratch copies between
commits a7502d5 and 248c20c, and from ``/tmp/s/band.toml``, a scratch
configuration that adds benches/band.sp to the sign-off cells.

1. **The fit refused every clamp slip that mattered.** A slip in the gate
   clamp changes the low-gain IIP3 only if it leaves M1's gate above 0 V,
   because the clamp carries no current while the bias is off. The
   transistors' phasor fit then failed its own cubic-range checks instead
   of reading a low figure, which would have crashed the model bench:

   ==============================  =====================  ==========================================
   Slip                            Gate (mV)              Fit (dBm)
   ==============================  =====================  ==========================================
   Clamp source on VRAIL           344, 491, 178          refused at every corner (term 49 to 148 %)
   Clamp source on REPLICA         142, 306, 46           16.07, 12.92, refused at ff_1v98_85
   Clamp source on NBIAS           89, 244, 9             17.16, 15.87, 16.72
   Clamp gate on its drain         35, 52, 7              17.79, 19.29, 16.83
   ==============================  =====================  ==========================================

   M1's current grows exponentially with the gate swing, so its
   third-order term passes 10 % of the linear one at the top levels long
   before the low levels leave the cubic range. The fit now leaves out
   levels whose term passes 10 % from the top, down to two, and the clean
   core still fits all four levels. With the clamp's source on VRAIL the
   model bench then reads 6.33, 2.16 and 9.27 dBm on two or three levels,
   and that slip is the planted fault clamp_rail_slip.

2. **The model's two-tone record read its own start.** The first low-gain
   model bench recorded from time zero and read the model's IIP3 as 19.46,
   18.81 and 21.56 dBm against a fit of 18.23, 19.64 and 17.13 dBm. The
   band's start transient rings at its high-pass corner near 1.7 GHz for a
   few nanoseconds, and at -10 dBm the third-order products lie 54 dB under
   the tones, where that ringing leaks in. The record now starts after
   50 ns, and the model reads 18.27, 19.67 and 17.31 dBm.

3. **A symmetric band-pass cannot follow the high-gain band.** In the sp
   bench's S21 of the clean-clone run at f22c0b5 the high-gain gain is
   within 0.4 dB of its in-band value at 1.2 GHz and 14 to 16 dB down at
   6.3 GHz. The best second-order band-pass through those two points missed
   one of them by 0.4 to 1.8 dB only with its Q at the edge of the search
   (10), which put a sharp peak at 1.75 GHz. The band is now a second-order high-pass times
   a second-order low-pass, each with its own corner and Q. The low-gain
   band needs the same form, because the detuned tank peaks 8 dB over the
   in-band gain near 1.6 GHz and again near 7 GHz.

4. **The plots failed in an empty environment.** ``make datasheet`` run
   with ``env -i`` in the clean clone of the run of ``.ci/run`` at 562ea79
   stopped on its first plot: under the C locale, gnuplot 6.0 warns on
   ``set encoding utf8`` that iconv cannot convert the degree sign, and
   the datasheet fails a plot on any warning. gnuplot now runs under
   C.UTF-8, and a test draws a plot with no locale in the environment.

8 Protection, windings and gate
-------------------------------

The notes below were met while the input protection, the skin-effect
windings with their damping and M1's gate bars were built. The layout
checks are ``signoff run signoff/lna_core.toml --only drc,lvs`` and the
figures are ``signoff sim signoff/echtr.toml BENCH --corner C`` on the
extracted core, on the circuits of commits 7787c29 to f009dce (notes 1 to
6) and 493bb17 to 1bf1c4f (notes 7 to 10), unless a note names another run.

1. **Gate resistance counted short.** The estimate of section 3, note 7,
   held only the finger poly and the contacts. The neck from the diffusion
   to each contact (about 58 ohm an end) and the straps (0.49 ohm) take the
   one-end figure to 8.04 ohm, not 7.0. ``records/gate_resistance.tcl``
   now prints every part, and a unit test gives back the old figure with
   the neck and straps set to zero. With both ends contacted the estimate
   is 2.92 ohm.
2. **Gate bars add gate-drain coupling.** The bars and their local
   interconnect strip raised M1's extracted gate-drain coupling from 14.4 to
   16.5 fF, which cost 0.08 dB of gain and 0.67 dB of S11 at tt_1v8_27.
   Moving the bar 0.04 um further out saved only 0.09 fF, while moving the
   contacts out would add about 0.2 ohm, so the bars stay 0.075 um off the
   diffusion.
3. **A temperature-dependent inductor can't be coupled.** An inductor whose
   value used ``temper`` broke ngspice's K statement ("coupling to
   non-existent inductor"). The winding ladder's elements carry tc1 instead,
   and an uncoupled piece with a negative coefficient keeps self and mutual
   inductance exact at 2.44 GHz at every temperature.
4. **A parameter set by a row must appear in the deck.** signoff refuses a
   row's ``at`` parameter that its deck never uses, so ``benches/sp.sp``
   reads ``{winding_loss}`` into a parameter that its log prints.
5. **M1's current read through a fixed resistor.** The low-gain benches read
   M1's current as v(SRC) over 1.916 ohm, the fixed source winding at Q of
   8, which the skin-effect windings (0.297 ohm at DC) and the crossings'
   other Q values do not have. The deck now divides by the winding's own DC
   resistance at the run's temperature.
6. **The drain path is no place for damping.** A resistor in series with
   the drain winding, bypassed by about 11 pF, damped the 0.75 GHz mode for
   under 0.1 dB of gain, but it carries M1's current and would move M1's
   drain by 70 to 140 mV against the replica, past the 50 mV of row
   replica_drain. A resistor in series with CT and an RC across VDDF did not
   damp the mode. The mode lives at RFG, which reads 2.5 kohm at 0.82 GHz
   against 92 ohm at 2.44 GHz, so RDAMP (3.4 kohm) goes from RFG to VSS.
7. **No operating point for the diode string.** The kit's pd2nw card gives
   the diodes a series resistance near 1e-11 ohm, which made the matrix
   singular at the string's floating middle, and a DC sweep stepping to
   -1 mA through the string ran for minutes. Both string diodes now pass
   rs_int=0, as the kit's own ESD diode wrappers do.
8. **ngspice 45 stops on the p-well diode.** With diode_pw2nd_05v5 at RFIN
   the low-gain model bench stopped with too small a timestep at its two top
   levels at every corner. One diode behind 50 ohm, 40 fF, 4.6 nH and 50 ohm
   with a 0.8 V sine at 2.44 GHz stops the same way near 0.2 ns, as the pin
   passes -0.1 V, and the lvt and 11v0 cards stop alike, while the same
   diode with a perimeter of 1 um runs. The sidewall terms of those cards
   are the likely cause, but the root cause was not found. ngspice's
   integration and tolerance options (gear, reltol, gmin, rshunt, itl4,
   trtol, xmu) did not help. The lower diode is now the native
   diode_pw2nd_05v5_nvt, which runs, clamps about 0.18 V less hard
   (-0.93 V at -1 mA at tt_1v8_27) and adds 13 fF less at the pin.
9. **Native diodes float in Magic's extraction from GDS.** With the native
   diode in four stripes, Magic 8.3.629 left all but one of them on a
   floating net when it extracted the GDS, so LVS saw four diodes against
   one. A metal2 strap across the stripes did not help. The native diode is
   now one 0.5 by 101.5 um stripe, which grows the block's bounding box from
   1917 to 7552 um2.
10. **The diode string's clamp is out of reach.** The row clamp_string wants
    1.0 to 1.6 V across the string at +1 mA, but the kit's pd2nw card is in
    high injection above a few microamperes, and each diode drops 0.81 V at
    27 C and 0.98 V at -40 C at 1 mA. The drawn string (four 0.5 by 25 um
    stripes a diode) reads 1.620, 1.958 and 1.303 V at tt_1v8_27,
    ss_1v62_m40 and ff_1v98_85 (``make esd-sweep``). Copies with twice and
    four times the string read 1.583, 1.932 and 1.257 V and 1.529, 1.889
    and 1.193 V on the schematic, while S11 at ss_1v62_m40 rose from -26.4
    to -21.6 dB and the NF by 0.04 dB. Each doubling buys about 47 mV at
    ss_1v62_m40, so meeting it there would need about 200 times the string,
    several pF at RFIN. The drawn size stays, and the row stands in the
    pending list with its figures.
11. **The well junction can't stand in the schematic.** The first string
    diode's n-well meets the substrate with 582 aF/um of edge on the kit's
    card, which Magic does not extract. The kit has no device for that
    junction, and signoff's LVS refuses a schematic element without a drawn
    counterpart, so ``layout/esd_rfin.tcl`` adds it (40.45 fF at MID) to the
    extraction that the benches simulate, and the pending list holds the
    item.
