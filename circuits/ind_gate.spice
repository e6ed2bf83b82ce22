*------------------------------------------------------------------------------
* ind_gate.spice    Gate inductor LG, lumped
*------------------------------------------------------------------------------
* Q of 8 at 2.44 GHz comes from the series resistor, which is noisy and has no
* temperature coefficient, so Q holds at every corner.

* Q of every winding at 2.44 GHz, 8 in sign-off. Only the crossings record
* sets another value, as a corner parameter.
.param winding_q = 8

.subckt ind_gate A B VSS
L1    A    N1   4.6n                $ resonates the extracted gate with CB at 2.44 GHz
R1    N1   B    {8.815*8/winding_q} $ Q of winding_q at 2.44 GHz
CA    A    VSS  34.5f               $ 15 fF/nH, half at each end
CB    B    VSS  34.5f               $ 15 fF/nH, half at each end
.ends ind_gate
