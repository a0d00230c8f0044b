* Jiaro whole bench: both channels, latch arrays and the decoder in the loop
.include ../circuits/jiaro_pair.sp
.include ../circuits/jiaro_core.sp
.include ../circuits/jiaro_latches.sp

* Counts and ring edges are compared over the same decisions, so a level needs no settling after
* its 1 ns step. Its 20 samples hold the count's quantization to 1/20 LSB, and a level's difference
* from the first to 1/10 LSB at most. The first counts come 30 ns after reset, once the front end's
* pipeline holds decisions made after it. Every latch word is checked from the reset on.
.param t_reset=7.5n t_record=37.5n t_settle=1n t_first=103.5n t_level=69n level1=0.78 level2=0.85 level3=0.92
.csparam t_reset={t_reset} t_record={t_record} t_settle={t_settle} t_first={t_first} t_level={t_level}

* supply, bias, inputs and clock, each through its source impedance
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive ibias 20u
* staircase: the first level also holds the decoder's reset and acquisition
vinput vin_drive 0 pwl(0 {level1} {t_first} {level1} {t_first+1n} {level2}
+ {t_first+t_level} {level2} {t_first+t_level+1n} {level3})
rinput vin_drive vin 50
vcmsource vcm_drive 0 {vcm}
rcm vcm_drive vcm 50
vclock clk_drive 0 pulse(0 {vdd} 0.1n 50p 50p {0.5/fclk-50p} {1/fclk})
rclock clk_drive clk 50
vreset rst_drive 0 pwl(0 0 {t_reset} 0 {t_reset+50p} {vdd})
rreset rst_drive rst_n 50

xdut vdd_pin 0 vin vcm ibias clk q_main0 q_main1 q_main2 q_main3 q_main4 q_main5 q_main6 q_main7
+ q_main8 q_main9 q_main10 q_main11 q_main12 q_main13 q_main14 q_half0 q_half1 q_half2 q_half3
+ q_half4 q_half5 q_half6 q_half7 q_half8 q_half9 q_half10 q_half11 q_half12 q_half13 q_half14 jiaro_pair

* decoder: latch words in, counts out
* one threshold at mid-supply: a clock passing through an unknown band would be counted twice
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model frontend d_cosim(simulation="$ROOT/build/cosim/jiaro_cosim.so" delay=1e-12)
aclock [ clk rst_n q_half14 q_half13 q_half12 q_half11 q_half10 q_half9 q_half8 q_half7 q_half6
+ q_half5 q_half4 q_half3 q_half2 q_half1 q_half0 q_main14 q_main13 q_main12 q_main11 q_main10
+ q_main9 q_main8 q_main7 q_main6 q_main5 q_main4 q_main3 q_main2 q_main1 q_main0 ]
+ [ dclk drst dqh14 dqh13 dqh12 dqh11 dqh10 dqh9 dqh8 dqh7 dqh6 dqh5 dqh4 dqh3 dqh2 dqh1 dqh0
+ dqm14 dqm13 dqm12 dqm11 dqm10 dqm9 dqm8 dqm7 dqm6 dqm5 dqm4 dqm3 dqm2 dqm1 dqm0 ] to_logic
adecoder [ dclk drst dqh14 dqh13 dqh12 dqh11 dqh10 dqh9 dqh8 dqh7 dqh6 dqh5 dqh4 dqh3 dqh2 dqh1
+ dqh0 dqm14 dqm13 dqm12 dqm11 dqm10 dqm9 dqm8 dqm7 dqm6 dqm5 dqm4 dqm3 dqm2 dqm1 dqm0 ]
+ [ dvalid dslip_half dslip_main dch7 dch6 dch5 dch4 dch3 dch2 dch1 dch0 dcm7 dcm6 dcm5 dcm4
+ dcm3 dcm2 dcm1 dcm0 ] frontend
acounts [ dvalid dslip_half dslip_main dch7 dch6 dch5 dch4 dch3 dch2 dch1 dch0 dcm7 dcm6 dcm5
+ dcm4 dcm3 dcm2 dcm1 dcm0 ]
+ [ word_valid slip_half slip_main ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0 cm7 cm6 cm5 cm4 cm3 cm2 cm1
+ cm0 ] to_analog

* observables for the script
bcount_main count_main 0 v=1*v(cm0)+2*v(cm1)+4*v(cm2)+8*v(cm3)+16*v(cm4)+32*v(cm5)+64*v(cm6)-128*v(cm7)
bcount_half count_half 0 v=1*v(ch0)+2*v(ch1)+4*v(ch2)+8*v(ch3)+16*v(ch4)+32*v(ch5)+64*v(ch6)-128*v(ch7)
bpower supply_mw 0 v=1e3*(v(vdd_pin)*(-i(vsupply)) + 1.2*20e-6 + v(vin)*(-i(vinput)) + v(vcm)*(-i(vcmsource)))

