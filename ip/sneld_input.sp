* Sneld injection input network

.subckt sneld_input INP GATE VDD VSS

* coupling
xcouple INP GATE cap_cmim w=12u l=12u                 ; 216 fF, about 18 times the switch's 12 fF inverted gate

* gate bias
xbias GATE VDD VSS rppd w=0.5u l=3.75u b=0            ; 2 kohm, 0.43 ns with the coupling cap

* wire load estimates
cinput INP VSS 5f                                      ; pad-side feed

.ends sneld_input
