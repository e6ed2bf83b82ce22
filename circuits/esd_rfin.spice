*------------------------------------------------------------------------------
* esd_rfin.spice    Input protection diodes at RFIN
*------------------------------------------------------------------------------
* The kit's diode subcircuits take the anode first, although their pins are
* named N P, and take area in um2 and perimeter in um. An area in m2 gives no
* capacitance and no error.
*
* No diode goes to VDD, because its capacitance would couple the digital
* rail's ripple into the pin. Positive discharges take the string to VSS.
*
* A diode's strength is set by its junction's edge, and the narrowest stripe
* that holds a contact row gives the most edge for the least capacitance at
* the pin. The string's diodes are four 0.5 x 25 um stripes each.
*
* ngspice finds no operating point for a string of the kit's pd2nw diodes,
* whose series resistance comes out near 1e-11 ohm and makes the matrix
* singular at the floating middle. Both pass rs_int=0, as the kit's own ESD
* diode wrappers do.
*
* The first string diode's n-well also meets the substrate, with 582 aF/um
* of edge on the kit's card. The kit has no device for that junction, so it
* cannot stand here without failing LVS. The extraction that the benches
* simulate carries it at MID instead.

.subckt esd_rfin RFIN VSS

* negative discharges, anode VSS first
* The native card stands in for sky130_fd_pr__diode_pw2nd_05v5, because
* ngspice 45 stops on that card with too small a timestep as soon as its
* junction conducts at 2.44 GHz. One diode behind 50 ohm and 4.6 nH shows it.
XDN   VSS  RFIN  sky130_fd_pr__diode_pw2nd_05v5_nvt  area=50.75 perim=204      $ 204 um of edge in one 0.5 x 101.5 um stripe, 61 fF at 0 V

* positive discharges, anode first in each
XDP1  RFIN MID   sky130_fd_pr__diode_pd2nw_05v5  area=50 perim=204 rs_int=0    $ same edge as XDN, 57 fF at 0 V, its n-well is MID
XDP2  MID  VSS   sky130_fd_pr__diode_pd2nw_05v5  area=50 perim=204 rs_int=0    $ same as XDP1, its n-well on VSS

.ends esd_rfin
