* Jiaro core: both buffers and both rings, the drawn block
.subckt jiaro_core vdd vss vin vhalf fb_main fb_half nbias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14

* main channel; fb_main and fb_half are tied to their vreg outside, so the loop can be opened
xbuffer_main vdd vss vin fb_main vreg_main nbias jiaro_buffer
xring_main vreg_main vss ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14 jiaro_ring

* half channel
xbuffer_half vdd vss vhalf fb_half vreg_half nbias jiaro_buffer
xring_half vreg_half vss ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_ring

.ends jiaro_core
