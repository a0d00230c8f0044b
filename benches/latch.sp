* Jiaro latch bench: one phase latch deciding 1 mV at both ring crossings, among fifteen on one clock

* Adjacent ring phases cross near the rails, not at mid-swing: a lone ring on a fixed vreg of 0.75
* and 0.95 V crossed at 5 to 15 % and 86 to 94 % of vreg at tt, slow and fast, highest at 0.863 V.
* That upper crossing leaves the PMOS input pair least overdrive, so the first edges are decided there.
.param cm_high={0.91*vin_max} cm_low={0.09*vin_max} step=1m spread=50m
.param t_edge=0.1n r_ring=500 c_ring=130f
.param period={1/fclk} half={0.5/fclk}
.csparam t_edge={t_edge} period={period} cm_high={cm_high} cm_low={cm_low} supply={vdd}

* supplies: the latch under test alone on vdd_latch, so its energy can be read
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
vlatch vdd_latch 0 {vdd}

* 320 MHz clock, 50 ps edges, 50 ohm source
vclock clk_drive 0 pulse(0 {vdd} {t_edge} 50p 50p {half-50p} {period})
rclock clk_drive clk 50

* clock buffer, the same devices as in jiaro_latches, into the same fifteen latches
xmb1p clkm clk vdd_pin vdd_pin sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmb1n clkm clk 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmb2p clkl clkm vdd_pin vdd_pin sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmb2n clkl clkm 0 0 sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* Common mode and the 1 mV input, changed at the falling clock edge before each decision.
* Edges 0 to 2 are decided at the upper crossing, edges 3 and 4 at the lower one.
vcommon common 0 pwl(0 {cm_high} {t_edge+2*period+half} {cm_high}
+ {t_edge+2*period+half+50p} {cm_low})
vdiffp drive_p common pwl(0 {-step/2} {t_edge+half} {-step/2} {t_edge+half+50p} {step/2}
+ {t_edge+period+half} {step/2} {t_edge+period+half+50p} {-step/2}
+ {t_edge+2*period+half} {-step/2} {t_edge+2*period+half+50p} {step/2}
+ {t_edge+3*period+half} {step/2} {t_edge+3*period+half+50p} {-step/2})
vdiffm drive_m common pwl(0 {step/2} {t_edge+half} {step/2} {t_edge+half+50p} {-step/2}
+ {t_edge+period+half} {-step/2} {t_edge+period+half+50p} {step/2}
+ {t_edge+2*period+half} {step/2} {t_edge+2*period+half+50p} {-step/2}
+ {t_edge+3*period+half} {-step/2} {t_edge+3*period+half+50p} {step/2})

* Both inputs of the latch under test are ring nodes: 130 fF behind 500 ohm, a time constant of
* about one stage delay. Each of them also feeds its neighbour latch, as in the array.
rring_p drive_p ph0 {r_ring}
cring_p ph0 0 {c_ring}
rring_m drive_m ph1 {r_ring}
cring_m ph1 0 {c_ring}

* the other phases sit 50 mV off the common mode, so their latches decide at once
vph2 ph2 common {-spread}
vph3 ph3 common {spread}
vph4 ph4 common {-spread}
vph5 ph5 common {spread}
vph6 ph6 common {-spread}
vph7 ph7 common {spread}
vph8 ph8 common {-spread}
vph9 ph9 common {spread}
vph10 ph10 common {-spread}
vph11 ph11 common {spread}
vph12 ph12 common {-spread}
vph13 ph13 common {spread}
vph14 ph14 common {-spread}

xl0 vdd_latch 0 clkl ph0 ph1 q0 jiaro_strongarm
xl1 vdd_pin 0 clkl ph1 ph2 q1 jiaro_strongarm
xl2 vdd_pin 0 clkl ph2 ph3 q2 jiaro_strongarm
xl3 vdd_pin 0 clkl ph3 ph4 q3 jiaro_strongarm
xl4 vdd_pin 0 clkl ph4 ph5 q4 jiaro_strongarm
xl5 vdd_pin 0 clkl ph5 ph6 q5 jiaro_strongarm
xl6 vdd_pin 0 clkl ph6 ph7 q6 jiaro_strongarm
xl7 vdd_pin 0 clkl ph7 ph8 q7 jiaro_strongarm
xl8 vdd_pin 0 clkl ph8 ph9 q8 jiaro_strongarm
xl9 vdd_pin 0 clkl ph9 ph10 q9 jiaro_strongarm
xl10 vdd_pin 0 clkl ph10 ph11 q10 jiaro_strongarm
xl11 vdd_pin 0 clkl ph11 ph12 q11 jiaro_strongarm
xl12 vdd_pin 0 clkl ph12 ph13 q12 jiaro_strongarm
xl13 vdd_pin 0 clkl ph13 ph14 q13 jiaro_strongarm
xl14 vdd_pin 0 clkl ph14 ph0 q14 jiaro_strongarm

* wire to the engine on every output, as in jiaro_pair
xwire_q0 q0 0 cparasitic c=4f
xwire_q1 q1 0 cparasitic c=4f
xwire_q2 q2 0 cparasitic c=4f
xwire_q3 q3 0 cparasitic c=4f
xwire_q4 q4 0 cparasitic c=4f
xwire_q5 q5 0 cparasitic c=4f
xwire_q6 q6 0 cparasitic c=4f
xwire_q7 q7 0 cparasitic c=4f
xwire_q8 q8 0 cparasitic c=4f
xwire_q9 q9 0 cparasitic c=4f
xwire_q10 q10 0 cparasitic c=4f
xwire_q11 q11 0 cparasitic c=4f
xwire_q12 q12 0 cparasitic c=4f
xwire_q13 q13 0 cparasitic c=4f
xwire_q14 q14 0 cparasitic c=4f

.save v(clkl) v(q0) v(ph0) v(ph1) i(vlatch)
.control
let stop = t_edge + 5 * period
tran 2p $&stop
let supply_current = -i(vlatch)
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(clkl) v(q0) v(ph0) v(ph1) supply_current
* one line per clock edge: its sign (+1 when ph0 is above ph1) and its common mode
echo "edge_start $&t_edge" > latch.events
echo "period $&period" >> latch.events
echo "count 5" >> latch.events
echo "supply $&supply" >> latch.events
echo "sign0 -1" >> latch.events
echo "sign1 1" >> latch.events
echo "sign2 -1" >> latch.events
echo "sign3 1" >> latch.events
echo "sign4 -1" >> latch.events
echo "common0 $&cm_high" >> latch.events
echo "common1 $&cm_high" >> latch.events
echo "common2 $&cm_high" >> latch.events
echo "common3 $&cm_low" >> latch.events
echo "common4 $&cm_low" >> latch.events
rusage time
.endc
.end
