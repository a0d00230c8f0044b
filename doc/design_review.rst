Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it by reading and arithmetic and
reported only faults that they could show. A second reading of the plan added three cases
(rows 13 to 15), and a review of the first landing, which read the netlists, benches, scripts
and logs and ran a clean clone's CI, added rows 16 to 23. A reading of the plan for the engine
and the model against the circuits as built, by arithmetic only, added rows 24 to 28. A review of
the engine landing, which ran the latch alone and in its array and a clean clone's CI on two cores,
added rows 29 to 32. Each row names the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The decode folds. With odd bits inverted, the count of ones goes 0 to 15 and back over one
       ring period, so phases m and 29 - m read alike, and at 49 steps a sample the tracker drifts.
     - high
     - Index is ones - 1 in the filling half and 29 - ones in the emptying half. The half is taken
       as the majority of b[0], b[1] and not b[14], because b[0] alone folded a wrong bit 0 by up
       to 15 steps (see the design notes).
     - RTL bench: all 30 states, a wrong bit at every position, all 32768 words. whole bench.
   * - 2
     - The LMS offset weight steps the wrong way, so the DC part of e grows each word and every
       weight diverged by word 4,876 in a numpy run.
     - high
     - w0 steps with e, and g, w2, w3, w4 step against e times Dm to Dm^4.
     - rtl bench, case known_curve: a synthetic pair with a known curve and a DC offset, whose
       weights must reach their analytic values; the numpy reference matches it word for word.
       The planted fault lms_sign flips one step and must fail that bench.
   * - 3
     - The span fails at fast. With an effective threshold near 0.33 V at ff and 105 C the span is
       1.29 to 1.37, and longer devices lower the threshold.
     - high
     - Span budget of 1.5 at fast and at most 3.0 at slow. Ring devices at 0.13 um, where the
       threshold of this kit is highest (0.41 V typical, 0.30 V fast, against 0.19 V and 0.08 V at
       1 um).
     - vco bench at every corner on the schematic.
   * - 4
     - The first stage runs out of headroom at slow. A five-transistor OTA cannot pull the pass
       gate below Vin - Vtn, about 0.61 V at Vin = 0.95 V, while the gate must reach 0.42 to 0.54 V.
     - high
     - The plan's symmetrical OTA ran out of headroom at slow as well, so the first stage is a
       folded cascode with an NMOS input pair (see the design notes). Its output reaches the
       0.53 V that the pass gate needs at slow with Vin = 0.95 V.
     - psrr and loop benches at slow, Vin 0.75 and 0.95 V.
   * - 5
     - Phase margin falls to 40 to 48 degrees at slow with Vin = 0.75 V, where the ring current and
       the pass device's pole are lowest.
     - high
     - Design for 60 degrees at slow, 0.75 V, with unity gain 25 to 40 MHz at every corner.
     - loop bench at every corner, Vin 0.75 and 0.95 V.
   * - 6
     - 60 dB of DC loop gain is not available, because the pass device drives the ring's own
       conductance and adds only 9 to 15 dB.
     - medium
     - DC rejection is designed from the first stage and the pass gate following vdd (row 15),
       not from the loop gain.
     - psrr bench at every corner.
   * - 7
     - The count tracker slips on a full-scale step at slow: with 100 MHz of loop bandwidth the
       count moves 16.9 steps in one sample and the tracker stays 30 steps low.
     - medium
     - Unity gain at most 40 MHz, and a sticky slip flag for any count change above 12 steps.
     - Front-end RTL bench: a 16-step change sets the flag, a 10-step change does not. rtl
       bench, case count_jump: the engine holds its weights and takes the origin again.
   * - 8
     - A cubic correction leaves -62 to -66 dB at slow, where the ring runs 0.15 to 0.35 V above
       threshold, and a three-parameter alpha-law fit hides it.
     - high
     - The engine adds w4 D^4, and the model's curve is a fifth-order polynomial fitted on
       alternate points of a 21-point sweep and checked on all 21.
     - rtl bench, case quartic_curve (w4 takes the quartic term, not w2); model bench at slow,
       whose curve is checked on all 21 points.
   * - 9
     - The settling figure measures noise: short-window harmonic bins sit near -87 dBc while the
       converged distortion is -90 to -110 dB.
     - high
     - Settling is read from the weights applied to the noise-free curve every 256 words.
     - model bench (settle_samples) and the settle tests of scripts/model_figures.py.
   * - 10
     - The whole-circuit figure carries the tracker's offset, a multiple of 30 set at reset, and a
       comparison modulo 30 would hide a whole-turn slip.
     - medium
     - One continuous staircase. The figure compares level differences, folds only the first
       level's offset, and reports any count jump above 14 steps as itself.
     - Script tests: an offset of -60 passes, a planted slip fails, a folded decode fails.
   * - 11
     - CI does not fit 30 minutes: about 375 CPU-minutes of benches and one 35-minute whole run.
     - high
     - Benches budgeted from a timed core transient, latch replicas in the ring benches, a short
       whole staircase from .ic.
     - Per-bench wall times in the README.
   * - 12
     - Power margin is gone at the top of the range, since ring current doubles from 0.75 to
       0.95 V.
     - medium
     - Ring current budgeted at 0.95 V. The whole bench prints the mean and each level's power.
     - whole bench at tt.
   * - 13
     - Separate DC trackers give the two channels different origins, so one polynomial cannot
       linearise both. At slow with a span of 3.0 and a -3 dBFS tone centred at 0.83 V, the
       origins differ by about 9 mV and HD2 lands near -57 dB after convergence. A tone centred on
       vcm hides it.
     - high
     - Both channels must keep one origin: align their multiples of 30, subtract one shared
       offset and let w0 take the rest. The model bench needs off-centre tones.
     - rtl bench, cases off_centre and reset_at (channel models); the engine's fixed origin.
   * - 14
     - With a quiet input the gain weight g drifts without limit: E[e Dm] is -sigma^2 whatever g
       is, so g gains mu sigma^2 every word, and a returning tone then pulls w3 and gives HD3 near
       -35 dB until the weights reconverge.
     - medium
     - Freeze the weight updates while the windowed power of Dm is below a threshold well above
       the noise, and saturate g. The engine bench needs a tone, long idle, tone case.
     - rtl bench, case level_gate: -3 dBFS, a long -17 dBFS stretch, -3 dBFS, long idle, and
       the tone again, with the weights held through the quiet stretches.
   * - 15
     - The symmetrical OTA does not make the pass gate follow vdd: its two PMOS output
       conductances cancel, the gate stays referred to ground, and DC rejection is only the first
       stage's gain, about 40 dB against the 50 dB required.
     - high
     - The symmetrical OTA was dropped for headroom at slow before its rejection was measured.
       The folded-cascode first stage has an NMOS side of much higher output resistance than its
       PMOS side, so the pass gate follows vdd at DC, and its gain is at least 54.7 dB at every
       corner. The pass device's gm/gds is not counted.
     - psrr bench at every corner, Vin 0.75 and 0.95 V (the row psrr_dc), which also prints the
       pass gate's share of the rail step (gate_ratio).
   * - 16
     - A clean clone's CI took 89 minutes on 8 cores (404 CPU-minutes, the whole bench alone 138)
       before the drawn core, mismatch and faults add runs. Magic extracts every finger as a
       transistor, which would take the core from 94 to about 670 devices.
     - high
     - At most 150 CPU-minutes and 30 minutes of wall time on 8 cores. Shorter benches (see the
       design notes under Bench cost) and an extraction with parallel fingers merged.
     - The README's table of CPU time per run, from the final clean-clone CI run.
   * - 17
     - psrr and loop built one channel from jiaro_buffer and jiaro_ring, so once the core is drawn
       they would still judge the schematic.
     - high
     - Both benches instantiate jiaro_core and judge both channels. fb_main and fb_half are core
       ports, tied to their vreg in jiaro_pair, so the loop bench opens them on the extraction.
     - psrr and loop at every corner.
   * - 18
     - vreg slewed upward at 3.8 V/us, set by the 10 uA fold sink, where a full-scale 2.5 MHz tone
       needs 1.6 V/us, so the fold branch swung by 40 % of its current at the band edge.
     - medium
     - Fold sinks at 40 uA. The startup bench steps the input over the whole range and prints
       the slew, held by the project's row slew (at least 6.3 V/us).
     - startup at every corner.
   * - 19
     - startup showed vreg settling and the rings running, but not which mode a ring starts in.
     - medium
     - startup counts the edges travelling round each ring from the delay between phases two
       stages apart and the period, held by the project's row ring_mode (exactly one).
     - startup at every corner.
   * - 20
     - The model bench's transistor part runs at every corner and with five mismatch samples
       each, so at the landed cost a 21-level sweep would take about 270 CPU-minutes.
     - high
     - About 2 CPU-minutes per run for the transistor part.
     - model bench; the README's CPU table.
   * - 21
     - vco recorded only ph_main0, so the half ring was never judged.
     - medium
     - vco drives vin and vhalf directly and judges both rings.
     - vco at every corner.
   * - 22
     - vco's first two levels sat 0.2 to 0.9 MHz off the curve that the others follow, because the
       start had not settled, which puts 0.1 to 0.2 % of span of misfit into a fifth-order fit.
     - medium
     - The sweep starts settled and enters every level by the same 10 mV step, frequency comes
       from the phase advance over whole clock periods, and the bench prints the fifth-order
       misfit (misfit_pct).
     - vco at every corner.
   * - 23
     - A 50 mV rail step with a 1 ns edge puts a 30 mV spike on vreg that recovers in about
       20 ns. Above the loop's bandwidth the rail reaches the ring almost undivided, and a SoC
       rail's noise near the clock and its harmonics folds into the band.
     - low
     - The datasheet shows rejection against frequency up to 320 MHz from the same bench's
       step record (scripts/rejection.py).
     - psrr bench record; the datasheet's rejection plot.
   * - 24
     - settle_samples could not be read as defined. Each word carries about 2.5 LSB rms of noise,
       the weight jitter sets the converged THD near -80 dB, and a single read of THD from the
       weights is a one-degree chi-square variable, of which only 11 % fall within 1 dB of the mean.
     - high
     - THD is averaged in power over a centred window of 2^16 words (256 reads), and the figure is
       the first read after which that average stays within 1 dB of the mean of the last 2^16
       words.
     - Settle tests of scripts/model_figures.py: a known exponential with one-degree chi-square
       jitter, and a trajectory that never settles.
   * - 25
     - A DC tracker, not a fixed point, set the polynomial's origin. At slow, a reset with the input
       at 0.92 V left the count at vcm 6,940 LSB from zero, and the weights grew threefold per
       word; with cal_enable low a moving mean took HD2 from -70 to -49 dB.
     - high
     - One fixed origin: after reset or a slip the engine aligns the channels' multiples of 30,
       averages 2 D_half - D_main over 4096 words with the weights held, and subtracts it from both
       channels until the next reset or slip. w0 takes the rest.
     - rtl bench, cases reset_at (0.92 and 0.78 V), off_centre and enable_low.
   * - 26
     - Updates at moderate levels let the main channel's noise bias g and w3: after a long
       -17 dBFS tone, HD3 reads -50.5 dB when the tone returns to -3 dBFS.
     - medium
     - Updates run only while the windowed variance of Dm is above about -10 dBFS, and g saturates.
     - rtl bench, case level_gate.
   * - 27
     - thd_gain_db from a run that calibrates from word 0 reads "before" over words that are
       mostly calibrated already, so a 39 dB gain reads 19.4 dB.
     - medium
     - cal_enable is held low for the first 2^16 words, which give THD before calibration.
     - model bench (thd_gain_db).
   * - 28
     - curve_error_pct compared the fit with its own points, so it could not fail; a ramp's lag
       would move every frequency 10.5 mV and still read 0.05 %.
     - medium
     - The figure compares the channel model's own output at 0.78, 0.85 and 0.92 V with settled
       transistor levels in the same bench.
     - model bench (curve_error_pct).
   * - 29
     - The phase latch cannot resolve a small input at the ring's upper crossing. Alone at a common
       mode of 0.865 V, with 500 ohm and 130 fF on each input, stepped from -150 to +150 mV one step
       a clock, q alternates on every clock at tt and slow, because the PMOS input pair is off and
       the latch stage decides from its own history (326 fJ a cycle). The latch bench alternated the
       sign on every edge, so a toggling latch passed latch_decision.
     - medium
     - A complementary input stage: the PMOS pair decides the lower crossing and an NMOS pair the
       upper one, and the precharged latch stage draws nothing until an input stage moves. The latch
       bench drives repeated signs (-9, -3, -1, +1, +1, +3, +9, -1, -1 mV) at both crossings, fails
       any wrong decision and prints the dead band. A bench of one ring with its real latch array
       judges every decision against the sign of its pair at the latch's own sampling instant. The
       kickback (6 to 10 mV peak to peak) is over the plan's 5 mV and stays in the pending list.
     - latch bench at every corner and its keeper fault; array bench at slow with Vin = 0.95 V and
       five mismatch samples (array_decisions), and at tt and fast and 0.75 V by ``make
       array-corners``; the whole bench's per-sample count (row 30).
   * - 30
     - whole.code_error_lsb cannot see a wrong reading between the ends of its window, since each
       level's mean count telescopes to (last phase - first phase)/20, and the bench saved only
       ph_main0 and ph_half0.
     - medium
     - The whole bench saves every phase, both ring supplies and every latch output, decodes the
       ring's own word at the latches' aperture (fitted from the run's own decisions) and counts
       the samples whose decoded phase is a step or more off (sample_errors, at most 0) and each
       latch's wrong decisions.
     - whole bench at every corner (sample_errors).
   * - 31
     - CI cost against the machine's size. The clean clone's CI took 322 to 355 CPU-minutes of
       user time on 8 cores and 147 minutes on 2, past CI's 120-minute cut-off, and the cost table
       read ngspice's "Total analysis time", which is elapsed time.
     - high
     - Each deck prints ngspice's own user and system time and .ci/run the total of make test.
       The drawn core's span row runs two levels, psrr runs at reltol 1e-3, the model bench sweeps
       the core without the latch replicas, and the whole bench runs its front end in Verilator with
       the trapezoidal rule and KLU (design notes, CI cost and Benches).
     - The README's table of CPU time per run and in all, from the final clean-clone CI run.
   * - 32
     - At 1.08 V and 105 C with Vin = 0.95 V the pass device has 126 mV across it against a hot
       saturation voltage of 185 to 211 mV, gm/gds falls to 2.7 to 4.5 and the loop bench prints no
       margin, because the loop gain is under one at its lowest tone.
     - high
     - The pass device is 2400u/0.2u, which holds gm/gds at 8.5 to 11.5 there with 128 mV across
       it. PSP gives a saturation voltage of at least 0.15 V at 105 C even in weak inversion, so the
       device stays 22 to 35 mV short of it, and that stays in the pending list. The loop bench adds
       a 5 MHz tone, keeps the crossing with the least margin, and fails where even that tone is
       below one.
     - ``make crossed`` on the extracted core at ff and ss, 1.08 V, 105 C, both inputs (loop, psrr,
       startup; README table); loop, psrr and startup at every locked corner.
