* Sneld core

.subckt sneld_core TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS
xpair TANKP TANKN TAIL VSS pair
xswitch TANKP TANKN GATE VSS switch
xtuning TANKP TANKN VTUNE B1 B0 VDD VSS tuning
.ends sneld_core
