*------------------------------------------------------------------------------
* balun.spice    Load balun T2, lumped, centre-tapped secondary
*------------------------------------------------------------------------------

* Q of every winding at 2.44 GHz, 8 in sign-off. Only the crossings record
* sets another value, as a corner parameter.
.param winding_q = 8

* winding loss model, 0 fixed resistor, 1 skin-effect ladder
.param winding_loss = 0

* Skin-effect ladder, per ohm of the winding's resistance at 2.44 GHz, the
* same in every winding file (ind_gate.spice explains it). It follows sqrt(f)
* within -0.50 % and +1.09 % from 0.1 to 40 GHz.
.param ladder_dc  = 0.1549
.param ladder_r1  = 0.2415   ladder_l1 = 184.79p
.param ladder_r2  = 0.5158   ladder_l2 = 71.38p
.param ladder_r3  = 1.1618   ladder_l3 = 30.82p
.param ladder_r4  = 3.333    ladder_l4 = 16.07p
.param ladder_cut = 0.10873
.param aluminium  = 0.0039

.subckt balun P1 P2 S1 SC S2 VSS

* primary, most of the tank inductance
LP    P1   NP0  {4.2n*(1 - 2*winding_loss*ladder_cut)}
LPU   NP0  NP1  {winding_loss*4.2n*ladder_cut} tc1={-aluminium}
RP    NP1  NP2  {winding_loss ? 8.049*ladder_dc : 8.049*8/winding_q} tc1={winding_loss*aluminium}   $ Q of winding_q at 2.44 GHz
RPA   NP2  NP3  {8.049*ladder_r1} tc1={aluminium}
LPA   NP2  NP3  {winding_loss*8.049*ladder_l1} tc1={aluminium}
RPB   NP3  NP4  {8.049*ladder_r2} tc1={aluminium}
LPB   NP3  NP4  {winding_loss*8.049*ladder_l2} tc1={aluminium}
RPC   NP4  NP5  {8.049*ladder_r3} tc1={aluminium}
LPC   NP4  NP5  {winding_loss*8.049*ladder_l3} tc1={aluminium}
RPD   NP5  P2   {8.049*ladder_r4} tc1={aluminium}
LPD   NP5  P2   {winding_loss*8.049*ladder_l4} tc1={aluminium}

* secondary half, steps the tank up to the mixer gates
LA    S1   NA0  {3n*(1 - 2*winding_loss*ladder_cut)}
LAU   NA0  NA1  {winding_loss*3n*ladder_cut} tc1={-aluminium}
RA    NA1  NA2  {winding_loss ? 5.749*ladder_dc : 5.749*8/winding_q} tc1={winding_loss*aluminium}   $ Q of winding_q at 2.44 GHz
RAA   NA2  NA3  {5.749*ladder_r1} tc1={aluminium}
LAA   NA2  NA3  {winding_loss*5.749*ladder_l1} tc1={aluminium}
RAB   NA3  NA4  {5.749*ladder_r2} tc1={aluminium}
LAB   NA3  NA4  {winding_loss*5.749*ladder_l2} tc1={aluminium}
RAC   NA4  NA5  {5.749*ladder_r3} tc1={aluminium}
LAC   NA4  NA5  {winding_loss*5.749*ladder_l3} tc1={aluminium}
RAD   NA5  SC   {5.749*ladder_r4} tc1={aluminium}
LAD   NA5  SC   {winding_loss*5.749*ladder_l4} tc1={aluminium}

* secondary half
LB    SC   NB0  {3n*(1 - 2*winding_loss*ladder_cut)}
LBU   NB0  NB1  {winding_loss*3n*ladder_cut} tc1={-aluminium}
RB    NB1  NB2  {winding_loss ? 5.749*ladder_dc : 5.749*8/winding_q} tc1={winding_loss*aluminium}   $ Q of winding_q at 2.44 GHz
RBA   NB2  NB3  {5.749*ladder_r1} tc1={aluminium}
LBA   NB2  NB3  {winding_loss*5.749*ladder_l1} tc1={aluminium}
RBB   NB3  NB4  {5.749*ladder_r2} tc1={aluminium}
LBB   NB3  NB4  {winding_loss*5.749*ladder_l2} tc1={aluminium}
RBC   NB4  NB5  {5.749*ladder_r3} tc1={aluminium}
LBC   NB4  NB5  {winding_loss*5.749*ladder_l3} tc1={aluminium}
RBD   NB5  S2   {5.749*ladder_r4} tc1={aluminium}
LBD   NB5  S2   {winding_loss*5.749*ladder_l4} tc1={aluminium}

* coupling of every winding pair
KPA   LP   LA   {0.7/(1 - 2*winding_loss*ladder_cut)}
KPB   LP   LB   {0.7/(1 - 2*winding_loss*ladder_cut)}
KAB   LA   LB   {0.7/(1 - 2*winding_loss*ladder_cut)}

CP1   P1   VSS  31.5f   $ 15 fF/nH, half at each end
CP2   P2   VSS  31.5f   $ 15 fF/nH, half at each end
CA1   S1   VSS  22.5f   $ 15 fF/nH, half at each end
CSC   SC   VSS  45f     $ both halves share the centre tap
CB2   S2   VSS  22.5f   $ 15 fF/nH, half at each end
.ends balun
