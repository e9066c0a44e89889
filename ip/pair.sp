* Sneld cross-coupled pair

.subckt pair TANKP TANKN TAIL VSS

* cross-coupled NMOS
* At 2 mA a side gm/ID 6 gives 78.5 uA/um and 12 mS, 2.4 times the tank loss of 400 ohm
* differential. Two-micron fingers keep the gate resistance below 20 ohm a side. The
* 4 mA tail gives 0.47 to 0.63 V of single-ended swing at tt, against at least 0.28 V
* needed at ss_hot with the switch's mean conductance on the tank.
xleft TANKP TANKN TAIL VSS sg13_lv_nmos w=24u l=0.13u ng=12   ; 2 mA at gm/ID 6, 78.5 uA/um
xright TANKN TANKP TAIL VSS sg13_lv_nmos w=24u l=0.13u ng=12  ; as xleft
.ends pair
