* Sneld tail and buffer bias

.subckt sneld_bias IBIAS EN B1 B0 TAIL BBIAS VDD VSS

* enable buffer
* The first inverter drives the small gates; the second drives the tail's drain switch.
xinvp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1             ; drives the second inverter and three small gates
xinvn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1             ; half the PMOS width, near equal edges
xdrvp ENI ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8           ; charges the switch's 0.55 pF gate in about 65 ps
xdrvn ENI ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4            ; half the PMOS width

* reference diode and tail mirror
* One 3 um by 0.5 um finger is the unit of both sides. At ss_hot the free-running pair holds
* TAIL near 0.29 V, where 2 um units gave 3.64 mA of the 4.0 mA that their ratio reaches.
* 3 um units lower the gate line from 0.60 to 0.53 V and give 3.77 mA there. 4 um units give
* more, but at ff_hot their ratio puts 4.16 mA through band 3's 36x against its 4.1 mA bound.
* At 0.5 um the length error (2 nm sigma) costs 0.4% of current. The diode's 3 um2 gives
* about 2.3 mV of threshold sigma, but the wider units run at a higher gm/ID, so the ratio
* keeps about 1.5% sigma against the 2% budget.
* The diode holds the gate line at its bias while EN is low, as long as IBIAS flows, so
* waking does not charge the tail's 2.2 pF of gate from 90 uA.
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2       ; 2 units, 15 uA/um at 90 uA
xtail TD IBIAS VSS VSS sg13_lv_nmos w=216u l=0.5u ng=72       ; 72 units, 36x, 3.85 mA with the trim at ss_hot's locked 0.323 V
xtrim TD3 IBIAS VSS VSS sg13_lv_nmos w=72u l=0.5u ng=24        ; 24 units, 12x, on in bands 0 to 2: 48x in all, 5.36 mA at ff_hot

* tail drain switches
* Cut at the drain, the tail's source stays grounded and its gate line stays at its bias,
* so the current is back within 50 ps of EN. A cut at the source lets the source float up
* while asleep, and closing it pulls the gate line 0.2 V down through Cgs (3.5 ns to 82%).
xtsw TAIL ENI TD VSS sg13_lv_nmos w=108u l=0.13u ng=36         ; 19 ohm, about 55 mV at ss_hot; 144 um of cuts leak about 0.9 uA at ff_hot, asleep
xtsw3 TAIL ENT TD3 VSS sg13_lv_nmos w=36u l=0.13u ng=12       ; a third of xtsw for a third of its current, the same drop

* band-3 trim
* Band 3 has the least capacitance and so the largest tank resistance and swing. At -40 C
* and 1.32 V its 43.5 GHz point put 1.68 V across the pair with the full 48x tail, so the
* trim section turns off in band 3 (B1 and B0 high) and leaves 36x.
xnb3p1 NB3 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1            ; static CMOS NAND of the band bits, no speed need
xnb3p0 NB3 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1            ; as xnb3p1
xnb3n1 NB3 B1 NB3S VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; series pair at the PMOS width
xantb1 VSS B1 dantenna w=0.78u l=0.78u                          ; kit default, B1 meets only gates at the end of a long Metal4 feed from its pin
xnb3n0 NB3S B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; as xnb3n1
xantb0 VSS B0 dantenna w=0.78u l=0.78u                          ; as xantb1, for the B0 feed
xentp1 ENTB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1           ; NAND of EN and NB3, drives the trim driver
xentp0 ENTB NB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1          ; as xentp1
xentn1 ENTB EN ENTS VSS sg13_lv_nmos w=2u l=0.13u ng=1          ; series pair twice the PMOS width
xentn0 ENTS NB3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1          ; as xentn1
xtdrvp ENT ENTB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3          ; charges xtsw3's 0.17 pF gate in about 70 ps
xtdrvn ENT ENTB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2          ; half the PMOS width

* buffer bias branch
* The buffer gates hang on BBIAS through their bias resistors, about 0.5 pF in all, so BBIAS
* has its own diode fed by a PMOS mirror. EN opens the mirror's input branch and lifts its
* gate line, so a sleeping macro draws nothing from VDD here while IBIAS stays on.
xcopyen PGATE EN COPY VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; 90 uA at under 50 mV drop, keeps xcopy saturated at ss_cold
xcopy COPY IBIAS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2         ; the diode's own 2 units, 90 uA, about 1.7% sigma against it
xpoff PGATE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1        ; holds the mirror off in power-down
xpref PGATE PGATE VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4       ; 4 um by 0.5 um units, 5.6 uA/um, 0.8 mV of threshold sigma
xpout BBIAS PGATE VDD VDD sg13_lv_pmos w=88u l=0.5u ng=22      ; 5.5x the same units, 500 uA into the buffer diode
xbdiode BBIAS BBIAS VSS VSS sg13_lv_nmos w=9u l=0.13u ng=12    ; the amplifiers' 0.75 um finger and 56 uA/um, 1.2 um2 for 2.5% sigma
xbpull BBIAS ENB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4        ; holds BBIAS near 40 mV against the 500 uA

.ends sneld_bias
