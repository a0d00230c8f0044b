* Jiaro loop bench: buffer loop gain by multi-tone injection, ring running
.include jiaro_phase_load.sp
.include channel.sp
.include bias_clock.sp

.param vin=0.85
.param t_window=150n amplitude=2m
.csparam t_window={t_window}

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

vinput vin_drive 0 {vin}
rinput vin_drive vin 50

* main channel with its feedback wire opened: loop_x is the driven vreg, loop_y the amplifier input
xchannel vdd_pin 0 clk vin loop_y loop_x nbias ph0 bench_channel

* injection: seven tones of 2 mV, each a whole number of cycles in the 200 ns window
vtone10 loop_x inject1 sin(0 {amplitude} 10meg)
vtone20 inject1 inject2 sin(0 {amplitude} 20meg)
vtone30 inject2 inject3 sin(0 {amplitude} 30meg)
vtone40 inject3 inject4 sin(0 {amplitude} 40meg)
vtone50 inject4 inject5 sin(0 {amplitude} 50meg)
vtone60 inject5 inject6 sin(0 {amplitude} 60meg)
vtone80 inject6 loop_y sin(0 {amplitude} 80meg)

.ic v(ph0)=0
.save v(loop_x) v(loop_y)
.control
let stop = t_window + 200e-9
tran 10p $&stop
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(loop_x) v(loop_y)
echo "window_start $&t_window" > loop.events
echo "window_stop $&stop" >> loop.events
echo "tone1 10e6" >> loop.events
echo "tone2 20e6" >> loop.events
echo "tone3 30e6" >> loop.events
echo "tone4 40e6" >> loop.events
echo "tone5 50e6" >> loop.events
echo "tone6 60e6" >> loop.events
echo "tone7 80e6" >> loop.events
.endc
.end
