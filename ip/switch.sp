* Sneld injection switch

.subckt switch TANKP TANKN GATE VSS

* injection device
* Rests at VDD with the tank nodes dipping 0.5 V below it, so it conducts at 2f
* when either node is low. Sized for g2 of 1.25 mS at ss_cold from a locked run.
xinject TANKP GATE TANKN VSS sg13_lv_nmos w=10u l=0.13u ng=10  ; 1 um fingers, about 12 fF inverted gate

* wire load estimates
cgate GATE VSS 2f                                              ; short feed on the tank axis

.ends switch
