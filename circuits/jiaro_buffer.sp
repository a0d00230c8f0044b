* Jiaro regulating buffer, folded-cascode error amplifier and PMOS pass device

.subckt jiaro_buffer vdd vss inp fb vreg nbias

* cascode bias
xmbias_sink vcasp nbias vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 8 uA, sets the fold sinks
xmbias_casp vcasp vcasp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ wide for a high vcasp, see the pass device
xmbias_copy vcasn vcasp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 8 uA
xmbias_casn vcasn vcasn nsink vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbias_nsink nsink nsink vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ weak inversion, low sink vdsat

* input pair
xmtail tail nbias vss vss sg13_lv_nmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ 120 uA
xmin_fb fold_fb fb tail vss sg13_lv_nmos w=56u l=1u ng=8 as=19.04p ad=19.04p ps=117.4u pd=117.4u $ gm 1 mS, area for flicker
xmin_ref fold_ref inp tail vss sg13_lv_nmos w=56u l=1u ng=8 as=19.04p ad=19.04p ps=117.4u pd=117.4u $ input pole above 50 MHz

* folded cascode
* The NMOS side is cascoded to a far higher resistance than the PMOS side, so the pass
* gate follows vdd at DC. Rail rejection is then at least A1 whatever the pass device gm/gds.
xmtop_fb fold_fb mirror vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=413.6u pd=413.6u $ weak inversion for swing at fast
xmtop_ref fold_ref mirror vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=413.6u pd=413.6u $ area for flicker
xmcasp_fb mirror vcasp fold_fb vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u
xmcasp_ref gate vcasp fold_ref vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u $ low vdsat at 40 uA
xmcasn_fb mirror vcasn sink_fb vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmcasn_ref gate vcasn sink_ref vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* The sink alone pulls the pass gate down, so it sets vreg's upward slew against the Miller cap.
xmsink_fb sink_fb nsink vss vss sg13_lv_nmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ 40 uA
xmsink_ref sink_ref nsink vss vss sg13_lv_nmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u $ gate slew against the Miller cap and the pass gate

* pass device
* Hot at 1.08 V the device has 128 mV across it, so it runs in weak to moderate inversion to keep
* gm/gds near 10. At fast with vin 0.75 V its gate then rises to 0.32 V below vdd, and the
* cascode bias diode is widened so that the top device and the cascode share what is left.
xmpass vreg gate vdd vdd sg13_lv_pmos w=2400u l=0.2u ng=120 as=816p ad=816p ps=4881.6u pd=4881.6u $ gm/gds 8.5 to 11.5 hot at 1.08 V

* compensation and decoupling
xrzero gate miller vss rppd w=1u l=4u $ about 1 kohm, zero near unity gain
xcmiller miller vreg cap_cmim w=42u l=42u $ 2.6 pF
xcdecap vreg vss cap_cmim w=58u l=58u $ 5 pF against ring switching

.ends jiaro_buffer
