* Model bench fixture: jiaro_core with both buffers driven from one input

* The rings run without the latch input replicas, which cost 56 % of the sweep's CPU time. At
* tt they move the curve's centre by 0.37 % and its second-order term by 4 %, and the vco bench,
* which keeps them, holds the loaded ring to its rows.
.include bias_clock.sp

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

* The core draws through its own sense source, so its current holds both buffers and both rings.
vcore_sense vdd_pin vdd_core 0

* The half buffer takes vin directly, not through the divider, so one sweep gives both curves.
rinput_main vin_drive vin 50
rinput_half vin_drive vhalf 50

xcore vdd_core 0 vin vhalf vreg_main vreg_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core
