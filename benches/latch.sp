* Jiaro latch bench: one phase latch deciding 1 mV at both ring crossings, among fifteen on one clock

* Adjacent ring phases cross near the rails, not at mid-swing: a lone ring on a fixed vreg of 0.75
* and 0.95 V crossed at 5 to 15 % and 86 to 94 % of vreg at tt, slow and fast, highest at 0.863 V.
* Each crossing gets one short staircase, one step per clock: -9, -3, -1, +1, +1, +3, +9, -1, -1
* times step. Every sign repeats, so a latch that toggles or holds its last decision fails; q rises
* after -1 to +1 and falls after +9 to -1, which times 1 mV of either sign against the other's history.
.param cm_high={0.91*vin_max} cm_low={0.09*vin_max} step=1m spread=50m
.param t_edge=0.1n r_ring=500 c_ring=130f
.param period={1/fclk} half={0.5/fclk}
.csparam t_edge={t_edge} period={period} cm_high={cm_high} cm_low={cm_low} supply={vdd} step={step}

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

* Common mode and input, changed 50 ps after each falling clock edge, half a period before the
* decision they are for: edges 0 to 8 at the upper crossing, 9 to 17 at the lower one.
vcommon common 0 pwl(0 {cm_high} {t_edge+8*period+half} {cm_high}
+ {t_edge+8*period+half+50p} {cm_low})
vdiffp drive_p common pwl(0 {-9*step/2} {t_edge+half} {-9*step/2} {t_edge+half+50p} {-3*step/2}
+ {t_edge+1*period+half} {-3*step/2} {t_edge+1*period+half+50p} {-step/2}
+ {t_edge+2*period+half} {-step/2} {t_edge+2*period+half+50p} {step/2}
+ {t_edge+4*period+half} {step/2} {t_edge+4*period+half+50p} {3*step/2}
+ {t_edge+5*period+half} {3*step/2} {t_edge+5*period+half+50p} {9*step/2}
+ {t_edge+6*period+half} {9*step/2} {t_edge+6*period+half+50p} {-step/2}
+ {t_edge+8*period+half} {-step/2} {t_edge+8*period+half+50p} {-9*step/2}
+ {t_edge+9*period+half} {-9*step/2} {t_edge+9*period+half+50p} {-3*step/2}
+ {t_edge+10*period+half} {-3*step/2} {t_edge+10*period+half+50p} {-step/2}
+ {t_edge+11*period+half} {-step/2} {t_edge+11*period+half+50p} {step/2}
+ {t_edge+13*period+half} {step/2} {t_edge+13*period+half+50p} {3*step/2}
+ {t_edge+14*period+half} {3*step/2} {t_edge+14*period+half+50p} {9*step/2}
+ {t_edge+15*period+half} {9*step/2} {t_edge+15*period+half+50p} {-step/2})
vdiffm drive_m common pwl(0 {9*step/2} {t_edge+half} {9*step/2} {t_edge+half+50p} {3*step/2}
+ {t_edge+1*period+half} {3*step/2} {t_edge+1*period+half+50p} {step/2}
+ {t_edge+2*period+half} {step/2} {t_edge+2*period+half+50p} {-step/2}
+ {t_edge+4*period+half} {-step/2} {t_edge+4*period+half+50p} {-3*step/2}
+ {t_edge+5*period+half} {-3*step/2} {t_edge+5*period+half+50p} {-9*step/2}
+ {t_edge+6*period+half} {-9*step/2} {t_edge+6*period+half+50p} {step/2}
+ {t_edge+8*period+half} {step/2} {t_edge+8*period+half+50p} {9*step/2}
+ {t_edge+9*period+half} {9*step/2} {t_edge+9*period+half+50p} {3*step/2}
+ {t_edge+10*period+half} {3*step/2} {t_edge+10*period+half+50p} {step/2}
+ {t_edge+11*period+half} {step/2} {t_edge+11*period+half+50p} {-step/2}
+ {t_edge+13*period+half} {-step/2} {t_edge+13*period+half+50p} {-3*step/2}
+ {t_edge+14*period+half} {-3*step/2} {t_edge+14*period+half+50p} {-9*step/2}
+ {t_edge+15*period+half} {-9*step/2} {t_edge+15*period+half+50p} {step/2})

* Both inputs of the latch under test are ring nodes: 130 fF behind 500 ohm, a time constant of
* about one stage delay. Each of them also feeds its neighbour latch, as in the array. An unloaded
* copy of each network gives the input without the latches, so the difference is their kickback.
rring_p drive_p ph0 {r_ring}
cring_p ph0 0 {c_ring}
rring_m drive_m ph1 {r_ring}
cring_m ph1 0 {c_ring}
rfree_p drive_p free_p {r_ring}
cfree_p free_p 0 {c_ring}
rfree_m drive_m free_m {r_ring}
cfree_m free_m 0 {c_ring}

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

