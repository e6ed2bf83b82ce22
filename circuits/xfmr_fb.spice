*------------------------------------------------------------------------------
* xfmr_fb.spice    Feedback transformer T1, lumped
*------------------------------------------------------------------------------
* D1 to D2 is the drain winding, in series with the balun primary in the tank.
* S1 to S2 is the source winding. With the dots on D1 and S1 the source swings
* in antiphase to the drain, which neutralises Cgd and makes the loop negative.

* Q of every winding at 2.44 GHz, 8 in sign-off. Only the crossings record
* sets another value, as a corner parameter.
.param winding_q = 8

.subckt xfmr_fb D1 D2 S1 S2 VSS
LD    D1   ND   2n                  $ drain winding, sets the feedback ratio with LS
RD    ND   D2   {3.833*8/winding_q} $ Q of winding_q at 2.44 GHz
LS    S1   NS   1n                  $ source winding, also the input's real part
RS    NS   S2   {1.916*8/winding_q} $ Q of winding_q at 2.44 GHz
KDS   LD   LS   0.7                 $ coupling of every winding pair
CD1   D1   VSS  15f                 $ 15 fF/nH, half at each end
CD2   D2   VSS  15f                 $ 15 fF/nH, half at each end
CS1   S1   VSS  7.5f                $ 15 fF/nH, half at each end
CS2   S2   VSS  7.5f                $ 15 fF/nH, half at each end
.ends xfmr_fb
