* Sneld output buffer

.subckt sneld_buffer TANKP TANKN BBIAS OUTP OUTN VDD VSS

* tank coupling
xcoupp TANKN GATEP cap_cmim w=11.5u l=11.5u                ; 200 fF, about 0.75 of the tank swing at the gate for 38 fF on the tank
xcoupn TANKP GATEN cap_cmim w=11.5u l=11.5u                ; as xcoupp
xbiasp BBIAS GATEP VSS rppd w=0.5u l=7.5u b=0              ; 4 kohm, 1 ns gate time constant against the wake budget
xbiasn BBIAS GATEN VSS rppd w=0.5u l=7.5u b=0              ; as xbiasp

* common-source pair
xampp OUTP GATEP VSS VSS sg13_lv_nmos w=27u l=0.13u ng=36  ; 18 um/mA from the BBIAS diode, 1.5 mA each side at rest
xampn OUTN GATEN VSS VSS sg13_lv_nmos w=27u l=0.13u ng=36  ; as xampp

* neutralization
* Cross caps near Cgd cancel the Miller conductance, which otherwise loads each tank node
* with about 1.2 kohm.
xneutp GATEP OUTN cap_cmim w=2.2u l=2.2u                   ; 7 fF, Rp best without losing more than 20 mV at ss_hot
xneutn GATEN OUTP cap_cmim w=2.2u l=2.2u                   ; as xneutp

* drain loads
xloadp VDD OUTP VSS rppd w=4u l=4u b=0                     ; 280 ohm, largest that keeps the drain above 0.13 V at full drive
xloadn VDD OUTN VSS rppd w=4u l=4u b=0                     ; as xloadp

* wire load estimates
coutp OUTP VSS 3f
coutn OUTN VSS 3f
cgatep GATEP VSS 2f
cgaten GATEN VSS 2f

.ends sneld_buffer
