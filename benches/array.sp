* Jiaro array bench: one ring with its fifteen latches, every decision against the sign of its pair
.include ../circuits/jiaro_core.sp
.include ../circuits/jiaro_latches.sp
.include jiaro_phase_load.sp
.include bias_clock.sp

* The drawn core (signoff simulates its extraction) runs both rings from one input; the main ring
* drives the real latch array and the half ring the latch input replicas, as in benches/vco.sp.
* Decisions are judged over 16 clocks from the fourth on (9.5 ns): the rings start from alternating
* levels and travel within a few ns, and vreg need not have settled, since each decision is compared
* with the phases of its own clock. 32 clocks cost 741 s of CPU at tt on a loaded machine, 16 cost
* 450 to 500 s at slow: the row's five samples take about 40 CPU-minutes, more than CI allows.
.param vin=0.95 skip=3 clocks=16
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

* latch input replicas on the half ring
xload_half vdd_pin 0 clk ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_phase_load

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

* both rings start from alternating levels, as in benches/whole.sp
.ic v(ph_main0)=0 v(ph_main1)=0.7 v(ph_main2)=0 v(ph_main3)=0.7 v(ph_main4)=0 v(ph_main5)=0.7
+ v(ph_main6)=0 v(ph_main7)=0.7 v(ph_main8)=0 v(ph_main9)=0.7 v(ph_main10)=0 v(ph_main11)=0.7
+ v(ph_main12)=0 v(ph_main13)=0.7 v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)=0.7 v(ph_half2)=0
+ v(ph_half3)=0.7 v(ph_half4)=0 v(ph_half5)=0.7 v(ph_half6)=0 v(ph_half7)=0.7 v(ph_half8)=0
+ v(ph_half9)=0.7 v(ph_half10)=0 v(ph_half11)=0.7 v(ph_half12)=0 v(ph_half13)=0.7 v(ph_half14)=0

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
.endc
.end
