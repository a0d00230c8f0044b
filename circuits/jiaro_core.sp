* Jiaro core: both buffers and both rings, the drawn block
.subckt jiaro_core vdd vss vin vhalf nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14

* main channel
xbuffer_main vdd vss vin vreg_main vreg_main nbias jiaro_buffer
xring_main vreg_main vss ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14 jiaro_ring

* half channel
xbuffer_half vdd vss vhalf vreg_half vreg_half nbias jiaro_buffer
xring_half vreg_half vss ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_ring

* estimated wire loads: vreg straps
xwire_vreg_main vreg_main vss cparasitic c=40f
xwire_vreg_half vreg_half vss cparasitic c=40f
* estimated wire loads: phase runs to the core edge
xwire_main0 ph_main0 vss cparasitic c=5f
xwire_main1 ph_main1 vss cparasitic c=5f
xwire_main2 ph_main2 vss cparasitic c=5f
xwire_main3 ph_main3 vss cparasitic c=5f
xwire_main4 ph_main4 vss cparasitic c=5f
xwire_main5 ph_main5 vss cparasitic c=5f
xwire_main6 ph_main6 vss cparasitic c=5f
xwire_main7 ph_main7 vss cparasitic c=5f
xwire_main8 ph_main8 vss cparasitic c=5f
xwire_main9 ph_main9 vss cparasitic c=5f
xwire_main10 ph_main10 vss cparasitic c=5f
xwire_main11 ph_main11 vss cparasitic c=5f
xwire_main12 ph_main12 vss cparasitic c=5f
xwire_main13 ph_main13 vss cparasitic c=5f
xwire_main14 ph_main14 vss cparasitic c=5f
xwire_half0 ph_half0 vss cparasitic c=5f
xwire_half1 ph_half1 vss cparasitic c=5f
xwire_half2 ph_half2 vss cparasitic c=5f
xwire_half3 ph_half3 vss cparasitic c=5f
xwire_half4 ph_half4 vss cparasitic c=5f
xwire_half5 ph_half5 vss cparasitic c=5f
xwire_half6 ph_half6 vss cparasitic c=5f
xwire_half7 ph_half7 vss cparasitic c=5f
xwire_half8 ph_half8 vss cparasitic c=5f
xwire_half9 ph_half9 vss cparasitic c=5f
xwire_half10 ph_half10 vss cparasitic c=5f
xwire_half11 ph_half11 vss cparasitic c=5f
xwire_half12 ph_half12 vss cparasitic c=5f
xwire_half13 ph_half13 vss cparasitic c=5f
xwire_half14 ph_half14 vss cparasitic c=5f

* estimated wire loads: inputs and bias
xwire_vin vin vss cparasitic c=10f
xwire_vhalf vhalf vss cparasitic c=10f
xwire_nbias nbias vss cparasitic c=15f
.ends jiaro_core
