* Sneld core

.subckt sneld_core TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS
xpair TANKP TANKN TAIL VSS pair
xswitch TANKP TANKN GATE VSS switch
xtuning TANKP TANKN VTUNE B1 B0 VDD VSS tuning

* wire load estimates
ctankp TANKP VSS 8f                                    ; tank lines to the coil pads
ctankn TANKN VSS 8f                                    ; as ctankp
.ends sneld_core