* both rings start from alternating levels, the buffers from their operating point
.ic v(xdut.ph_main0)=0 v(xdut.ph_main1)=0.7 v(xdut.ph_main2)=0 v(xdut.ph_main3)=0.7
+ v(xdut.ph_main4)=0 v(xdut.ph_main5)=0.7 v(xdut.ph_main6)=0 v(xdut.ph_main7)=0.7 v(xdut.ph_main8)=0
+ v(xdut.ph_main9)=0.7 v(xdut.ph_main10)=0 v(xdut.ph_main11)=0.7 v(xdut.ph_main12)=0
+ v(xdut.ph_main13)=0.7 v(xdut.ph_main14)=0 v(xdut.ph_half0)=0 v(xdut.ph_half1)=0.7
+ v(xdut.ph_half2)=0 v(xdut.ph_half3)=0.7 v(xdut.ph_half4)=0 v(xdut.ph_half5)=0.7 v(xdut.ph_half6)=0
+ v(xdut.ph_half7)=0.7 v(xdut.ph_half8)=0 v(xdut.ph_half9)=0.7 v(xdut.ph_half10)=0
+ v(xdut.ph_half11)=0.7 v(xdut.ph_half12)=0 v(xdut.ph_half13)=0.7 v(xdut.ph_half14)=0

* Decisions and ring edges are compared within one run, so a looser tolerance serves. The
* trapezoidal rule is cheaper than gear here and moves the ring's period by 0.2 %, and KLU
* solves the same time points faster.
.option reltol=1e-3 method=trap klu

.save v(vin_drive) v(clk) v(count_main) v(count_half) v(supply_mw) v(xdut.vreg_main)
+ v(xdut.vreg_half) v(xdut.ph_main0) v(xdut.ph_main1) v(xdut.ph_main2) v(xdut.ph_main3)
+ v(xdut.ph_main4) v(xdut.ph_main5) v(xdut.ph_main6) v(xdut.ph_main7) v(xdut.ph_main8)
+ v(xdut.ph_main9) v(xdut.ph_main10) v(xdut.ph_main11) v(xdut.ph_main12) v(xdut.ph_main13)
+ v(xdut.ph_main14) v(xdut.ph_half0) v(xdut.ph_half1) v(xdut.ph_half2) v(xdut.ph_half3)
+ v(xdut.ph_half4) v(xdut.ph_half5) v(xdut.ph_half6) v(xdut.ph_half7) v(xdut.ph_half8)
+ v(xdut.ph_half9) v(xdut.ph_half10) v(xdut.ph_half11) v(xdut.ph_half12) v(xdut.ph_half13)
+ v(xdut.ph_half14) v(q_main0) v(q_main1) v(q_main2) v(q_main3) v(q_main4) v(q_main5) v(q_main6)
+ v(q_main7) v(q_main8) v(q_main9) v(q_main10) v(q_main11) v(q_main12) v(q_main13) v(q_main14)
+ v(q_half0) v(q_half1) v(q_half2) v(q_half3) v(q_half4) v(q_half5) v(q_half6) v(q_half7) v(q_half8)
+ v(q_half9) v(q_half10) v(q_half11) v(q_half12) v(q_half13) v(q_half14)
.control
let stop = t_first + 2 * t_level
tran 10p $&stop
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(vin_drive) v(clk) v(count_main) v(count_half) v(supply_mw) v(xdut.vreg_main)
+ v(xdut.vreg_half) v(xdut.ph_main0) v(xdut.ph_main1) v(xdut.ph_main2) v(xdut.ph_main3)
+ v(xdut.ph_main4) v(xdut.ph_main5) v(xdut.ph_main6) v(xdut.ph_main7) v(xdut.ph_main8)
+ v(xdut.ph_main9) v(xdut.ph_main10) v(xdut.ph_main11) v(xdut.ph_main12) v(xdut.ph_main13)
+ v(xdut.ph_main14) v(xdut.ph_half0) v(xdut.ph_half1) v(xdut.ph_half2) v(xdut.ph_half3)
+ v(xdut.ph_half4) v(xdut.ph_half5) v(xdut.ph_half6) v(xdut.ph_half7) v(xdut.ph_half8)
+ v(xdut.ph_half9) v(xdut.ph_half10) v(xdut.ph_half11) v(xdut.ph_half12) v(xdut.ph_half13)
+ v(xdut.ph_half14) v(q_main0) v(q_main1) v(q_main2) v(q_main3) v(q_main4) v(q_main5) v(q_main6)
+ v(q_main7) v(q_main8) v(q_main9) v(q_main10) v(q_main11) v(q_main12) v(q_main13) v(q_main14)
+ v(q_half0) v(q_half1) v(q_half2) v(q_half3) v(q_half4) v(q_half5) v(q_half6) v(q_half7) v(q_half8)
+ v(q_half9) v(q_half10) v(q_half11) v(q_half12) v(q_half13) v(q_half14)
echo "record_start $&t_record" > whole.events
echo "settle $&t_settle" >> whole.events
echo "check_start $&t_reset" >> whole.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
