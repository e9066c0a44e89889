* Sneld output buffer

.subckt sneld_buffer TANKP TANKN BBIAS OUTP OUTN VDD VSS

* differential pair on the tank
* The gates sit on the tank at VDD, so no coupling MIM divides the swing and no bias
* resistor has to settle on wake. Every locked tank swing switches the pair hard, and the
* off device's gate barely loads its tank node.
xampp OUTP TANKN SOURCE VSS sg13_lv_nmos w=10u l=0.13u ng=4    ; 17.5 fF on each tank node for 374 mV at ss_hot, 2.5 um fingers for current per micron
xampn OUTN TANKP SOURCE VSS sg13_lv_nmos w=10u l=0.13u ng=4    ; as xampp

* tail
* The pair's gate-source voltage leaves the tail little drain voltage, so it runs near the
* edge of saturation and its width sets the current as much as BBIAS does.
xtail SOURCE BBIAS VSS VSS sg13_lv_nmos w=54u l=0.13u ng=18    ; about 2 mA at ss_hot, 3 um fingers; at 60 um the pair's gate-source reached 1.63 V at tt

* neutralization
* Each cross cap carries the opposite tank's phase onto the output, so that the pair's
* gate-drain capacitance no longer shows as loss on the tank.
xneutp TANKN OUTN cap_cmim w=1.15u l=1.15u                     ; 2 fF, just above the kit's least MIM area of 1.3 um2
xneutn TANKP OUTP cap_cmim w=1.15u l=1.15u                     ; as xneutp

* drain loads
xloadp VDD OUTP VSS rppd w=4u l=4u b=0                         ; 280 ohm, keeps the drain and so the common source high enough for 1.6 V of gate-source at tt
xloadn VDD OUTN VSS rppd w=4u l=4u b=0                         ; as xloadp

.ends sneld_buffer
