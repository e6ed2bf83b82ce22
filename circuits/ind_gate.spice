*------------------------------------------------------------------------------
* ind_gate.spice    Gate inductor LG, lumped
*------------------------------------------------------------------------------
* Q of 8 at 2.44 GHz comes from the series resistor, which is noisy and has no
* temperature coefficient, so Q holds at every corner.

* Q of every winding at 2.44 GHz, 8 in sign-off. Only the crossings record
* sets another value, as a corner parameter.
.param winding_q = 8

* winding loss model, 0 fixed resistor, 1 skin-effect ladder
.param winding_loss = 0

* Skin-effect ladder, per ohm of the winding's resistance at 2.44 GHz. The
* series resistor and four R-L sections follow sqrt(f) from 0.1 to 40 GHz
* within -0.50 % (at 0.62 GHz) and +1.09 % (at 7.6 GHz), with Q of 8.00 at
* 2.44 GHz and 0.155 of that resistance at DC. Every ladder element follows
* aluminium's 0.39 %/K from 27 C, at the simulator's temperature.
*
* A causal sqrt(f) loss carries an equal reactance, 0.870 ohm per ohm at
* 2.44 GHz and 27 C (ladder_cut of the winding's reactance). The main
* inductor gives up twice that share. One share moves to an uncoupled
* inductor whose temperature coefficient cancels the ladder's, and the
* coupling is raised to match, so self and mutual inductance at 2.44 GHz are
* exact at every temperature. Below the band the ladder still adds
* inductance (+10 % at 0.75 GHz), as any causal sqrt(f) loss must.
.param ladder_dc  = 0.1549
.param ladder_r1  = 0.2415   ladder_l1 = 184.79p
.param ladder_r2  = 0.5158   ladder_l2 = 71.38p
.param ladder_r3  = 1.1618   ladder_l3 = 30.82p
.param ladder_r4  = 3.333    ladder_l4 = 16.07p
.param ladder_cut = 0.10873
.param aluminium  = 0.0039

.subckt ind_gate A B VSS
L1    A    N10  {4.6n*(1 - 2*winding_loss*ladder_cut)}   $ resonates the extracted gate with CB at 2.44 GHz
L1U   N10  N11  {winding_loss*4.6n*ladder_cut} tc1={-aluminium}
R1    N11  N12  {winding_loss ? 8.815*ladder_dc : 8.815*8/winding_q} tc1={winding_loss*aluminium}   $ Q of winding_q at 2.44 GHz
R1A   N12  N13  {8.815*ladder_r1} tc1={aluminium}
L1A   N12  N13  {winding_loss*8.815*ladder_l1} tc1={aluminium}
R1B   N13  N14  {8.815*ladder_r2} tc1={aluminium}
L1B   N13  N14  {winding_loss*8.815*ladder_l2} tc1={aluminium}
R1C   N14  N15  {8.815*ladder_r3} tc1={aluminium}
L1C   N14  N15  {winding_loss*8.815*ladder_l3} tc1={aluminium}
R1D   N15  B    {8.815*ladder_r4} tc1={aluminium}
L1D   N15  B    {winding_loss*8.815*ladder_l4} tc1={aluminium}
CA    A    VSS  34.5f   $ 15 fF/nH, half at each end
CB    B    VSS  34.5f   $ 15 fF/nH, half at each end
.ends ind_gate
