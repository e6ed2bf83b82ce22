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
