* Sneld divide-by-two macro

.subckt sneld VDD VSS INP IBIAS EN B1 B0 VTUNE OUTP OUTN
xcoil TANKP TANKN VDD VSS sneld_coil
xcore TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS sneld_core
xinput INP GATE VDD VSS sneld_input
xbias IBIAS EN B1 B0 TAIL BBIAS VDD VSS sneld_bias
xbuffer TANKP TANKN BBIAS OUTP OUTN VDD VSS sneld_buffer
coutp OUTP VSS 3f                           ; buffer output wiring estimate
coutn OUTN VSS 3f                           ; as coutp
xdecap VDD VSS sneld_decap
.ends sneld
