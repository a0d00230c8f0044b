* Bench bias diode and clock

* bias diode like the one in jiaro_pair; each deck feeds it 20 uA
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 320 MHz clock, 50 ps edges, 50 ohm source
vclock clk_drive 0 pulse(0 {vdd} 0.1n 50p 50p {0.5/fclk-50p} {1/fclk})
rclock clk_drive clk 50
