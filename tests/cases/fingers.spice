* three-finger pair half, a swapped finger and a dummy, written for the merge test
.subckt cell A B T VSS
X0 A B T VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X1 T B A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 A B T VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X3 T T T VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 A B T VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0 rfmode=1
X5 A T VSS rppd l=40u w=0.5u b=0
C0 A T 1.5f
.ends cell
