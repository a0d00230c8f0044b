# Jiaro

Jiaro is analog IP for IHP SG13G2: a pair of supply-controlled ring-oscillator first-order
delta-sigma ADC channels, meant to sit beside busy digital logic on a 1.2 V supply. Each channel's
regulating buffer sets the supply of a 15-stage inverter ring to the input voltage (0.75 to 0.95 V),
the ring turns that voltage into phase, and double-tail latches sample the 15 phases at
320 MHz. The main channel sees Vin and the half channel sees (Vin + Vcm)/2 through an rppd
divider, so twice the half output minus the main output holds only distortion and gain mismatch.
A SystemVerilog engine decodes the phases, tracks the counts and decimates them. Its background
calibration of the harmonic distortion follows Gande, Lee, Venkatram, Guerber and Moon, "Blind
Background Calibration of Harmonic Distortion Based on Selective Sampling" (sections III and IV),
and is not built yet.

```
 vin ──┬──────────────────► buffer ─vreg_main─► ring ─ph_main[14:0]─► latches ─q_main[14:0]─┐
       └─ divider ─vhalf──► buffer ─vreg_half─► ring ─ph_half[14:0]─► latches ─q_half[14:0]─┤
 vcm ──┘                    (jiaro_core)                     clk 320 MHz ─┘                 ▼
 ibias ─► bias diode ─► both buffers        decode ─► count ─► sinc2 /16 ─► 16-bit words at 20 MS/s
```

## Results

Figures from `signoff run signoff/jiaro.toml` as `make test` ran it in CI on a clean clone of
this project on 2026-12-19, all from the schematic. Worst values over both inputs (0.75 and
0.95 V) where a row names them.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| span, f(0.95 V)/f(0.75 V) | at least 1.4 | 2.09 | 2.82 | 1.68 |
| monotonic, falling 10 mV steps | 0 | 0 | 0 | 0 |
| psrr_dc | at least 50 dB | 75.9 | 97.1 | 75.0 |
| psrr_1mhz | at least 26 dB | 33.2 | 33.6 | 32.7 |
| phase_margin | at least 55 deg | 69.7 | 66.4 | 70.0 |
| startup | at most 1000 ns | 203 | 354 | 136 |
| function_tt, function (code error) | at most 0.1 LSB | 0.028 | 0.032 | 0.030 |
| power, mean over the staircase | at most 6 mW | 3.27 | | |
| model_agreement, settling, sndr, thd_gain | | not built | not built | not built |
| logic_bench, logic_reference, logic_reset | | not built | | |
| flow_setup, flow_hold, flow_violations, flow_period, flow_derate | | not built | | |

The same run gives, beside the rows:

| Figure | tt | slow | fast |
|---|---|---|---|
| ring frequency at 0.75 / 0.85 / 0.95 V (vco bench), MHz | 354 / 541 / 741 | 191 / 351 / 540 | 588 / 788 / 992 |
| loop unity gain, MHz | 30.6 to 30.7 | 30.3 to 32.6 | 27.0 to 27.2 |
| pass gate step over rail step at DC (gate_ratio) | 1.01 to 1.03 | 1.02 to 1.07 | 1.01 to 1.03 |
| whole-circuit power at 0.78 / 0.85 / 0.92 V, mW | 2.72 / 3.25 / 3.84 | 1.73 / 2.11 / 2.63 | 4.11 / 4.89 / 5.62 |
| 2 x half - main, mean counts at the three levels | 20.48 / 21.35 / 21.45 | 2.58 / 3.84 / 3.87 | 14.16 / 14.77 / 14.94 |

The split observable carries each channel's tracker offset (a multiple of 30 set at reset), so
only its change across levels means anything: it moves by 1.0, 1.3 and 0.8 counts, which is the
distortion and gain mismatch that the calibration will remove.

Every figure comes from the schematic (ngspice, the PDK's models, junction areas and estimated
wire loads), since nothing is drawn yet, and nothing yet comes from the model. Rows that are not
met or not built are listed with their reasons in `signoff/pending`.

## Use

    make          # whole circuit at tt; prints each decoded level, its power and 2*half - main
    make test     # the project's own tests, then signoff run on each configuration

`make bench BENCH=vco CORNER=fast` runs any one bench at one corner.

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45,
Icarus Verilog and tclsh. `signoff run` ends in one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Benches

| Bench | What runs | Figures |
|---|---|---|
| vco | jiaro_core with latch input replicas, 21 levels of 10 mV, 40 ns each | span_ratio, falling_steps |
| psrr | one channel from its cells, a 50 mV step on vdd, then a 20 mV tone at 1 MHz fitted over half a period | dc_db, f1m_db, gate_ratio |
| loop | one channel with its feedback wire opened, seven injected tones from 10 to 80 MHz | pm_deg, ugf_mhz |
| startup | jiaro_core, vdd and ibias ramped in 100 ns, Vin at 0.95 V | settle_ns |
| whole | jiaro_pair with the front end in Icarus through d_cosim, a staircase of 0.78, 0.85 and 0.92 V | code_error_lsb, analog_mw |

The benches share one set of waveform routines (`scripts/wave.tcl`). Each bench's script reads
the waveforms that its deck writes and prints the figures, and has tests on synthetic signals in
`tests/scripts`.

A 100 ns transient of jiaro_core with its latch replicas took 179 s at tt with reltol 1e-4, on
this eight-core machine while other simulations ran, and the bench lengths were set from it. Wall times per run in the CI run above, with eight runs
sharing the eight cores:

| Bench | tt | slow | fast |
|---|---|---|---|
| vco | 14.4 min | 16.2 min | 15.5 min |
| psrr, Vin 0.75 / 0.95 V | 6.5 / 15.8 min | 5.9 / 13.9 min | 11.1 / 15.9 min |
| loop, Vin 0.75 / 0.95 V | 2.5 / 6.3 min | 2.3 / 4.8 min | 3.8 / 5.9 min |
| startup | 7.9 min | 8.6 min | 8.2 min |
| whole | 25.0 min | 20.1 min | 31.7 min |

The spec check took 50 minutes and the whole CI run about 54, over the 30 minutes that CI aims
at. The whole bench dominates: the pair with its 30 latches costs about 3.5 s of CPU per
simulated ns.

## Files

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file: buffer, ring, latch, latch array, divider, core and pair |
| rtl | engine front end and its d_cosim wrapper |
| benches | ngspice decks and their fixtures |
| scripts | bench measurements in Tcl |
| signoff | configuration, the locked limits (an unedited copy) and the pending list |
| tests | script tests, the RTL testbench and its Makefile |
| doc | design review and design notes |
