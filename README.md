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
 vcm ──┘                    (jiaro_core, drawn)              clk 320 MHz ─┘                 ▼
 ibias ─► bias diode ─► both buffers        decode ─► count ─► sinc2 /16 ─► 16-bit words at 20 MS/s
```

Both buffers and both rings form jiaro_core, which is drawn in Magic (`layout/jiaro_core.tcl`)
and simulated from its extraction. The latch arrays, the divider and the bias diode are still
schematics.

![jiaro_core layout](doc/jiaro_core_layout.png)

The core is 629 by 120 um. The two channels sit side by side in the same orientation with dummy
devices at the outer edges, each buffer's input pair is split fb, ref, ref, fb between dummies,
and the 15 ring stages sit in one row in the order 0, 14, 1, 13 and so on, so that every phase
wire is drawn 77 um long.

## Results

Figures from `make test` as `.ci/run` ran it on a clean clone of this project (commit b27e13c) on
2026-12-20 (`signoff run` of signoff/jiaro.toml and signoff/jiaro_core.toml). jiaro_core comes from its
extracted layout, with parallel fingers merged; the latch arrays, the divider and the bias diode
are schematics. Where a row is judged on each channel or at both inputs, the worst is given.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| span, f(0.95 V)/f(0.75 V), both rings | at least 1.4 | 2.13 | 2.88 | 1.71 | extracted core |
| monotonic, falling 10 mV steps | 0 | 0 | 0 | 0 | extracted core |
| psrr_dc, Vin 0.75 and 0.95 V | at least 50 dB | 72.3 | 69.0 | 73.7 | extracted core |
| psrr_1mhz, Vin 0.75 and 0.95 V | at least 26 dB | 34.0 | 34.5 | 33.2 | extracted core |
| phase_margin, Vin 0.75 and 0.95 V | at least 55 deg | 80.5 | 76.2 | 79.8 | extracted core |
| startup | at most 1000 ns | 116 | 160 | 119 | extracted core |
| ring_mode, travelling edges in each ring (project row) | exactly 1 | 1 | 1 | 1 | extracted core |
| slew, upward, each channel (project row) | at least 6.3 V/us | 11.1 | 7.84 | 13.9 | extracted core |
| latch_decision, 1 mV (project row) | at most 0.6 ns | 0.307 | 0.575 | 0.212 | schematic latch |
| function_tt, function (code error) | at most 0.1 LSB | 0.051 | 0.068 | 0.053 | extracted core, schematic latches |
| power, mean over the staircase | at most 6 mW | 3.42 | | | extracted core, schematic latches |
| span of the drawn core (jiaro_core.toml) | at least 1.4 | 2.13 | 2.88 | 1.71 | extracted core |
| DRC (KLayout deck), LVS (Magic and netgen) of the drawn core | zero errors, match | pass | | | layout |
| model_agreement, settling, sndr, thd_gain, logic_*, flow_* | | not built | not built | not built | |

jiaro_core.toml ends in SIGNOFF PASS. jiaro.toml ends in SIGNOFF OPEN, with every failed item on
the pending list (the model, the calibration, the engine's benches and its flow). Both planted
faults were caught: a q keeper drawn ten times too wide in the latch misses latch_decision, and a
via left out of every phase riser fails LVS. Each run's `cells.spice` begins with
"jiaro_core, extracted by the project", so the extraction and not the schematic is simulated.

The same run gives, beside the rows:

| Figure | tt | slow | fast |
|---|---|---|---|
| ring frequency at 0.75 / 0.85 / 0.95 V (vco), MHz | 322 / 496 / 685 | 171 / 319 / 494 | 543 / 734 / 929 |
| fifth-order misfit of the 21 points (vco misfit_pct), % of span | 0.015 | 0.012 | 0.021 |
| loop unity gain, MHz | 38.4 to 39.8 | 44.6 to 47.1 | 31.8 to 32.9 |
| pass gate step over rail step at DC (gate_ratio) | 1.01 to 1.03 | 1.02 to 1.07 | 1.01 to 1.03 |
| latch energy per cycle at the upper / lower ring crossing, fJ | 326 / 50 | 205 / 39 | 138 / 68 |
| whole-circuit power at 0.78 / 0.85 / 0.92 V, mW | 2.86 / 3.42 / 3.98 | 1.86 / 2.20 / 2.73 | 4.30 / 5.03 / 5.82 |
| 2 x half - main, mean counts at the three levels | 16.45 / 16.30 / 16.37 | -0.40 / -0.30 / -0.37 | 8.95 / 8.90 / 9.05 |

The ring runs slower than on the schematic (540 MHz at 0.85 V, tt), because the extraction puts
39 to 45 fF of wiring on each phase against the 5 fF that the schematic estimated. At slow and
0.75 V it runs at 171 MHz, under the plan's 250 MHz floor (design notes, Ring). The split
observable carries each channel's tracker offset (a multiple of 30 set at reset), so only its
change across levels means anything.

### Mismatch

The model bench runs the extracted core at each corner, nominal and with five fixed-seed
mismatch samples. Nominal, both channels agree to 1e-5 % of span. With mismatch:

| Figure | tt | slow | fast |
|---|---|---|---|
| span, nominal | 2.127 | 2.883 | 1.711 |
| span, five samples, both channels | 2.122 to 2.135 | 2.868 to 2.902 | 1.708 to 1.715 |
| buffer offset vreg - vin at vcm, five samples, both channels, mV | -1.30 to 0.69 | -1.21 to 0.70 | -1.44 to 0.61 |
| fifth-order misfit, nominal, % of span | 0.025 | 0.014 | 0.030 |
| shape difference of the two channels after gain and offset, % of span | 0.010 to 0.046 | 0.004 to 0.064 | 0.016 to 0.036 |

The shape difference is a stretch row (model_shape, at most 0.01 %, from 15 uV rms of residual
distortion), missed on 14 of 15 samples. The bench's own floor for that figure is about 0.011 %
(the same core swept 1.3 ns later), so the row says little until the bench is quieter.

### Crossed corners

`make crossed` ran the benches once, outside CI, at crossings of the specification's supply,
temperature and passive ranges, on the schematic core (before the layout was drawn) and
schematic latches. The locked corners are unchanged.

| Bench | Figure | ss, 1.32 V, -40 C, wcs | ff, 1.08 V, 105 C, bcs | ss, 1.08 V, 105 C, wcs | ff, 1.32 V, -40 C, bcs | ss, 1.08 V, -40 C, bcs | ff, 1.32 V, 105 C, wcs |
|---|---|---|---|---|---|---|---|
| vco | span_ratio | 2.84 | 1.69 | 2.09 | 2.06 | 2.84 | 1.69 |
| vco | falling_steps | 0 | 0 | 0 | 0 | 0 | 0 |
| vco | misfit_pct | 0.035 | 0.025 | 0.054 | 0.040 | 0.008 | 0.045 |
| startup | settle_ns | 126 | 117 | 141 | 115 | 153 | 124 |
| startup | travelling_edges | 1 | 1 | 1 | 1 | 1 | 1 |
| startup | slew_v_per_us | 10.1 | 11.0 | 8.56 | 14.1 | 9.17 | 12.1 |
| loop, Vin 0.75 V | ugf_mhz / pm_deg | 49.4 / 75.9 | 29.4 / 78.9 | 24.8 / 82.3 | 54.6 / 74.4 | 46.4 / 67.5 | 27.9 / 87.7 |
| loop, Vin 0.95 V | ugf_mhz / pm_deg | 54.6 / 82.6 | no figure | no figure | 55.5 / 78.5 | 43.0 / 77.1 | 28.7 / 91.1 |
| psrr, Vin 0.75 V | dc_db / f1m_db | 98.6 / 35.0 | 75.5 / 32.9 | 87.0 / 30.8 | 88.4 / 37.0 | 84.7 / 36.2 | 80.1 / 31.4 |
| psrr, Vin 0.95 V | dc_db / f1m_db | 77.7 / 35.0 | 59.4 / 32.0 | 69.1 / 30.3 | 75.1 / 36.9 | 68.8 / 35.8 | 72.8 / 31.8 |
| latch | decision_ns | 0.273 | 0.383 | 0.546 | 0.199 | 0.565 | 0.214 |

Every figure that was printed lies inside its row. At 105 C and 1.08 V with Vin = 0.95 V the
pass device is in triode (126 mV across it, gm/gds 2.7 to 4.5), the loop gain falls below one at
the loop bench's lowest tone and no phase margin is printed. That case stands in the pending
list (design notes, Crossed corners).

### Simulation cost

CPU seconds of each ngspice run in the same CI run, from `rusage time` ("Total analysis time"),
as `make cpu` lists them run by run. psrr and loop give Vin 0.75 / 0.95 V; the model bench gives
its six runs a corner (nominal and five samples) together.

| Bench | tt | slow | fast |
|---|---|---|---|
| vco | 269 | 344 | 282 |
| psrr | 77 / 197 | 73 / 155 | 106 / 189 |
| loop | 32 / 69 | 25 / 47 | 33 / 70 |
| startup | 64 | 60 | 70 |
| latch | 59 | 52 | 48 |
| whole | 703 | 626 | 989 |
| model, six runs | 550 | 803 | 777 |
| latch fault (latch bench, patched copy) | 50 | 54 | 48 |
| vco of jiaro_core.toml | 297 | 386 | 316 |

The total is 7,916 CPU seconds (132 minutes) over 48 runs, and `.ci/run` took 29 minutes on
this eight-core machine, against a budget of 150 CPU-minutes and 30 minutes. On a two-core
machine the same simulations need about 66 minutes. An earlier clean-clone run of the same
benches, with identical figures, took 104 CPU-minutes and 23 minutes, so the machine's load moves
these times by a quarter.

## Use

    make              # whole circuit at tt; prints each decoded level, its power and 2*half - main
    make test         # the project's own tests, then signoff run on each configuration
    make cpu          # CPU time of every simulation of the last signoff runs
    make crossed      # the benches at the crossed corners (outside CI, about 70 CPU-minutes)
    make layout       # draws jiaro_core into build/layout
    make layout-png   # redraws doc/jiaro_core_layout.png from the layout

`make bench BENCH=vco CORNER=fast` runs any one bench at one corner.

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45,
Icarus Verilog, Magic, KLayout's Python module and tclsh. `signoff run` ends in one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`.

