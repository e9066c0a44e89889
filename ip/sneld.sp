* Sneld divide-by-two macro

.subckt sneld VDD VSS INP IBIAS EN B1 B0 VTUNE OUTP OUTN
xcoil TANKP TANKN VDD VSS sneld_coil
xdrawn VDD VSS INP IBIAS EN B1 B0 VTUNE OUTP OUTN TANKP TANKN sneld_drawn

* wire load estimates
* The buffer's schematic must stay free of ideal parts for LVS, so its output estimates
* stay here until the macro runs on the whole extraction.
coutp OUTP VSS 3f                          ; output leads of the buffer
coutn OUTN VSS 3f                          ; as coutp
.ends sneld
