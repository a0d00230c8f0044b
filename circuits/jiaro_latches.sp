* jiaro latch array, one latch per ring phase

.subckt jiaro_latches vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14

* clock buffer, sized for about 50 ps edges into the 15 latches
xmb1p clkm clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmb1n clkm clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb2p clkl clkm vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmb2n clkl clkm vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* latch k compares ph[k] with ph[k+1]
xl0 vdd vss clkl ph0 ph1 q0 jiaro_strongarm
xl1 vdd vss clkl ph1 ph2 q1 jiaro_strongarm
xl2 vdd vss clkl ph2 ph3 q2 jiaro_strongarm
xl3 vdd vss clkl ph3 ph4 q3 jiaro_strongarm
xl4 vdd vss clkl ph4 ph5 q4 jiaro_strongarm
xl5 vdd vss clkl ph5 ph6 q5 jiaro_strongarm
xl6 vdd vss clkl ph6 ph7 q6 jiaro_strongarm
xl7 vdd vss clkl ph7 ph8 q7 jiaro_strongarm
xl8 vdd vss clkl ph8 ph9 q8 jiaro_strongarm
xl9 vdd vss clkl ph9 ph10 q9 jiaro_strongarm
xl10 vdd vss clkl ph10 ph11 q10 jiaro_strongarm
xl11 vdd vss clkl ph11 ph12 q11 jiaro_strongarm
xl12 vdd vss clkl ph12 ph13 q12 jiaro_strongarm
xl13 vdd vss clkl ph13 ph14 q13 jiaro_strongarm
xl14 vdd vss clkl ph14 ph0 q14 jiaro_strongarm

.ends jiaro_latches
