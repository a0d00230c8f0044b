* Bench fixture around jiaro_core: bias, clock, common mode, divider and phase loads

.include bias_clock.sp

* common mode and divider for the half channel
vcm vcm_drive 0 {vcm}
rcm vcm_drive vcm 50
xdivider vin vcm vhalf 0 jiaro_divider

* latch input replicas on every phase
xload_main vdd_pin 0 clk ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14 jiaro_phase_load
xload_half vdd_pin 0 clk ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_phase_load

xcore vdd_pin 0 vin vhalf nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

