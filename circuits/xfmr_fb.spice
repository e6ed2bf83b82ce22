*------------------------------------------------------------------------------
* xfmr_fb.spice    Feedback transformer T1, lumped
*------------------------------------------------------------------------------
* D1 to D2 is the drain winding, in series with the balun primary in the tank.
* S1 to S2 is the source winding. With the dots on D1 and S1 the source swings
* in antiphase to the drain, which neutralises Cgd and makes the loop negative.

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

.subckt xfmr_fb D1 D2 S1 S2 VSS

* drain winding
LD    D1   ND0  {2n*(1 - 2*winding_loss*ladder_cut)}   $ sets the feedback ratio with LS
LDU   ND0  ND1  {winding_loss*2n*ladder_cut} tc1={-aluminium}
RD    ND1  ND2  {winding_loss ? 3.833*ladder_dc : 3.833*8/winding_q} tc1={winding_loss*aluminium}   $ Q of winding_q at 2.44 GHz
RDA   ND2  ND3  {3.833*ladder_r1} tc1={aluminium}
LDA   ND2  ND3  {winding_loss*3.833*ladder_l1} tc1={aluminium}
RDB   ND3  ND4  {3.833*ladder_r2} tc1={aluminium}
LDB   ND3  ND4  {winding_loss*3.833*ladder_l2} tc1={aluminium}
RDC   ND4  ND5  {3.833*ladder_r3} tc1={aluminium}
LDC   ND4  ND5  {winding_loss*3.833*ladder_l3} tc1={aluminium}
RDD   ND5  D2   {3.833*ladder_r4} tc1={aluminium}
LDD   ND5  D2   {winding_loss*3.833*ladder_l4} tc1={aluminium}

* source winding
LS    S1   NS0  {1n*(1 - 2*winding_loss*ladder_cut)}   $ also the input's real part
LSU   NS0  NS1  {winding_loss*1n*ladder_cut} tc1={-aluminium}
RS    NS1  NS2  {winding_loss ? 1.916*ladder_dc : 1.916*8/winding_q} tc1={winding_loss*aluminium}   $ Q of winding_q at 2.44 GHz
RSA   NS2  NS3  {1.916*ladder_r1} tc1={aluminium}
LSA   NS2  NS3  {winding_loss*1.916*ladder_l1} tc1={aluminium}
RSB   NS3  NS4  {1.916*ladder_r2} tc1={aluminium}
LSB   NS3  NS4  {winding_loss*1.916*ladder_l2} tc1={aluminium}
RSC   NS4  NS5  {1.916*ladder_r3} tc1={aluminium}
LSC   NS4  NS5  {winding_loss*1.916*ladder_l3} tc1={aluminium}
RSD   NS5  S2   {1.916*ladder_r4} tc1={aluminium}
LSD   NS5  S2   {winding_loss*1.916*ladder_l4} tc1={aluminium}

KDS   LD   LS   {0.7/(1 - 2*winding_loss*ladder_cut)}   $ coupling of every winding pair
CD1   D1   VSS  15f    $ 15 fF/nH, half at each end
CD2   D2   VSS  15f    $ 15 fF/nH, half at each end
CS1   S1   VSS  7.5f   $ 15 fF/nH, half at each end
CS2   S2   VSS  7.5f   $ 15 fF/nH, half at each end
.ends xfmr_fb
