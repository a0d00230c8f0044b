* Jiaro psrr bench: rail rejection to both ring supplies with the rings running
.include ../circuits/jiaro_core.sp
.include bias_clock.sp

* The buffer's load is the ring. The latch input replicas change a ring node's capacitance by
* under 1 % and draw nothing from vreg, so this buffer bench leaves them out. At tt with
* Vin = 0.95 V they moved psrr_dc by 0.9 dB and psrr_1mhz by 0.8 dB.

.param vin=0.85
.param t_step=150n t_after=70n t_tone=270n t_fit=30n t_stop=470n dv_step=50m dv_tone=20m f_tone=1meg
.csparam t_step={t_step} t_after={t_after} t_tone={t_tone} t_fit={t_fit} t_stop={t_stop} f_tone={f_tone} fclk={fclk}

* supply: 1 ohm source, a 50 mV step, then a 20 mV tone at 1 MHz
vsupply vdd_base 0 {vdd}
vstep vdd_step vdd_base pwl(0 0 {t_step} 0 {t_step+1n} {dv_step})
vtone vdd_drive vdd_step sin(0 {dv_tone} {f_tone} {t_tone})
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

* both buffers at the row's input
vinput vin_drive 0 {vin}
rinput vin_drive vin 50
rinhalf vin_drive vhalf 50

xcore vdd_pin 0 vin vhalf vreg_main vreg_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

.ic v(ph_main0)=0 v(ph_main1)=0.7 v(ph_main2)=0 v(ph_main3)=0.7 v(ph_main4)=0 v(ph_main5)=0.7
+ v(ph_main6)=0 v(ph_main7)=0.7 v(ph_main8)=0 v(ph_main9)=0.7 v(ph_main10)=0 v(ph_main11)=0.7
+ v(ph_main12)=0 v(ph_main13)=0.7 v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)=0.7 v(ph_half2)=0
+ v(ph_half3)=0.7 v(ph_half4)=0 v(ph_half5)=0.7 v(ph_half6)=0 v(ph_half7)=0.7 v(ph_half8)=0
+ v(ph_half9)=0.7 v(ph_half10)=0 v(ph_half11)=0.7 v(ph_half12)=0 v(ph_half13)=0.7 v(ph_half14)=0

* The rejection is read from means over whole ring periods, whose scatter (a few uV) sets the
* floor of the DC figure at either tolerance, so the deck runs at the others' reltol.
.option reltol=1e-3

.save v(vdd_pin) v(vreg_main) v(vreg_half) v(ph_main0) v(ph_half0)
+ v(xcore.xbuffer_main.gate) v(xcore.xbuffer_half.gate)
.control
tran 10p $&t_stop
let vdd_pin = v(vdd_pin)
let vreg_main = v(vreg_main)
let vreg_half = v(vreg_half)
let ph_main = v(ph_main0)
let ph_half = v(ph_half0)
let gate_main = v(xcore.xbuffer_main.gate)
let gate_half = v(xcore.xbuffer_half.gate)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdd_pin vreg_main vreg_half ph_main ph_half gate_main gate_half

* 50 ns windows before the step and once it has settled, then the tone after its onset. A
* shorter record that fitted the step's level beside the tone read the two equal channels'
* DC rejection 4 dB apart. Each window keeps 5 ns from a step and the run's end, where the
* script's smoothing reaches.
let before_start = t_step - 55e-9
let before_stop = t_step - 5e-9
let after_start = t_step + t_after
let after_stop = after_start + 50e-9
let tone_start = t_tone + t_fit
let tone_stop = t_stop - 5e-9
echo "before_start $&before_start" > psrr.events
echo "before_stop $&before_stop" >> psrr.events
echo "after_start $&after_start" >> psrr.events
echo "after_stop $&after_stop" >> psrr.events
echo "tone_start $&tone_start" >> psrr.events
echo "tone_stop $&tone_stop" >> psrr.events
echo "tone_hz $&f_tone" >> psrr.events
echo "clock_hz $&fclk" >> psrr.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
