* Jiaro vco bench: ring frequency over the input range
.include ../circuits/jiaro_core.sp
.include jiaro_phase_load.sp
.include core_fixture.sp

* supply, 1 ohm source
vsupply vdd_drive 0 {vdd}
rsupply vdd_drive vdd_pin 1
ibias vdd_drive nbias 20u

* 21 levels of 10 mV, 40 ns each after 100 ns of start-up
vinput vin_drive 0 pwl(0 {vin_min} 140n {vin_min} 141n {vin_min+1*0.01} 
+ 180n {vin_min+1*0.01} 181n {vin_min+2*0.01} 220n {vin_min+2*0.01} 221n {vin_min+3*0.01} 
+ 260n {vin_min+3*0.01} 261n {vin_min+4*0.01} 300n {vin_min+4*0.01} 301n {vin_min+5*0.01} 
+ 340n {vin_min+5*0.01} 341n {vin_min+6*0.01} 380n {vin_min+6*0.01} 381n {vin_min+7*0.01} 
+ 420n {vin_min+7*0.01} 421n {vin_min+8*0.01} 460n {vin_min+8*0.01} 461n {vin_min+9*0.01} 
+ 500n {vin_min+9*0.01} 501n {vin_min+10*0.01} 540n {vin_min+10*0.01} 541n {vin_min+11*0.01} 
+ 580n {vin_min+11*0.01} 581n {vin_min+12*0.01} 620n {vin_min+12*0.01} 621n {vin_min+13*0.01} 
+ 660n {vin_min+13*0.01} 661n {vin_min+14*0.01} 700n {vin_min+14*0.01} 701n {vin_min+15*0.01} 
+ 740n {vin_min+15*0.01} 741n {vin_min+16*0.01} 780n {vin_min+16*0.01} 781n {vin_min+17*0.01} 
+ 820n {vin_min+17*0.01} 821n {vin_min+18*0.01} 860n {vin_min+18*0.01} 861n {vin_min+19*0.01} 
+ 900n {vin_min+19*0.01} 901n {vin_min+20*0.01})
rinput vin_drive vin 50

* Both rings start from alternating levels. Holding one node alone left the operating point
* unsolved at slow, and with no hold the rings would sit at their metastable point.
.ic v(ph_main0)=0 v(ph_main1)=0.7 v(ph_main2)=0 v(ph_main3)=0.7 v(ph_main4)=0 v(ph_main5)=0.7
+ v(ph_main6)=0 v(ph_main7)=0.7 v(ph_main8)=0 v(ph_main9)=0.7 v(ph_main10)=0 v(ph_main11)=0.7
+ v(ph_main12)=0 v(ph_main13)=0.7 v(ph_main14)=0 v(ph_half0)=0 v(ph_half1)=0.7 v(ph_half2)=0
+ v(ph_half3)=0.7 v(ph_half4)=0 v(ph_half5)=0.7 v(ph_half6)=0 v(ph_half7)=0.7 v(ph_half8)=0
+ v(ph_half9)=0.7 v(ph_half10)=0 v(ph_half11)=0.7 v(ph_half12)=0 v(ph_half13)=0.7 v(ph_half14)=0

* frequency steps of 1 % need no tighter tolerance than this
.option reltol=1e-3

.save v(vin_drive) v(ph_main0)
.control
tran 10p 940n
let ph_main = v(ph_main0)
set wr_singlescale
set wr_vecnames
wrdata vco.dat v(vin_drive) ph_main
.endc
.end