## Benches

| Bench | What runs | Figures |
|---|---|---|
| vco | jiaro_core with latch input replicas, vin and vhalf together over 21 levels of 10 mV, 25 ns each after an 80 ns start | span_ratio, falling_steps, misfit_pct (each ring) |
| psrr | jiaro_core at the row's input, a 50 mV step on vdd, then a 20 mV tone at 1 MHz | dc_db, f1m_db, gate_ratio (each buffer) |
| loop | jiaro_core with both feedback inputs opened, eight injected tones from 10 to 80 MHz | pm_deg, ugf_mhz (each buffer) |
| startup | jiaro_core, vdd and ibias ramped in 100 ns with the input at 0.95 V, then a step to 0.75 V and back | settle_ns, travelling_edges, slew_v_per_us (each channel) |
| latch | one phase latch among fifteen on the array's clock buffer, 1 mV of either sign at both ring crossings | decision_ns, energy_fj |
| whole | jiaro_pair with the front end in Icarus through d_cosim, a staircase of 0.78, 0.85 and 0.92 V, 20 samples a level | code_error_lsb, analog_mw |
| model | command bench: jiaro_core swept from 0.72 to 0.99 V and back to vcm, per corner and mismatch sample | each channel's fifth-order curve, span, offset, and the channels' shape difference |

The decks share one set of waveform routines (`scripts/wave.tcl`). Each bench's script reads the
waveforms that its deck writes and prints the figures, and has tests on synthetic signals in
`tests/scripts`. psrr, loop and startup judge the buffer and the rings' start and leave the latch
input replicas out, which cut their cost by three to nine times and moved their figures by under
1 dB, 0.1 degree and 1 ns (design notes, Bench cost).

## Files

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file: buffer, ring, latch, latch array, divider, core and pair |
| layout | the Magic script that draws jiaro_core, and the EXTBlock step for its GDS |
| rtl | engine front end and its d_cosim wrapper |
| benches | ngspice decks and their fixtures |
| scripts | bench measurements, the finger merge of the extraction, the CPU table and the layout picture |
| signoff | configurations, the locked limits (unedited copies), the pending list, and the crossed corners (`signoff/crossed`, not run by CI) |
| tests | script tests and their cases, planted faults, the RTL testbench and its Makefile |
| doc | design review, design notes and the layout picture |
