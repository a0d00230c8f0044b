* jiaro ring oscillator, 15 stages on vreg

.subckt jiaro_ring vreg vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14

* Minimum length on purpose. The nmos threshold is highest there, which gives the steepest f(vreg)
* and keeps the span above 1.4 at the fast corner.
* The 4u x 4u mim trim on each phase brings the node to about 130 fF and f(0.85 V) to 565 MHz at tt.

xmp0 ph0 ph14 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn0 ph0 ph14 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc0 ph0 vss cap_cmim w=4u l=4u

xmp1 ph1 ph0 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn1 ph1 ph0 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc1 ph1 vss cap_cmim w=4u l=4u

xmp2 ph2 ph1 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn2 ph2 ph1 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc2 ph2 vss cap_cmim w=4u l=4u

xmp3 ph3 ph2 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn3 ph3 ph2 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc3 ph3 vss cap_cmim w=4u l=4u

xmp4 ph4 ph3 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn4 ph4 ph3 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc4 ph4 vss cap_cmim w=4u l=4u

xmp5 ph5 ph4 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn5 ph5 ph4 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc5 ph5 vss cap_cmim w=4u l=4u

xmp6 ph6 ph5 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn6 ph6 ph5 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc6 ph6 vss cap_cmim w=4u l=4u

xmp7 ph7 ph6 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn7 ph7 ph6 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc7 ph7 vss cap_cmim w=4u l=4u

xmp8 ph8 ph7 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn8 ph8 ph7 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc8 ph8 vss cap_cmim w=4u l=4u

xmp9 ph9 ph8 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn9 ph9 ph8 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc9 ph9 vss cap_cmim w=4u l=4u

xmp10 ph10 ph9 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn10 ph10 ph9 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc10 ph10 vss cap_cmim w=4u l=4u

xmp11 ph11 ph10 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn11 ph11 ph10 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc11 ph11 vss cap_cmim w=4u l=4u

xmp12 ph12 ph11 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn12 ph12 ph11 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc12 ph12 vss cap_cmim w=4u l=4u

xmp13 ph13 ph12 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn13 ph13 ph12 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc13 ph13 vss cap_cmim w=4u l=4u

xmp14 ph14 ph13 vreg vreg sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xmn14 ph14 ph13 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
xc14 ph14 vss cap_cmim w=4u l=4u

.ends jiaro_ring
