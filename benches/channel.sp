* One channel for the buffer benches: buffer, ring, latch input replicas and the core's wire loads

* fb is the buffer's feedback input, tied to vreg except where the loop is opened
.subckt bench_channel vdd vss clk vin fb vreg nbias ph0
xbuffer vdd vss vin fb vreg nbias jiaro_buffer
xring vreg vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 jiaro_ring
xload vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 jiaro_phase_load

* wire loads as estimated in jiaro_core
xwire_vreg vreg vss cparasitic c=40f
xwire_vin vin vss cparasitic c=10f
xwire0 ph0 vss cparasitic c=5f
xwire1 ph1 vss cparasitic c=5f
xwire2 ph2 vss cparasitic c=5f
xwire3 ph3 vss cparasitic c=5f
xwire4 ph4 vss cparasitic c=5f
xwire5 ph5 vss cparasitic c=5f
xwire6 ph6 vss cparasitic c=5f
xwire7 ph7 vss cparasitic c=5f
xwire8 ph8 vss cparasitic c=5f
xwire9 ph9 vss cparasitic c=5f
xwire10 ph10 vss cparasitic c=5f
xwire11 ph11 vss cparasitic c=5f
xwire12 ph12 vss cparasitic c=5f
xwire13 ph13 vss cparasitic c=5f
xwire14 ph14 vss cparasitic c=5f
.ends bench_channel
