* Jiaro loop bench: both buffers' loop gain by multi-tone injection, rings running
.include ../circuits/jiaro_core.sp
.include bias_clock.sp

* The buffer's load is the ring. The latch input replicas change a ring node's capacitance by
* under 1 % and draw nothing from vreg, so this buffer bench leaves them out. At slow with
* Vin = 0.75 V they moved the phase margin by 0.1 degree, at nine times the cost.

.param vin=0.85
.param t_window=60n t_record=200n amplitude=2m
.csparam t_window={t_window} t_record={t_record}

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

vinput vin_drive 0 {vin}
rinput vin_drive vin 50
rinhalf vin_drive vhalf 50

* each feedback wire opened: x is the driven vreg, y the amplifier input
xcore vdd_pin 0 vin vhalf y_main y_half nbias x_main x_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

* injection: nine tones of 2 mV, each a whole number of cycles in the 200 ns record
* The 5 MHz tone is there for the hot, low-supply crossing, where the crossover once fell below
* 10 MHz and no margin could be read. It doubles the record, which the other tones do not need.
.subckt injection x y amplitude=2m
vtone5 x inject0 sin(0 {amplitude} 5meg)
vtone10 inject0 inject1 sin(0 {amplitude} 10meg)
vtone20 inject1 inject2 sin(0 {amplitude} 20meg)
vtone30 inject2 inject3 sin(0 {amplitude} 30meg)
vtone40 inject3 inject4 sin(0 {amplitude} 40meg)
vtone50 inject4 inject5 sin(0 {amplitude} 50meg)
vtone60 inject5 inject6 sin(0 {amplitude} 60meg)
vtone70 inject6 inject7 sin(0 {amplitude} 70meg)
vtone80 inject7 y sin(0 {amplitude} 80meg)
.ends injection
xinject_main x_main y_main injection amplitude={amplitude}
xinject_half x_half y_half injection amplitude={amplitude}

.ic v(ph_main0)=0 v(ph_main1)=0.7 v(ph_main2)=0 v(ph_main3)=0.7 v(ph_main4)=0 v(ph_main5)=0.7
+ v(ph_main6)=0 v(ph_main7)=0.7 v(ph_main8)=0 v(ph_main9)=0.7 v(ph_main10)=0 v(ph_main11)=0.7
+ v(ph_main12)=0 v(ph_main13)=0.7 v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)=0.7 v(ph_half2)=0
+ v(ph_half3)=0.7 v(ph_half4)=0 v(ph_half5)=0.7 v(ph_half6)=0 v(ph_half7)=0.7 v(ph_half8)=0
+ v(ph_half9)=0.7 v(ph_half10)=0 v(ph_half11)=0.7 v(ph_half12)=0 v(ph_half13)=0.7 v(ph_half14)=0

.save v(x_main) v(y_main) v(x_half) v(y_half)
.control
let stop = t_window + t_record
tran 10p $&stop
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(x_main) v(y_main) v(x_half) v(y_half)
echo "window_start $&t_window" > loop.events
echo "window_stop $&stop" >> loop.events
echo "tone0 5e6" >> loop.events
echo "tone1 10e6" >> loop.events
echo "tone2 20e6" >> loop.events
echo "tone3 30e6" >> loop.events
echo "tone4 40e6" >> loop.events
echo "tone5 50e6" >> loop.events
echo "tone6 60e6" >> loop.events
echo "tone7 70e6" >> loop.events
echo "tone8 80e6" >> loop.events
rusage time
shell tclsh $ROOT/scripts/cpu_self.tcl ngspice
.endc
.end
