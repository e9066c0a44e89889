* Sneld tail and buffer bias

.subckt sneld_bias IBIAS EN TAIL BBIAS VDD VSS

* enable inverter
xinvp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1            ; drives five small gates, no speed need
xinvn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; minimum useful width

* reference diode
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2    ; 67 uA/um at 100 uA, gm/ID 6.5 from the own L=0.13 sweep

* tail gate line
xtgn IBIAS EN TGATE VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; weak near a 0.8 V line, the PMOS half carries it
xtgp IBIAS ENB TGATE VDD sg13_lv_pmos w=6u l=0.13u ng=4        ; wide enough that the line settles on the diode, not on the switch
xtpull TGATE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; discharges 150 fF well inside the sleep bench
xtfilt TGATE VSS cap_cmim w=6u l=6u                            ; 55 fF, about 150 fF with the tail gate, slews in 1.2 ns on 90 uA
xtail TAIL TGATE VSS VSS sg13_lv_nmos w=66u l=0.13u ng=88      ; 44x the diode, 0.91 of the ratio at a 0.5 V drain gives 4.0 mA

* buffer bias branch
* The buffer gates hang on BBIAS through their bias resistors, about 0.5 pF in all. Charging
* that from the reference diode would hold the tail line well past 4 ns, so BBIAS has its own
* diode fed by a PMOS mirror. EN opens the mirror's input branch and lifts its gate line, so
* a sleeping macro draws nothing from VDD here while IBIAS stays on.
xcopyen PGATE EN COPY VSS sg13_lv_nmos w=2u l=0.13u ng=2       ; 50 uA at under 50 mV drop, keeps xcopy saturated at ss_cold
xcopy COPY IBIAS VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1     ; half the diode, 50 uA
xpoff PGATE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1        ; holds the mirror off in power-down
xpref PGATE PGATE VDD VDD sg13_lv_pmos w=12u l=0.25u ng=2      ; 4 uA/um, leaves 0.29 V for the output at ss_cold
xpout BBIAS PGATE VDD VDD sg13_lv_pmos w=30u l=0.25u ng=5      ; 2.5x, 125 uA into the buffer diode
xbdiode BBIAS BBIAS VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=3  ; 56 uA/um, so the buffer takes 18 um per mA
xbpull BBIAS ENB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2        ; holds BBIAS near 30 mV against the 125 uA

* wire load estimates
ctwire TGATE VSS 2f
cbwire BBIAS VSS 3f

.ends sneld_bias
