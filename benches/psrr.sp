* Jiaro psrr bench: rail rejection to the ring supply with the ring running
.include jiaro_phase_load.sp
.include channel.sp
.include bias_clock.sp

.param vin=0.85
.param t_step=200n t_tone=350n dv_step=50m dv_tone=20m f_tone=1meg
.csparam t_step={t_step} t_tone={t_tone} f_tone={f_tone}

* supply: 1 ohm source, a 50 mV step, then a 20 mV tone at 1 MHz
vsupply vdd_base 0 {vdd}
vstep vdd_step vdd_base pwl(0 0 {t_step} 0 {t_step+1n} {dv_step})
vtone vdd_drive vdd_step sin(0 {dv_tone} {f_tone} {t_tone})
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

vinput vin_drive 0 {vin}
rinput vin_drive vin 50

* one channel covers the row: the half channel's input lies inside the main channel's range
xchannel vdd_pin 0 clk vin vreg vreg nbias ph0 bench_channel

.ic v(ph0)=0
.save v(vdd_pin) v(vreg) v(ph0) v(xchannel.xbuffer.gate)
.control
let stop = t_tone + 50e-9 + 0.5/f_tone
tran 10p $&stop
let vdd_pin = v(vdd_pin)
let vreg_main = v(vreg)
let ph_main = v(ph0)
let gate_main = v(xchannel.xbuffer.gate)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdd_pin vreg_main ph_main gate_main

* 50 ns windows before the step and before the tone. The tone is fitted over half its period
* after 50 ns of settling, since a whole period doubled the run.
let before_start = t_step - 50e-9
let after_start = t_tone - 50e-9
let tone_start = t_tone + 50e-9
echo "before_start $&before_start" > psrr.events
echo "before_stop $&t_step" >> psrr.events
echo "after_start $&after_start" >> psrr.events
echo "after_stop $&t_tone" >> psrr.events
echo "tone_start $&tone_start" >> psrr.events
echo "tone_stop $&stop" >> psrr.events
echo "tone_hz $&f_tone" >> psrr.events
.endc
.end
