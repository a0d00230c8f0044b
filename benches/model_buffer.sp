* Model bench fixture: both buffers behind the divider, each loaded by its running ring's mean

* Each buffer has its own supply source, so its quiescent current can be read beside its load.
vsupply_main vdd_main 0 {vdd}
vsupply_half vdd_half 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
ibias vdd_bias nbias 20u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input and common mode through 50 ohm, kept out of the noise figures
vinput vin_drive 0 dc {vcm} ac 1
rinput vin_drive vin 50 noisy=0
vcommon vcm_drive 0 dc {vcm}
rcommon vcm_drive vcm 50 noisy=0

xdivider vin vcm vhalf 0 jiaro_divider
xbuffer_main vdd_main 0 vin vreg_main vreg_main nbias jiaro_buffer
xbuffer_half vdd_half 0 vhalf vreg_half vreg_half nbias jiaro_buffer

* The running ring is not a DC circuit, so .op and .noise see its mean instead: a current that
* grows with vreg as the ring's does (ring_current at vcm, ring_slope per volt) and the charge
* of the phase nodes that sit high (ring_capacitance). These sources are noiseless, and the
* ring's own noise enters the model through the stage run.
iload_main vreg_main 0 dc {ring_current - ring_slope * vcm}
gload_main vreg_main 0 vreg_main 0 {ring_slope}
cload_main vreg_main 0 {ring_capacitance}
iload_half vreg_half 0 dc {ring_current - ring_slope * vcm}
gload_half vreg_half 0 vreg_half 0 {ring_slope}
cload_half vreg_half 0 {ring_capacitance}
