* Hand-made extraction: three nmos fingers drawn both ways round, a longer nmos on the same nets,
* a shorted dummy, two pmos fingers, a MIM cap and wire caps
.subckt pair d1 g1 s1 vss vdd
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.6p pd=3.5u as=0.5p ps=3u w=2u l=0.13u
X2 d1 g1 s1 vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u
+ w=2u l=0.13u
X3 d1 g1 s1 vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u
X5 vdd g1 d1 vdd sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=2.5u w=3u l=0.13u
X6 d1 g1 vdd vdd sg13_lv_pmos ad=0.4p pd=2.5u as=0.3p ps=2u w=3u l=0.13u
X7 d1 vss cap_cmim l=4u w=4u
C0 d1 vss 1.5f
C1 g1 s1 0.2f
.ends pair
