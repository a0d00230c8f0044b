* Jiaro array bench: one ring with its fifteen latches, every decision against the sign of its pair
.include ../circuits/jiaro_core.sp
.include ../circuits/jiaro_latches.sp
.include bias_clock.sp

* The drawn core (signoff simulates its extraction) runs both rings from one input, and the main
* ring drives the real latch array. The half ring runs without latch loads, because only the main
* array is judged and the two rings share nothing but the 1 ohm supply source.
* The rings start from alternating levels whose high level is the input, which leaves vreg about
* 50 mV high when they are let go, and it settles within 1 mV in 8 clocks. Decisions are judged
* over the 16 clocks after that, so that the pairs cross at the levels of the settled ring.
.param vin=0.95 skip=8 clocks=16
.csparam skip={skip} clocks={clocks} fclk={fclk} supply={vdd}

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

* both buffers take the input, through 50 ohm each
vinput vin_drive 0 {vin}
rinput vin_drive vin 50
rinhalf vin_drive vhalf 50

xcore vdd_pin 0 vin vhalf vreg_main vreg_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

* the real latch array, clock buffer included, on the main ring
xlatches vdd_pin 0 clk
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 jiaro_latches

* wire to the engine on every output and the clock spine, as in jiaro_pair
xwire_clk clk 0 cparasitic c=30f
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

* both rings start from alternating levels
.ic v(ph_main0)=0 v(ph_main1)={vin} v(ph_main2)=0 v(ph_main3)={vin} v(ph_main4)=0 v(ph_main5)={vin}
+ v(ph_main6)=0 v(ph_main7)={vin} v(ph_main8)=0 v(ph_main9)={vin} v(ph_main10)=0 v(ph_main11)={vin}
+ v(ph_main12)=0 v(ph_main13)={vin} v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)={vin} v(ph_half2)=0
+ v(ph_half3)={vin} v(ph_half4)=0 v(ph_half5)={vin} v(ph_half6)=0 v(ph_half7)={vin} v(ph_half8)=0
+ v(ph_half9)={vin} v(ph_half10)=0 v(ph_half11)={vin} v(ph_half12)=0 v(ph_half13)={vin}
+ v(ph_half14)=0

* decisions and phases are compared within one run, so a looser tolerance serves
.option reltol=1e-3

.save v(clk) v(vreg_main) v(ph_main0) v(ph_main1) v(ph_main2) v(ph_main3) v(ph_main4) v(ph_main5) v(ph_main6) v(ph_main7) v(ph_main8) v(ph_main9) v(ph_main10) v(ph_main11) v(ph_main12) v(ph_main13) v(ph_main14)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
.control
let period = 1 / fclk
let stop = (skip + clocks + 1) * period + 0.1e-9
tran 10p $&stop
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk) v(vreg_main) v(ph_main0) v(ph_main1) v(ph_main2) v(ph_main3) v(ph_main4) v(ph_main5) v(ph_main6) v(ph_main7) v(ph_main8) v(ph_main9) v(ph_main10) v(ph_main11) v(ph_main12) v(ph_main13) v(ph_main14) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
* the clock's first rising edge is at 0.1 ns, as in bias_clock.sp
echo "edge_start 0.1e-9" > array.events
echo "period $&period" >> array.events
echo "skip $&skip" >> array.events
echo "count $&clocks" >> array.events
echo "supply $&supply" >> array.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
