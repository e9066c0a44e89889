* Sneld drawn part

* Everything but the coil. TANKP and TANKN are the coil pads; the coil's centre tap
* is tied to VDD at the level above.
.subckt sneld_drawn VDD VSS INP IBIAS EN B1 B0 VTUNE OUTP OUTN TANKP TANKN
xcore TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS sneld_core
xinput INP GATE VDD VSS sneld_input
xbias IBIAS EN B1 B0 TAIL BBIAS VDD VSS sneld_bias
xbuffer TANKP TANKN BBIAS OUTP OUTN VDD VSS sneld_buffer
xdecap VDD VSS sneld_decap
.ends sneld_drawn
