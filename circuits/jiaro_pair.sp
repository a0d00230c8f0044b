* Jiaro channel pair: core, latch arrays, divider and bias
.subckt jiaro_pair vdd vss vin vcm ibias clk
+ q_main0 q_main1 q_main2 q_main3 q_main4 q_main5 q_main6 q_main7
+ q_main8 q_main9 q_main10 q_main11 q_main12 q_main13 q_main14
+ q_half0 q_half1 q_half2 q_half3 q_half4 q_half5 q_half6 q_half7
+ q_half8 q_half9 q_half10 q_half11 q_half12 q_half13 q_half14

* bias diode: ibias is sunk here and mirrored into both buffers
xbias ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdivider vin vcm vhalf vss jiaro_divider

xcore vdd vss vin vhalf vreg_main vreg_half ibias vreg_main vreg_half
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14 jiaro_core

xlatches_main vdd vss clk
+ ph_main0 ph_main1 ph_main2 ph_main3 ph_main4 ph_main5 ph_main6 ph_main7
+ ph_main8 ph_main9 ph_main10 ph_main11 ph_main12 ph_main13 ph_main14
+ q_main0 q_main1 q_main2 q_main3 q_main4 q_main5 q_main6 q_main7
+ q_main8 q_main9 q_main10 q_main11 q_main12 q_main13 q_main14 jiaro_latches
xlatches_half vdd vss clk
+ ph_half0 ph_half1 ph_half2 ph_half3 ph_half4 ph_half5 ph_half6 ph_half7
+ ph_half8 ph_half9 ph_half10 ph_half11 ph_half12 ph_half13 ph_half14
+ q_half0 q_half1 q_half2 q_half3 q_half4 q_half5 q_half6 q_half7
+ q_half8 q_half9 q_half10 q_half11 q_half12 q_half13 q_half14 jiaro_latches

* estimated wire loads: clock spine, divider tap, outputs to the engine
xwire_clk clk vss cparasitic c=30f
xwire_vcm vcm vss cparasitic c=10f
xwire_ibias ibias vss cparasitic c=10f
xwire_q_main0 q_main0 vss cparasitic c=4f
xwire_q_main1 q_main1 vss cparasitic c=4f
xwire_q_main2 q_main2 vss cparasitic c=4f
xwire_q_main3 q_main3 vss cparasitic c=4f
xwire_q_main4 q_main4 vss cparasitic c=4f
xwire_q_main5 q_main5 vss cparasitic c=4f
xwire_q_main6 q_main6 vss cparasitic c=4f
xwire_q_main7 q_main7 vss cparasitic c=4f
xwire_q_main8 q_main8 vss cparasitic c=4f
xwire_q_main9 q_main9 vss cparasitic c=4f
xwire_q_main10 q_main10 vss cparasitic c=4f
xwire_q_main11 q_main11 vss cparasitic c=4f
xwire_q_main12 q_main12 vss cparasitic c=4f
xwire_q_main13 q_main13 vss cparasitic c=4f
xwire_q_main14 q_main14 vss cparasitic c=4f
xwire_q_half0 q_half0 vss cparasitic c=4f
xwire_q_half1 q_half1 vss cparasitic c=4f
xwire_q_half2 q_half2 vss cparasitic c=4f
xwire_q_half3 q_half3 vss cparasitic c=4f
xwire_q_half4 q_half4 vss cparasitic c=4f
xwire_q_half5 q_half5 vss cparasitic c=4f
xwire_q_half6 q_half6 vss cparasitic c=4f
xwire_q_half7 q_half7 vss cparasitic c=4f
xwire_q_half8 q_half8 vss cparasitic c=4f
xwire_q_half9 q_half9 vss cparasitic c=4f
xwire_q_half10 q_half10 vss cparasitic c=4f
xwire_q_half11 q_half11 vss cparasitic c=4f
xwire_q_half12 q_half12 vss cparasitic c=4f
xwire_q_half13 q_half13 vss cparasitic c=4f
xwire_q_half14 q_half14 vss cparasitic c=4f
.ends jiaro_pair
