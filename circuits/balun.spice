*------------------------------------------------------------------------------
* balun.spice    Load balun T2, lumped, centre-tapped secondary
*------------------------------------------------------------------------------

* Q of every winding at 2.44 GHz, 8 in sign-off. Only the crossings record
* sets another value, as a corner parameter.
.param winding_q = 8

.subckt balun P1 P2 S1 SC S2 VSS
LP    P1   NP   4.2n                $ primary, most of the tank inductance
RP    NP   P2   {8.049*8/winding_q} $ Q of winding_q at 2.44 GHz
LA    S1   NA   3n                  $ secondary half, steps the tank up to the mixer gates
RA    NA   SC   {5.749*8/winding_q} $ Q of winding_q at 2.44 GHz
LB    SC   NB   3n                  $ secondary half
RB    NB   S2   {5.749*8/winding_q} $ Q of winding_q at 2.44 GHz
KPA   LP   LA   0.7                 $ coupling of every winding pair
KPB   LP   LB   0.7                 $ coupling of every winding pair
KAB   LA   LB   0.7                 $ coupling of every winding pair
CP1   P1   VSS  31.5f               $ 15 fF/nH, half at each end
CP2   P2   VSS  31.5f               $ 15 fF/nH, half at each end
CA1   S1   VSS  22.5f               $ 15 fF/nH, half at each end
CSC   SC   VSS  45f                 $ both halves share the centre tap
CB2   S2   VSS  22.5f               $ 15 fF/nH, half at each end
.ends balun
