* Sneld output buffer

.subckt sneld_buffer TANKP TANKN BBIAS OUTP OUTN VDD VSS

* differential pair on the tank
* The gates sit on the tank at VDD, so no coupling MIM divides the swing and no bias
* resistor has to settle on wake. The pair is switched hard by every locked tank swing,
* so the tank sees about half the gate capacitance of the former common-source stage.
xampp OUTP TANKN SOURCE VSS sg13_lv_nmos w=10u l=0.13u ng=4    ; 17.5 fF on each tank node for 374 mV at ss_hot, 2.5 um fingers for current per micron
xampn OUTN TANKP SOURCE VSS sg13_lv_nmos w=10u l=0.13u ng=4    ; as xampp

* tail
* BBIAS comes from the bias's diode of 0.75 um fingers at 56 uA/um. The pair's gate-source
* voltage leaves the tail about 0.3 V at ss_hot, so it sits near the edge of saturation.
xtail SOURCE BBIAS VSS VSS sg13_lv_nmos w=60u l=0.13u ng=20    ; 2.2 mA at ss_hot, 3 um fingers; 0.33 uA asleep at ff_hot
* neutralization
* Each cross cap carries the opposite tank's phase onto the output, so that the pair's
* gate-drain capacitance no longer shows as loss on the tank.
xneutp TANKN OUTN cap_cmim w=1.15u l=1.15u                     ; 2 fF, just above the kit's 1.3 um2 least MIM area, near the pair's Cgd
xneutn TANKP OUTP cap_cmim w=1.15u l=1.15u                     ; as xneutp

* drain loads
xloadp VDD OUTP VSS rppd w=4u l=5.15u b=0                      ; 360 ohm, 0.4 V drop at ss_hot leaves the pair out of deep triode
xloadn VDD OUTN VSS rppd w=4u l=5.15u b=0                      ; as xloadp

.ends sneld_buffer
