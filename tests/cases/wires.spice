* wiring case, one device of each kind, diffusions written in either order
.subckt sneld_core TANKP TANKN TAIL GATE VTUNE B1 B0 VDD VSS
XM1 TANKN GATE TANKP VSS sg13_lv_nmos m=22 l=0.13u w=2u
XM2 TAIL TANKN TANKP VSS sg13_lv_nmos m=12 l=0.13u rfmode=1 w=2u
XM3 TANKN TANKP TAIL VSS sg13_lv_nmos m=12 l=0.13u rfmode=1 w=2u
XM4 TAIL TAIL TAIL VSS sg13_lv_nmos m=4 l=0.13u w=2u
XM5 VTUNE TANKP VTUNE VSS sg13_lv_nmos m=13 l=0.15u rfmode=1 w=1.4u
XM6 VTUNE TANKN VTUNE VSS sg13_lv_nmos m=13 l=0.15u rfmode=1 w=1.4u
X7 TANKP p0 cap_cmim l=4.75u w=4.75u
X8 TANKN n0 cap_cmim l=4.75u w=4.75u
XM9 n0 g0 p0 VSS sg13_lv_nmos m=18 l=0.13u rfmode=1 w=2u
X10 p0 bias0 VSS rppd l=40u w=0.5u b=0
X11 TANKP p1 cap_cmim l=4.75u w=4.75u
X12 TANKN n1 cap_cmim l=4.75u w=4.75u
XM13 p1 g1 n1 VSS sg13_lv_nmos m=18 l=0.13u rfmode=1 w=2u
X14 TANKP p2 cap_cmim l=4.75u w=4.75u
X15 TANKN n2 cap_cmim l=4.75u w=4.75u
XM16 n2 g1 p2 VSS sg13_lv_nmos m=18 l=0.13u rfmode=1
+ w=2u
XM17 g0 B0 VSS VSS sg13_lv_nmos m=1 l=0.13u w=0.3u
X18 VTUNE VSS cap_cmim l=36.5u w=36.5u
C0 TANKP TANKN 10f
C1 p0 VSS 3f
.ends sneld_core
