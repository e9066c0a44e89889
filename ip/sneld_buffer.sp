* Sneld output buffer

.subckt sneld_buffer TANKP TANKN BBIAS OUTP OUTN VDD VSS

* tank coupling
* The buffer was the largest fixed load after the pair. Together with the narrower
* amplifiers, the smaller MIM takes 4 fF of differential capacitance and half the loss
* off the tank, at about 0.77 of the tank swing on the gate.
xcoupp TANKN GATEP cap_cmim w=9.4u l=9.4u                  ; 133 fF, 23 fF on the tank
xcoupn TANKP GATEN cap_cmim w=9.4u l=9.4u                  ; as xcoupp
xbiasp BBIAS GATEP VSS rppd w=0.5u l=7.5u b=0              ; 4 kohm, 1 ns gate time constant against the wake budget
xbiasn BBIAS GATEN VSS rppd w=0.5u l=7.5u b=0              ; as xbiasp

* common-source pair
* The 1.55 um fingers draw about 12% more current per micron than the 0.75 um ones at the
* same BBIAS, so the width went from 21 to 18.6 um to hold the current.
xampp OUTP GATEP VSS VSS sg13_lv_nmos w=18.6u l=0.13u ng=12  ; 1.17 mA each side at rest, 12 wide fingers for short gate wiring
xampn OUTN GATEN VSS VSS sg13_lv_nmos w=18.6u l=0.13u ng=12  ; as xampp

* neutralization
* Cross caps near Cgd cancel the Miller conductance, which otherwise loads each tank node
* with about 1.2 kohm.
xneutp GATEP OUTN cap_cmim w=2.2u l=2.2u                   ; 7.3 fF, Cgd plus the drawn 3.3 fF gate-drain coupling
xneutn GATEN OUTP cap_cmim w=2.2u l=2.2u                   ; as xneutp

* drain loads
xloadp VDD OUTP VSS rppd w=4u l=5.15u b=0                  ; 360 ohm, the 27 um stage's gain at 0.78 of its current
xloadn VDD OUTN VSS rppd w=4u l=5.15u b=0                  ; as xloadp

.ends sneld_buffer
