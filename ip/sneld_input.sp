* Sneld injection input network

.subckt sneld_input INP GATE VDD VSS

* coupling
xcouple INP GATE cap_cmim w=24u l=24u                 ; 864 fF, about 10 times the 60 um switch's inverted gate

* gate bias
xbias GATE VDD VSS rppd w=0.5u l=3.75u b=0            ; 2 kohm, 0.43 ns with the coupling cap

.ends sneld_input
