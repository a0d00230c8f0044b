* Jiaro startup bench: supply and bias ramped up together in 100 ns
.include ../circuits/jiaro_core.sp
.include jiaro_phase_load.sp
.include core_fixture.sp

.param t_ramp=100n t_final=500n t_stop=600n
.csparam t_final={t_final} t_stop={t_stop}

* supply and bias ramps; the input already sits at the top of its range
vsupply vdd_drive 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias pwl(0 0 {t_ramp} 20u)
vinput vin_drive 0 {vin_max}
rinput vin_drive vin 50

* a 2 mV settling band needs no tighter tolerance than this
.option reltol=1e-3

.save v(vreg_main) v(vreg_half) v(ph_main0) v(ph_half0)
.control
tran 10p $&t_stop
let ph_main = v(ph_main0)
let ph_half = v(ph_half0)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vreg_main) v(vreg_half) ph_main ph_half
echo "ramp_start 0" > startup.events
echo "final_start $&t_final" >> startup.events
.endc
.end
