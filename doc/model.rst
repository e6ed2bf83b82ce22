ECHTR real-number model interface
=================================

1 Status
--------

The SystemVerilog real-number model is not built yet, and its rows (iip3,
iip3_stretch and model_gain) stand in the pending list. This page fixes its
interface so that the MCU's top-level simulation and the model bench read the
same scaling.

2 Ports
-------

The model has the following ports.

==========  =========  ===========  ==================================================
Port        Direction  Type         Meaning
==========  =========  ===========  ==================================================
rfin        input      real         Half the source EMF in volts, which is the pin
                                    voltage of a matched 50 ohm source. Samples are
                                    of the 2.44 GHz carrier, not of its envelope.
en          input      logic        Enable, high is on.
mix_diff    output     real         v(MIXP) - v(MIXN) in volts, carrier samples.
==========  =========  ===========  ==================================================

With en low, mix_diff must be exactly 0.0. The output follows
``a1 * rfin + a3 * rfin**3`` with a1 and a3 fitted at each corner from the
transistor tran bench, whose fundamental is ``a1 * x + (3/4) * a3 * x**3`` for
a carrier of amplitude x.

3 Checks
--------

The model bench must drive the model with carrier samples and check three
things at each corner: the small-signal gain against a separate transistor
.ac run (row model_gain), the IIP3 of two tones at 2.440 and 2.445 GHz
(row iip3), and a zero output with en low.
