* Sneld core

.subckt sneld_core TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS
xpair TANKP TANKN TAIL VSS pair
xswitch TANKP TANKN GATE VSS switch
xtuning TANKP TANKN VTUNE B1 B0 VDD VSS tuning

* band centring
* The coil is already at the 450 pH top of its range, so fixed MIM sets the band-0
* corner of the tuning span near 18.9 GHz.
xcentrep TANKP VSS cap_cmim w=4.35u l=4.35u             ; 28 fF, band 0 at VTUNE 0.15 V from 19.8 to 18.9 GHz
xcentren TANKN VSS cap_cmim w=4.35u l=4.35u             ; as xcentrep

* wire load estimates
ctankp TANKP VSS 8f                                    ; tank lines to the coil pads
ctankn TANKN VSS 8f                                    ; as ctankp
.ends sneld_core
