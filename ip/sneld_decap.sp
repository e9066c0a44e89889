* Sneld supply decoupling

.subckt sneld_decap VDD VSS

* supply MIMs
* The tank and buffer draw about 33 mA peak to peak at 2f at ff_hot. Behind 100 pH of rail
* that current must come from here, and 2.8 pF keeps it under 50 mV peak.
xdecap1 VDD VSS cap_cmim w=25u l=25u                ; 0.94 pF, one of three equal plates
xdecap2 VDD VSS cap_cmim w=25u l=25u                ; as xdecap1
xdecap3 VDD VSS cap_cmim w=25u l=25u                ; as xdecap1

.ends sneld_decap
