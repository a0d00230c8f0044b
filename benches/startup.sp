* Jiaro startup bench: supply and bias ramped up together in 100 ns, then a full-scale input step
.include ../circuits/jiaro_core.sp
.include bias_clock.sp

* The latch input replicas change a ring node's capacitance by under 1 % and draw nothing from
* vreg, so this bench leaves them out. At slow they moved the start-up time by 1 ns and the slew
* by 0.2 %, at eight times the cost, and the rings started in their fundamental mode either way.

.param t_ramp=100n t_final=330n t_down=380n t_up=420n t_stop=460n
.csparam t_final={t_final} t_down={t_down} t_up={t_up} t_stop={t_stop}

* supply and bias ramps; the input sits at the top of its range until the steps
vsupply vdd_drive 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias pwl(0 0 {t_ramp} 20u)
vinput vin_drive 0 pwl(0 {vin_max} {t_down} {vin_max} {t_down+1n} {vin_min} {t_up} {vin_min}
+ {t_up+1n} {vin_max})
rinput vin_drive vin 50
rinhalf vin_drive vhalf 50

xcore vdd_pin 0 vin vhalf vreg_main vreg_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

* a 2 mV settling band needs no tighter tolerance than this
.option reltol=1e-3

.save v(vreg_main) v(vreg_half) v(ph_main0) v(ph_half0) v(ph_main2) v(ph_half2)
.control
tran 10p $&t_stop
let ph_main = v(ph_main0)
let ph_half = v(ph_half0)
let second_main = v(ph_main2)
let second_half = v(ph_half2)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vreg_main) v(vreg_half) ph_main ph_half second_main second_half
echo "ramp_start 0" > startup.events
echo "final_start $&t_final" >> startup.events
echo "final_stop $&t_down" >> startup.events
echo "step_up $&t_up" >> startup.events
echo "step_stop $&t_stop" >> startup.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
