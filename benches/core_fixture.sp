* Bench fixture around jiaro_core: bias, clock and the latch input replicas on every phase

.include bias_clock.sp

xload_main vdd_pin 0 clk ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14 jiaro_phase_load
xload_half vdd_pin 0 clk ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_phase_load