* The latch under test and both its neighbours, which share its inputs. Latches 2 to 13 see 100 mV
* of alternating sign and only load the clock and the supply: two instances of six each (m=6) stand
* for them, which gave the same clock edge and decisions as twelve at tt, at a third of the CPU time.
xl0 vdd_latch 0 clkl ph0 ph1 q0 jiaro_strongarm
xl1 vdd_pin 0 clkl ph1 ph2 q1 jiaro_strongarm
xl2 vdd_pin 0 clkl ph2 ph3 q2 jiaro_strongarm m=6
xl3 vdd_pin 0 clkl ph3 ph4 q3 jiaro_strongarm m=6
xl14 vdd_pin 0 clkl ph14 ph0 q14 jiaro_strongarm

* wire to the engine on every output, as in jiaro_pair (six each on q2 and q3)
xwire_q0 q0 0 cparasitic c=4f
xwire_q1 q1 0 cparasitic c=4f
xwire_q2 q2 0 cparasitic c=24f
xwire_q3 q3 0 cparasitic c=24f
xwire_q14 q14 0 cparasitic c=4f

* decision times at slow were the same to 1 ps with reltol 1e-3 and 1e-4 (0.592 ns)
.option reltol=1e-3

.save v(clkl) v(q0) v(ph0) v(ph1) v(free_p) v(free_m) i(vlatch)
.control
let stop = t_edge + 18 * period
tran 5p $&stop
let supply_current = -i(vlatch)
let kick_p = v(ph0) - v(free_p)
let kick_m = v(ph1) - v(free_m)
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(clkl) v(q0) v(ph0) v(ph1) supply_current kick_p kick_m
* one line per clock edge: its sign (+1 when ph0 is above ph1), input and common mode
echo "edge_start $&t_edge" > latch.events
echo "period $&period" >> latch.events
echo "count 18" >> latch.events
echo "supply $&supply" >> latch.events
echo "step $&step" >> latch.events
echo "sign0 -1" >> latch.events
echo "input0 -9" >> latch.events
echo "common0 $&cm_high" >> latch.events
echo "sign1 -1" >> latch.events
echo "input1 -3" >> latch.events
echo "common1 $&cm_high" >> latch.events
echo "sign2 -1" >> latch.events
echo "input2 -1" >> latch.events
echo "common2 $&cm_high" >> latch.events
echo "sign3 1" >> latch.events
echo "input3 1" >> latch.events
echo "common3 $&cm_high" >> latch.events
echo "sign4 1" >> latch.events
echo "input4 1" >> latch.events
echo "common4 $&cm_high" >> latch.events
echo "sign5 1" >> latch.events
echo "input5 3" >> latch.events
echo "common5 $&cm_high" >> latch.events
echo "sign6 1" >> latch.events
echo "input6 9" >> latch.events
echo "common6 $&cm_high" >> latch.events
echo "sign7 -1" >> latch.events
echo "input7 -1" >> latch.events
echo "common7 $&cm_high" >> latch.events
echo "sign8 -1" >> latch.events
echo "input8 -1" >> latch.events
echo "common8 $&cm_high" >> latch.events
echo "sign9 -1" >> latch.events
echo "input9 -9" >> latch.events
echo "common9 $&cm_low" >> latch.events
echo "sign10 -1" >> latch.events
echo "input10 -3" >> latch.events
echo "common10 $&cm_low" >> latch.events
echo "sign11 -1" >> latch.events
echo "input11 -1" >> latch.events
echo "common11 $&cm_low" >> latch.events
echo "sign12 1" >> latch.events
echo "input12 1" >> latch.events
echo "common12 $&cm_low" >> latch.events
echo "sign13 1" >> latch.events
echo "input13 1" >> latch.events
echo "common13 $&cm_low" >> latch.events
echo "sign14 1" >> latch.events
echo "input14 3" >> latch.events
echo "common14 $&cm_low" >> latch.events
echo "sign15 1" >> latch.events
echo "input15 9" >> latch.events
echo "common15 $&cm_low" >> latch.events
echo "sign16 -1" >> latch.events
echo "input16 -1" >> latch.events
echo "common16 $&cm_low" >> latch.events
echo "sign17 -1" >> latch.events
echo "input17 -1" >> latch.events
echo "common17 $&cm_low" >> latch.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
