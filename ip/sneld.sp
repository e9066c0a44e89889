* Sneld divide-by-two macro

.subckt sneld VDD VSS INP IBIAS EN B1 B0 VTUNE OUTP OUTN
xcoil TANKP TANKN VDD VSS sneld_coil
xcore TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS sneld_core
xinput INP GATE VDD VSS sneld_input
xbias IBIAS EN B1 B0 TAIL BBIAS VDD VSS sneld_bias
xbuffer TANKP TANKN BBIAS OUTP OUTN VDD VSS sneld_buffer
xdecap VDD VSS sneld_decap

* wire load estimates
* The input network and the buffer are drawn, but the macro still simulates their
* schematics, which LVS keeps free of ideal parts. Their port-side estimates stay here
* until the macro runs on the whole extraction.
cinput INP VSS 5f                          ; pad-side feed of the input network
coutp OUTP VSS 3f                          ; buffer output wiring
coutn OUTN VSS 3f                          ; as coutp
.ends sneld
