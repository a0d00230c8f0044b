* Jiaro vco bench, end levels only: both rings' frequency at 0.75 and 0.95 V for the drawn core's span
.include ../circuits/jiaro_core.sp
.include jiaro_phase_load.sp
.include core_fixture.sp

* Each end level is entered by the same 10 mV step as in the full sweep. The gap lets the buffer
* cross the range at its slew rate and settle 10 mV short of the top level first.
.param t_start=80n t_level=25n t_gap=40n
.csparam t_start={t_start} t_level={t_level} t_gap={t_gap} fclk={fclk} vcm={vcm}

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

* both buffers take the input directly
vinput vin_drive 0 pwl(0 {vin_min-0.01} {t_start} {vin_min-0.01} {t_start+0.5n} {vin_min}
+ {t_start+t_level} {vin_min} {t_start+t_level+0.5n} {vin_max-0.01}
+ {t_start+t_level+t_gap} {vin_max-0.01} {t_start+t_level+t_gap+0.5n} {vin_max})
rinput vin_drive vin 50
rinhalf vin_drive vhalf 50

xcore vdd_pin 0 vin vhalf vreg_main vreg_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

* both rings start from alternating levels
.ic v(ph_main0)=0 v(ph_main1)=0.7 v(ph_main2)=0 v(ph_main3)=0.7 v(ph_main4)=0 v(ph_main5)=0.7
+ v(ph_main6)=0 v(ph_main7)=0.7 v(ph_main8)=0 v(ph_main9)=0.7 v(ph_main10)=0 v(ph_main11)=0.7
+ v(ph_main12)=0 v(ph_main13)=0.7 v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)=0.7 v(ph_half2)=0
+ v(ph_half3)=0.7 v(ph_half4)=0 v(ph_half5)=0.7 v(ph_half6)=0 v(ph_half7)=0.7 v(ph_half8)=0
+ v(ph_half9)=0.7 v(ph_half10)=0 v(ph_half11)=0.7 v(ph_half12)=0 v(ph_half13)=0.7 v(ph_half14)=0

.option reltol=1e-3

.save v(vin_drive) v(ph_main0) v(ph_half0) v(vreg_main) v(vreg_half)
.control
let stop = t_start + 2 * t_level + t_gap + 3n
tran 10p $&stop
let ph_main = v(ph_main0)
let ph_half = v(ph_half0)
set wr_singlescale
set wr_vecnames
wrdata vco.dat v(vin_drive) ph_main ph_half v(vreg_main) v(vreg_half)
* each level read as in the full sweep: three clock periods ending one period before its end
let window = 3 / fclk
let guard = 1 / fclk
echo "start $&t_start" > vco.events
echo "level $&t_level" >> vco.events
echo "gap $&t_gap" >> vco.events
echo "count 2" >> vco.events
echo "window $&window" >> vco.events
echo "guard $&guard" >> vco.events
echo "vcm $&vcm" >> vco.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
