* Tuning bank and varactor pair

.subckt tuning TANKP TANKN VTUNE B1 B0 VDD VSS

* band gate drive
xinv0p g0 B0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static, twice the NMOS for a centred trip
xinv0n g0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; static, smallest practical
xinv1p g1 B1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    ; as band 0
xinv1n g1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as band 0

* floating node bias
* The off level is the bit less one body-affected NMOS drop (about 1.17 V at 1.32 V),
* held by the follower against the sink's leakage. A bias at the full bit level puts
* 1.66 V on the switch's gate-drain when the coupled tank swing peaks.
xfollow0 bias0 B0 VDD VSS sg13_lv_nmos w=0.15u l=1u ng=1  ; long and narrow, sets the 0.15 V drop
xsink0 bias0 g0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    ; leakage ratio against the follower
xfollow1 bias1 B1 VDD VSS sg13_lv_nmos w=0.15u l=1u ng=1  ; as band 0
xsink1 bias1 g1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    ; as band 0

* band 0, one unit
xc0p TANKP p0 cap_cmim w=4.75u l=4.75u                     ; 34 fF for a 21 fF step per node
xc0n TANKN n0 cap_cmim w=4.75u l=4.75u                     ; as TANKP side
xs0 p0 g0 n0 VSS sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1 ; step Q 17 at tt against 15 fF off per node, wider costs band 3's top
xr0p p0 bias0 VSS rppd w=0.5u l=40u b=0                     ; 20 kohm, small against the off unit's loss
xr0n n0 bias0 VSS rppd w=0.5u l=40u b=0                     ; as TANKP side

* band 1, two units
xc1pa TANKP p1a cap_cmim w=4.75u l=4.75u                    ; as band 0
xc1na TANKN n1a cap_cmim w=4.75u l=4.75u                    ; as band 0
xs1a p1a g1 n1a VSS sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1 ; as band 0
xr1pa p1a bias1 VSS rppd w=0.5u l=40u b=0                    ; as band 0
xr1na n1a bias1 VSS rppd w=0.5u l=40u b=0                    ; as band 0
xc1pb TANKP p1b cap_cmim w=4.75u l=4.75u                    ; as band 0
xc1nb TANKN n1b cap_cmim w=4.75u l=4.75u                    ; as band 0
xs1b p1b g1 n1b VSS sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1 ; as band 0
xr1pb p1b bias1 VSS rppd w=0.5u l=40u b=0                    ; as band 0
xr1nb n1b bias1 VSS rppd w=0.5u l=40u b=0                    ; as band 0

* varactor, TANKP side
* Every 1.4 um gate is an instance of its own because the RF model puts a fixed gate
* resistance on each instance. Long gates lose Q to the channel, short ones lose ratio.
* The 0.15 um gate halves the 0.2 um gate's loss at ss_hot, which band 0 needs to start
* with margin, and the extra width keeps band 0's capacitance.
xvp1 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp2 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp3 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp4 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp5 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp6 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp7 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp8 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp9 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp10 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp11 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp12 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvp13 VTUNE TANKP VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span

* varactor, TANKN side
xvn1 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn2 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn3 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn4 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn5 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn6 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn7 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn8 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn9 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn10 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn11 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn12 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span
xvn13 VTUNE TANKN VTUNE VSS sg13_lv_nmos w=1.4u l=0.15u ng=1 rfmode=1 ; 1/13 of the 29 fF span

* tuning line decoupling
* The varactors draw a common 2f current from VTUNE. 150 fF let it ripple 0.8 V at ff_hot
* and 1.2 pF still 21 to 28 mV, so the line gets 2 pF.
xcdec VTUNE VSS cap_cmim w=36.5u l=36.5u                    ; 2.0 pF, under 30 mV of 2f ripple

.ends tuning
