* Jiaro vco bench: both rings' frequency over the input range
.include ../circuits/jiaro_core.sp
.include jiaro_phase_load.sp
.include core_fixture.sp

.param t_start=80n t_level=25n
.csparam t_start={t_start} t_level={t_level} fclk={fclk} vcm={vcm}

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

* Both buffers take the staircase directly, so both rings cover the whole range. Every level,
* the first too, is entered by the same 10 mV step, so each sees the same settling.
vinput vin_drive 0 pwl(0 {vin_min-0.01} {t_start} {vin_min-0.01} {t_start+0.5n} {vin_min}
+ {t_start+1*t_level} {vin_min} {t_start+1*t_level+0.5n} {vin_min+1*0.01}
+ {t_start+2*t_level} {vin_min+1*0.01} {t_start+2*t_level+0.5n} {vin_min+2*0.01}
+ {t_start+3*t_level} {vin_min+2*0.01} {t_start+3*t_level+0.5n} {vin_min+3*0.01}
+ {t_start+4*t_level} {vin_min+3*0.01} {t_start+4*t_level+0.5n} {vin_min+4*0.01}
+ {t_start+5*t_level} {vin_min+4*0.01} {t_start+5*t_level+0.5n} {vin_min+5*0.01}
+ {t_start+6*t_level} {vin_min+5*0.01} {t_start+6*t_level+0.5n} {vin_min+6*0.01}
+ {t_start+7*t_level} {vin_min+6*0.01} {t_start+7*t_level+0.5n} {vin_min+7*0.01}
+ {t_start+8*t_level} {vin_min+7*0.01} {t_start+8*t_level+0.5n} {vin_min+8*0.01}
+ {t_start+9*t_level} {vin_min+8*0.01} {t_start+9*t_level+0.5n} {vin_min+9*0.01}
+ {t_start+10*t_level} {vin_min+9*0.01} {t_start+10*t_level+0.5n} {vin_min+10*0.01}
+ {t_start+11*t_level} {vin_min+10*0.01} {t_start+11*t_level+0.5n} {vin_min+11*0.01}
+ {t_start+12*t_level} {vin_min+11*0.01} {t_start+12*t_level+0.5n} {vin_min+12*0.01}
+ {t_start+13*t_level} {vin_min+12*0.01} {t_start+13*t_level+0.5n} {vin_min+13*0.01}
+ {t_start+14*t_level} {vin_min+13*0.01} {t_start+14*t_level+0.5n} {vin_min+14*0.01}
+ {t_start+15*t_level} {vin_min+14*0.01} {t_start+15*t_level+0.5n} {vin_min+15*0.01}
+ {t_start+16*t_level} {vin_min+15*0.01} {t_start+16*t_level+0.5n} {vin_min+16*0.01}
+ {t_start+17*t_level} {vin_min+16*0.01} {t_start+17*t_level+0.5n} {vin_min+17*0.01}
+ {t_start+18*t_level} {vin_min+17*0.01} {t_start+18*t_level+0.5n} {vin_min+18*0.01}
+ {t_start+19*t_level} {vin_min+18*0.01} {t_start+19*t_level+0.5n} {vin_min+19*0.01}
+ {t_start+20*t_level} {vin_min+19*0.01} {t_start+20*t_level+0.5n} {vin_min+20*0.01}
+ {t_start+21*t_level} {vin_min+20*0.01})
rinput vin_drive vin 50
rinhalf vin_drive vhalf 50

xcore vdd_pin 0 vin vhalf vreg_main vreg_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

* Both rings start from alternating levels. Holding one node alone left the operating point
* unsolved at slow, and with no hold the rings would sit at their metastable point.
.ic v(ph_main0)=0 v(ph_main1)=0.7 v(ph_main2)=0 v(ph_main3)=0.7 v(ph_main4)=0 v(ph_main5)=0.7
+ v(ph_main6)=0 v(ph_main7)=0.7 v(ph_main8)=0 v(ph_main9)=0.7 v(ph_main10)=0 v(ph_main11)=0.7
+ v(ph_main12)=0 v(ph_main13)=0.7 v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)=0.7 v(ph_half2)=0
+ v(ph_half3)=0.7 v(ph_half4)=0 v(ph_half5)=0.7 v(ph_half6)=0 v(ph_half7)=0.7 v(ph_half8)=0
+ v(ph_half9)=0.7 v(ph_half10)=0 v(ph_half11)=0.7 v(ph_half12)=0 v(ph_half13)=0.7 v(ph_half14)=0

* frequency steps of 1 % need no tighter tolerance than this
.option reltol=1e-3

.save v(vin_drive) v(ph_main0) v(ph_half0) v(vreg_main) v(vreg_half)
.control
* a little past the last level, so its window has a ring edge after it
let stop = t_start + 21 * t_level + 3n
tran 10p $&stop
let ph_main = v(ph_main0)
let ph_half = v(ph_half0)
set wr_singlescale
set wr_vecnames
wrdata vco.dat v(vin_drive) ph_main ph_half v(vreg_main) v(vreg_half)
* Each level is read over three clock periods, one period before its end: across the next step
* the ring's phase can no longer be interpolated between its edges.
let window = 3 / fclk
let guard = 1 / fclk
echo "start $&t_start" > vco.events
echo "level $&t_level" >> vco.events
echo "count 21" >> vco.events
echo "window $&window" >> vco.events
echo "guard $&guard" >> vco.events
echo "vcm $&vcm" >> vco.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
