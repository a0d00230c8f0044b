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

RESULTS

Every figure above comes from the schematic (ngspice, the PDK's models, junction areas and
estimated wire loads), since nothing is drawn yet. Rows that are not met or not built are listed
with their reasons in `signoff/pending`.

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

WALLTIMES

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
