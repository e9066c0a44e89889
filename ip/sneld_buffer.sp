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
xampp OUTP GATEP VSS VSS sg13_lv_nmos w=21u l=0.13u ng=28  ; 18 um/mA from the BBIAS diode, 1.17 mA each side at rest
xampn OUTN GATEN VSS VSS sg13_lv_nmos w=21u l=0.13u ng=28  ; as xampp

* neutralization
* Cross caps near Cgd cancel the Miller conductance, which otherwise loads each tank node
* with about 1.2 kohm.
xneutp GATEP OUTN cap_cmim w=1.95u l=1.95u                 ; 5.7 fF, the 7 fF of the 27 um stage scaled to 21 um
xneutn GATEN OUTP cap_cmim w=1.95u l=1.95u                 ; as xneutp

* drain loads
xloadp VDD OUTP VSS rppd w=4u l=5.15u b=0                  ; 360 ohm, the 27 um stage's gain at 0.78 of its current
xloadn VDD OUTN VSS rppd w=4u l=5.15u b=0                  ; as xloadp

.ends sneld_buffer
