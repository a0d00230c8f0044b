Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures come from the
schematic at the corner named, simulated in ngspice with the PDK's models.

Buffer
------

Symmetrical OTA out of headroom
   At slow (ss, 1.08 V, -40 C) the PMOS mirror diode of the symmetrical OTA needs 0.55 to 0.74 V,
   which leaves the input device's drain below its source plus its saturation voltage at
   Vin = 0.95 V. The first stage is now a folded cascode with an NMOS input pair, and the fold
   nodes sit 0.15 to 0.2 V below vdd.

Mirror at the bottom ran out of room at fast
   With the low-voltage cascode mirror on the NMOS side, the mirror device had only 0.15 to 0.2 V
   of gate overdrive beyond its saturation voltage at fast, with no room for the cascode. The
   mirror moved to the PMOS top, and the NMOS side became plain cascoded current sinks.

Pass gate did not follow the rail
   A first stage whose output is referred to ground makes the pass device see every millivolt of
   vdd as gate drive, so DC rejection falls to the first stage's gain. The NMOS side of the folded
   cascode now has a much higher output resistance than the PMOS side, so the pass gate follows
   vdd at DC (0.91 to 1.00 of a rail step in the AC analysis), and the first stage's gain is 54.7
   to 63.2 dB over the corners.

Pass device at minimum length
   At 0.13 um the pass gate had to travel from 0.46 to 0.98 V across the corners, and the device
   was not saturated at slow with 130 mV across it. It became 700 um wide at 0.3 um, where the
   threshold spread between slow and fast is smaller. At slow with Vin = 0.95 V it was still only
   2 mV past its saturation voltage (gm/gds about 10), and hot at 1.08 V it fell into triode (see
   the next notes).

Top mirror in strong inversion
   A 40u/1u top mirror had 0.25 V of saturation voltage at fast, which put the output cascode in
   triode and left 29 dB of first-stage gain. It is 200u/1u in weak inversion.

Flicker noise of the top mirror
   The first cut had 22.4 uV rms input-referred noise from 1 kHz to 2.5 MHz, mostly the top
   mirror's flicker noise. Four times its area gives 17.5 uV at tt. The larger mirror pole cost
   phase margin (54 degrees), won back with a 1 kohm nulling resistor and a retuned Miller
   capacitor.

Bias currents off by 30 %
   The bias diode and the current sinks had different finger widths, and the narrow-width effect
   gave 30 % more current than the width ratios. Every mirror now uses equal finger widths.

Slow upward slew
   Only the fold sink pulls the pass gate down, and at 10 uA it limited the upward slew of vreg
   to about 3.8 V/us, where a full-scale 2.5 MHz tone needs 1.6 V/us. The fold branch then swung
   by 40 % of its current at the band edge, a distortion that the static calibration cannot
   remove. Raising the sinks to 25 uA gave only 4.9 V/us at slow in the startup bench, against
   the 9.6 V/us that 25 uA into the 2.6 pF Miller capacitor predicts: the gate also carries the
   pass device's own gate capacitance, about 2 pF, and moves further as the ring current grows
   with vreg. The sinks now run at 40 uA (the bias leg at 8 uA), which gives 7.7 V/us at slow
   (startup bench, schematic). The more strongly biased PMOS cascodes also moved the fold nodes'
   pole up, so the loop's unity gain rose from 38 to 45 MHz at slow with Vin = 0.75 V and its
   phase margin from 69 to 76 degrees (loop bench). That is above the plan's 40 MHz, which was
   set so that a full-scale step moves the count by fewer than 12 steps a sample. The slew limit
   now spreads that step over about eight samples, so we kept the faster loop.

Pass device short of saturation when hot
   At 105 C and 1.08 V with Vin = 0.95 V the 700u/0.3u pass device had 129 mV across it against
   a saturation voltage of 185 mV (ss) and 211 mV (ff), and its gm/gds fell to 4.6 and 2.8. These
   figures, and the others in this note and the next two, come from an operating point and an AC
   analysis of one schematic buffer closed on itself, with the ring replaced by its mean current
   (measured on a ring alone at 0.75, 0.85 and 0.95 V) and 1 pF. No size brings the saturation
   voltage under 129 mV there, because PSP gives at least about 0.15 V at 105 C even in weak
   inversion. We run the device at a low inversion level instead and hold gm/gds near the 9.8
   that slow had. The first try was 2800u/0.3u, which gave gm/gds 13.4 (ss) and 9.5 (ff), but
   with four times the gate area the upward slew at slow fell to 6.0 V/us (a transient of the
   same deck, which read 7.7 V/us for the old device against 7.8 from the extracted core).

Short pass device lifts the gate at fast
   2800u/0.15u kept the gate area down and gave gm/gds 11.2 (ss) and 8.6 (ff) hot at 1.08 V. At
   fast with Vin = 0.75 V, where the device has 0.57 V across it and the least current, its
   threshold drops with drain bias at that length, and the gate rose to 1.08 V, 0.24 V below
   vdd. The PMOS cascode of the fold was then left 79 mV, and DC rejection at ff, 1.08 V, 105 C
   fell to 55 dB.

Cascode bias moved too far
   To win room for the cascode at fast, the cascode bias diode and its copy went from 2.6 to
   5.2 um, which raises vcasp and the fold nodes. The top mirror then had only 0.10 V across it in
   weak inversion, lost its output resistance, and DC rejection hot at 1.08 V fell by 5 to 9 dB.
   The diode and copy are now 3.2 um, a smaller step.

Pass device as built
   The pass device is 2400u/0.2u in 120 fingers of 20 um. Hot at 1.08 V with Vin = 0.95 V it has
   gm/gds 11.5 (ss) and 8.5 (ff) with 129 and 128 mV across it, against saturation voltages of 150
   and 163 mV. At fast with Vin = 0.75 V its gate sits at 1.00 V, and the top mirror and the
   cascode have 150 and 165 mV across them, against 176 and 179 mV before. On the extracted core
   the upward slew at slow is 7.6 V/us (startup bench), and the loop's unity gain lies between 22
   and 41 MHz over the locked and hot, low-supply corners. That is inside the plan's 25 to 40 MHz
   except at slow with Vin = 0.95 V (41.1 MHz) and hot at 1.08 V (Crossed corners). The pass row
   is wider, and the drawn core now covers 81,750 um2 against the 75,460 um2 of the Layout notes.
   The buffer's own current moved by under 1 uA. It is 214 to 220 uA at tt and 231 to 237 uA at
   fast in the same deck (tail 120 uA, fold sinks 2 x 40 uA, cascode bias 2 x 8 uA at tt), so it
   stays above the plan's 200 uA, as it was before.

Ring
----

Fingered ring ran too fast
   The first ring (12u/24u at 0.13 um, split into fingers) ran at 700 MHz at 0.85 V, tt, against
   about 563 MHz for the same widths drawn as single fingers, because shared drains carry less
   junction capacitance. We moved to 14u/28u and trimmed every phase with a 4 x 4 um MIM
   (about 24 fF). The ring now runs at 565 MHz at 0.85 V, tt, with 130 to 134 fF on every node.

Slow corner below the planned floor
   At slow and 0.75 V the ring runs at 199 MHz, under the 250 MHz floor that the plan gives for
   every corner. A ring fast enough for 250 MHz there would pass 600 MHz at tt, and a longer
   channel (0.15 um gives about 228 MHz) costs span at fast (1.65 instead of 1.71). We kept
   0.13 um. The floor is a budget, not a row, and the count tracker works at any rate, so the
   cost is fewer phase steps per sample at slow. With the drawn core's wiring the ring runs at
   171 MHz there (vco bench, extracted), about 16 steps a sample. This stays open for the next
   pass on the ring.

Layout
------

Kit generators draw at the origin
   The kit's MOS, MIM and rppd generators reset the box to the origin before they draw, so every
   device of the first cut landed on the others at (0, 0). Each device size is now a cell of its
   own, drawn once and placed by its centre.

Cells left over from an earlier run
   Magic loads a cell from a .mag file on disk before drawing a new one, so a second run added
   its pins to the first run's top cell and LVS found every phase port labelled twice. The
   script deletes build/layout/\*.mag first and writes only the GDS.

Vias too small to cut
   Where a 0.3 um spine crossed a 0.3 um track, the via box came out 0.1 um wide and wrote no
   cut, so nbias and the other narrow spines were open from their tracks. Via boxes are now at
   least 0.2 um.

Implant rules at the gate ends
   With only the bottom row of gate contacts, the generator put the guard ring close to the top
   end of every gate, and the KLayout deck found 536 pSD.i and 230 pSD.j errors. Both contact
   rows are drawn, and the gates are wired at the bottom row.

Minimum metal area and wide metal5
   Via stacks with 0.3 um pads failed the 0.144 um2 minimum area on metal2 to metal4, so pads
   are 0.4 um. The metal5 bridge from the Miller cap's bottom plate to the vreg track was 43 um
   wide, over the 30 um allowed without slits, and is now 24 um.

Caps under the buffer
   The first floorplan put the Miller and decoupling caps under the buffer rows and left half of
   each channel empty (116,470 um2). The caps now sit beside the buffer rows, with the pass row's
   vreg and gate tracks running over them (75,460 um2).

Long phase wires
   With one track level per phase, every phase was drawn 126 um long to match the longest. The
   phases now share five levels, which cuts the drawn length to 77 um. The extraction still
   gives 39 to 45 fF of wiring per phase against the 5 fF that the schematic estimated, and the
   ring runs at 521 MHz at 0.85 V (tt, core alone, vin fixed) against 584 MHz from the
   schematic. The node stays inside the plan's 120 to 180 fF, so the trim caps were kept. The
   spread of 5.3 fF between phases comes from their different neighbours.

Per-finger extraction runs slower
   Magic extracts one transistor per finger (766 in all). Simulated that way the ring runs at
   450 MHz, against 521 MHz for the same layout with its fingers merged. In the kit's models one
   28 um device of eight fingers and eight 3.5 um devices with the same diffusion carry the same
   current to seven digits, but the eight devices have 9.8 fF more gate capacitance at every gate
   bias (tt, drain at 0.85 V), a fixed term of about 1.4 fF for each device. Every device here is
   one generator cell, whose fingers share one gate connection, so we take that term once per
   cell and sign off on the merged netlist (scripts/merge_fingers.tcl). It also takes 27 s of
   CPU for 100 ns of the core against 216 s. Which form the silicon follows is not settled here.

Latch
-----

StrongARM too slow at slow
   The single-stack PMOS-input StrongARM took 0.81 ns at best to resolve 1 mV at slow, against
   0.6 ns. At ss, 1.08 V and -40 C, Vtn + \|Vtp\| is about 1.12 V, above the supply, so the
   cross-coupled pair barely regenerates. Wider or longer regenerating devices did not help. We
   moved to a double-tail latch with a PMOS input stage.

Ring phases cross near the rails
   A phase latch compares two adjacent phases, which are complementary, so their difference
   passes zero only while one rises and the other falls. A lone ring on a fixed vreg of 0.75 and
   0.95 V, with the latch input load and the clock, showed those crossings at 5 to 15 % and 86 to
   94 % of vreg at tt, slow and fast, highest at 0.863 V. The latch bench therefore decides 1 mV
   at 0.865 V and at 0.086 V.

The first double-tail latch decided from its history
   The PMOS-input double-tail latch passed the old latch bench, whose sign alternated on every
   edge, with 0.575 ns at slow. Driven with repeated signs it alternates: on the present bench
   (below) it gives 9 wrong decisions of 18 at tt, at both crossings, and a dead band covering
   every step up to 9 mV (schematic latch, latch bench, tt, nominal; 327 fJ per cycle). Two
   causes. At the upper crossing its PMOS pair is off (dp and dm stay near -0.15 V), so the
   latch stage decides alone. At both crossings its NMOS latch tail starts with the clock, while
   dp and dm move only after the local clock inverter and the pair: for 50 to 100 ps the latch
   stage amplifies whatever imbalance outp and outm have, and the largest is the q driver's gate
   on outm, whose load depends on q. A complementary input stage on the same latch stage still
   alternated at the lower crossing for that reason (tt, 1 mV and 10 mV).

Complementary double-tail latch
   circuits/jiaro_strongarm.sp now has two input stages. A PMOS stage (0.4 um pair, 1.4 um
   tail on the inverted clock) decides the lower crossing: dp and dm rise from 0 V, dp first when
   inp is lower. An NMOS stage (0.3 um pair, 0.6 um tail on the clock) decides the upper one: np
   and nm fall from the supply, np first when inp is higher, and small inverters turn them into
   ep and em, which rise. The latch stage is precharged high by the clock and has one tail per
   side: outp discharges through devices gated by dp or em, outm through dm or ep, so nothing
   flows in it until an input stage has moved, and it cannot start from its history. A stage
   whose pair is off adds nothing. q's PMOS drivers take their gates from set and reset inverted
   again rather than from outm and outp, so q does not load the latch stage by its level.

Regeneration at slow
   With outp and outm discharged by both tails the latch stage fell to about 0.53 V at slow, where
   both its NMOS and PMOS are near threshold, and 1 mV took 0.86 ns (upper) and 0.96 ns (lower)
   on an exploratory bench like the latch bench (15 latches, 5 ps step, schematic, nominal).
   Two 0.15 um PMOS pull-ups, each gated by its own output's inverter (set or reset), hold the
   outputs up while they regenerate; the loser's turns off as it falls, so none fights the
   latch after the decision. With 1.2 um tails, the larger PMOS stage and 0.6/0.3 um set and
   reset inverters, 1 mV takes 0.592 ns at slow.

Latch bench
   benches/latch.sp drives the latch under test through 500 ohm and 130 fF per input, among its
   two neighbours (which share its inputs) and two instances of six latches each (m=6) on the
   array's clock buffer, with 4 fF on every q. Each crossing gets one staircase, one step per
   clock: -9, -3, -1, +1, +1, +3, +9, -1, -1 mV, 18 edges in all. scripts/latch_decision.tcl
   judges every decision against the sign driven at its edge; any wrong one makes decision_ns the
   whole period (3.125 ns, past the row). The 1 mV decisions that move q (-1 to +1, and +9 to -1)
   are timed. It prints the dead band at each crossing (the largest step that q failed to follow,
   0 when none), energy per cycle, and kickback: the peak to peak over one period of each input
   against an unloaded copy of its RC network. The m=6 instances gave the same clock edge and
   decisions as twelve latches at tt at a third of the CPU; reltol 1e-3 and 1e-4 gave the same
   decision times at slow to 1 ps.

Latch results
   Schematic latch, latch bench, nominal devices, run of this branch:

   ====== =========== =========== ========= ========= =========== =====
   corner decision ns wrong of 18 dead band energy fJ kickback mV CPU s
   ====== =========== =========== ========= ========= =========== =====
   tt     0.374       0           none      74        8.0         83
   slow   0.592       0           none      57        6.2         86
   fast   0.252       0           none      110       10.3        88
   ====== =========== =========== ========= ========= =========== =====

   The slowest is always q rising after -1 to +1 mV at the lower crossing (slow: 0.576, 0.550,
   0.592, 0.566 ns for the four timed edges). Energy is the worst period, q moving; held periods
   take 41 to 51 fJ at slow. Clock edges at the latches stay 45 to 65 ps (10 to 90 %), so the
   15-latch buffer of jiaro_latches.sp still serves. The planted fault (q keeper's NMOS at
   1.5 um) gives 0.613 ns at slow (0.392 tt, 0.269 fast), so latch_decision still catches it,
   13 ps past the row (patch applied to a copy of this branch, latch bench, nominal).

Kickback over the plan
   The kickback is 6.2 to 10.3 mV peak to peak against the plan's 5 mV; the old latch gave
   4.1 mV on the same bench. The larger part comes at the clock's falling edge, when dp and dm
   are reset (-4.6 mV at the lower crossing, tt) or np and nm precharged (+4.3 mV at the upper);
   the rising edge gives -2.4 and +3.4 mV. Reset and precharge devices of 0.5 um length gave
   6.6 mV at tt and 0.607 ns at slow; with a 0.3 um PMOS pair as well, 5.0 mV at tt and 4.6 mV at
   slow, but 0.626 ns. Open, and listed in ``signoff/pending``.

Replicas of both input stages
   benches/jiaro_phase_load.sp now holds both input stages of every latch (tails, pairs, reset and
   precharge devices, 150 devices a ring against 75), and leaves out the inverters behind np and
   nm and the latch stage, which only load nodes that swing rail to rail either way. With it the
   vco bench at tt took 1136 s of CPU (about 640 s before) and read a span of 2.1298, no falling
   step and a fifth-order misfit of 0.052 % of span (0.015 % before): the larger kickback beats
   with the ring.

Array bench
   benches/array.sp runs the drawn core (extracted) with vin and vhalf at the input, the real
   jiaro_latches on the main ring, and the half ring without latch loads, since only the main
   array is judged. The clock runs at 320 MHz with 50 ps edges through 50 ohm. The rings start
   from alternating levels whose high level is the input, which leaves vreg 46 mV high at 1 ns
   and within 1 mV by the seventh clock at slow, so the bench skips eight clocks and judges the
   next 16. scripts/array_decisions.tcl reads each latch's q one period after each clock edge
   (50 % at clk) and finds, for each latch and crossing (upper: the pair crosses above vreg / 2),
   the instant in 0 to 250 ps after the edge, on a 1 ps grid, at which fewest of its decisions
   disagree with the sign of its pair; those that still disagree are wrong, as is one whose pair
   keeps its sign against it through the window, or a q between 20 and 80 % of the supply. A
   decision whose pair differs by less than 0.1 mV at that instant is a near-tie, counted
   neither way and printed. The aperture printed for a crossing is the median of the latches'
   instants, with each latch's range. The row array_decisions holds the wrong decisions at zero
   at slow, 0.95 V, five mismatch samples.

Array results
   The first form of the bench, which judged 16 clocks from the fourth while vreg still settled
   from the start. Schematic latches with the extracted core, 240 decisions per run,
   scripts/array_decisions.tcl as committed (the 400 ps window; the runs' own post logs were
   read again with it). Apertures in ps after the clock's 50 % at clk; "allowed" is the range of
   upper-minus-lower differences that the decisions leave where both crossings have one common
   instant.

   ================== ===== ======== ======== ========== ======== =====
   run                wrong upper ps lower ps difference allowed  CPU s
   ================== ===== ======== ======== ========== ======== =====
   slow 0.95 sample 1 1     178      235.5    -57.5      -64..-51 487
   slow 0.95 sample 2 0     203      248      -45        -49..-41 487
   slow 0.95 sample 3 0     191.5    219.5    -28        -35..-21 476
   slow 0.95 sample 4 0     187      242      -55        -106..-4 448
   slow 0.95 sample 5 0     168.5    223      -54.5      (median) 494
   tt 0.95 nominal    0     129.5    162.5    -33        (median) 458
   tt 0.75 nominal    0     187.5    154      33.5       -35..102 417
   fast 0.95 nominal  0     99.5     115.5    -16        -29..-3  507
   fast 0.75 nominal  0     123      120      3          -4..10   303
   slow 0.75 nominal  0     238      237.5    0.5        -75..76  294
   ================== ===== ======== ======== ========== ======== =====

   The slow samples are the CI row (signoff sim signoff/jiaro.toml array --corner slow); the
   others come from one run of make array-corners (nominal, one sample each). Both printed their
   own summaries with an earlier form of the script (a 250 ps window, medians only); the figures
   here are the same runs read again. "(median)": no one instant served every latch at one
   crossing, each latch's own range being consistent; at tt 0.95 V
   latch 0 must sample before 128 ps at the upper crossing and latch 7 after 132 ps, nominal
   devices, so the extracted phases differ among themselves by a few ps. The old latch sampled
   at 72 to 79 ps (upper) and 59.5 to 61 ps (lower) at tt: the new input stages sample later,
   and the lower crossing now later than the upper at 0.95 V.

Wrong decision at slow, sample 1
   Latch 4 (ph4 against ph5) at the lower crossing: at clock 3 its pair crossed 229.6 ps after
   the clock (falling, 23.9 mV/ps) and it decided the sign before the crossing; at clock 11 its
   pair crossed later, at 233.5 ps (falling, 16.4 mV/ps), and it decided the sign after it. No
   single instant explains both. vreg was still settling from the start: 1.051 V at clock 3 and
   0.958 V at clock 11, so the pair crossed at 0.117 V and 0.091 V. The PMOS stage integrates its
   input while dp and dm rise, and its effective instant moves with the crossing's level and
   slopes; at slow it lies so late (about 230 ps) that the ring crosses while the latch decides.
   A 1 mV offset shifts the instant by only 0.05 ps at these slopes, so the mismatch sample
   matters by which latch meets such a pair of crossings, not by its offset. The failing case
   stays in the row. The same sample run again with a 5 ps time step (405 s of CPU) had no wrong
   decision, but its ring drifted against the clock differently (latch 4's pair crossed 171.5 ps
   after clock 3 instead of 229.6 ps), so that pair of crossings did not recur: the rerun says
   nothing about how rare the case is, only that the conflict, 4 ps, is near the bench's time
   resolution. The cause was the bench: at clock 3 vreg stood 100 mV above the highest input,
   because the rings were released from 0.7 V into a buffer at 0.95 V, and the two crossings
   came from two different supplies. The bench now starts the rings at the input level and skips
   eight clocks. Run again at slow with Vin = 0.95 V (signoff sim of the array bench, five
   samples), every sample had no wrong decision, with apertures of 189 to 199 ps at the upper
   crossing and 241.5 to 254 ps at the lower one (nominal: 195 and 200 ps).

Array bench cost
   The first form cost 417 to 507 s of CPU a run on a machine running 10 to 17 jobs on 8 cores.
   Without the half ring's replicas and with eight more clocks it took 317 s at slow, nominal,
   with few other jobs, so the row's five samples cost about 26 CPU-minutes.

Whole bench's search window at slow
   The whole bench's script looked for pair crossings up to 250 ps after each clock edge. The new
   latch samples 216 and 244 ps after the clock at slow, so too few crossings lay after the
   aperture, and the script stopped with no aperture at slow. It now searches up to 450 ps; on
   the same slow run it then read no sample error, no wrong latch decision and 0.087 LSB of code
   error, and tt and fast read as before.

Latch instants spread past the whole bench's tie window
   The whole bench at tt with the new latch counted one sample a step off (main channel,
   106.378 ns, decoded 2 against 1). Latch 2's pair crossed at the upper crossing 11.5 ps after the
   aperture that the run's decisions fit for all latches of that crossing (137.2 ps), just outside
   the 10 ps tie window, and the latch took the sign after the crossing. The new input stages
   sample 137 to 159 ps after the clock at tt instead of 60 to 79 ps, and their instants move with
   the crossing's level and slope, so one latch sampling 12 ps after the others reads its pair's
   sign late. A step that late is 1/8 of a ring step at vreg 0.8 V, and the next sample takes it
   back, so it adds to the count's first-difference noise rather than to its mean (code_error
   0.066 LSB). Open, and listed in ``signoff/pending``.

Engine front end
----------------

Decode folded on a wrong bit 0
   Taking the half of the ring period from b[0] alone folds the index when bit 0 itself is wrong
   far from the moving edge: in the RTL bench, 26 of 450 words with one wrong bit decoded up to
   15 steps off. The half is now the majority of b[0], b[1] and not b[14], which equals b[0] in
   every one of the 30 ring states. Two words that lie exactly between states two apart
   (100...001 and 011...110) are decoded to the state between them.

Clock counted twice by the bridge
   An adc_bridge input between its low and high thresholds arrives as unknown, and a clock that
   passed 0, X, 1 clocked the design twice. The wrapper reads anything but a clean 1 as 0, and
   the whole bench uses one threshold at mid-supply.

Wide cosimulation vectors
   A 51-bit output vector hung ngspice, while 32 bits worked. The wrapper brings out only the
   counts, the slip flags and the word strobe (19 bits).

Benches
-------

Whole-circuit counts lagged the ring
   The first whole run at tt gave 0.85 LSB. The main channel's 70 mV steps take about 40 ns to
   settle, because vreg slews upward slowly, and the front end's count trails the latch decision
   by 6 clocks, so the counts read in a window held decisions from 6 clocks earlier than the
   ring edges counted in it. The script now takes the ring's rate over the decisions that the
   counts hold, and the same run gives 0.040 LSB.

Operating point failed at slow
   With one ring node held by .ic, the transient's operating point at slow failed after gmin and
   source stepping ("timestep too small"), although a plain operating point converged. The vco
   and whole benches now start both rings from alternating levels on all 15 nodes.

psrr bench timed out
   One period of the 1 MHz tone after the DC step made a run of 1.45 us, which did not finish in
   30 minutes with the machine loaded. The tone is now fitted over half a period (a constant, a
   slope and the tone, on per-ring-period means of vreg), and the bench uses one channel built
   from its cells, since the half channel's input lies inside the main channel's range.

Whole-circuit run time
   The channel pair with 30 latches costs about 3.5 s of CPU per simulated ns at reltol 1e-4,
   from about 120 accepted time points and 4 Newton iterations per ns. The whole bench runs at
   reltol 1e-3, which halves that. It compares latch decisions and ring edges of one run, so the
   tolerance moves both alike.

Start of the ring benches
   The vco bench's first two levels sat 0.2 to 0.9 MHz off the curve of the others, because the
   sweep began before vreg had settled from the rings' start. Each level also carried the
   start of the next step, since the phase was interpolated across it. The sweep now starts
   80 ns before its first level, 10 mV below it, so every level is entered by the same 10 mV
   step. Each level is read over three clock periods that end one clock period before the next
   step, from the phase advance of ph0 between interpolated edges. At tt the fifth-order misfit
   fell from 0.1 to 0.2 % of span to 0.03 %.

Noisy means of vreg
   Means of vreg over single ring periods kept the clock's kickback, which beats with the ring,
   and scattered by 0.15 mV. Fitted over the 170 ns that the psrr bench can afford, the 1 MHz
   tone then came out 5 dB apart on two identical channels. vreg is now averaged over one clock
   period and then over one ring period, which leaves about 3 uV of scatter, and the two
   channels agree within 0.4 dB. Each window keeps 5 ns from a step or the record's end, where
   this average reaches.

Loop bench window
   The loop bench's record was cut from 200 to 100 ns. A Hann window over 100 ns spreads each
   tone over its neighbours 10 MHz away, so the tones are now read with a plain window, over
   which each of them runs a whole number of cycles.

Bench cost
   A clean clone's CI took 404 CPU-minutes. The levers, each measured on the schematic:

   - The latch input replicas share one clock inverter per array (77 devices against 135).
   - psrr, loop and startup judge the buffer and the rings' start, and leave the replicas out.
     At slow with Vin = 0.75 V the loop run fell from 238 to 26 s of CPU with the phase margin
     0.1 degree apart. At tt with Vin = 0.95 V psrr fell to 236 s, with the rejection 0.9 dB
     apart. At slow startup fell from 546 to 66 s, with the start-up time 1 ns and the slew
     0.2 % apart. vco and the model bench, which judge the rings' frequency, keep them.
   - vco runs 21 levels of 25 ns after an 80 ns start (608 ns against 940 ns).
   - psrr reads the step and the tone from one 470 ns record (900 ns before). A 390 ns record,
     with the step's level fitted beside the tone, saved another 13 % but read two equal
     channels' DC rejection 4 dB apart, so we kept the separate windows.
   - loop reads 100 ns after a 60 ns start (350 ns before).
   - startup stops at 460 ns including the slew steps (600 ns before).
   - whole holds 20 samples a level (260 ns against 425 ns), since the counts and the ring
     edges are compared over the same decisions.

Whole-circuit counts read during reset
   With the first level read from 40 ns, 20 ns after reset, the first counts of each channel
   were still the front end's reset values, and the whole bench gave 0.91 LSB at tt where the
   levels agreed within 0.06 LSB once those counts were left out. The record starts at 50 ns.

Model bench offset from an up-and-down ramp
   A first model bench swept the input up and down at 2.4 mV/ns and took the buffer offset as
   the mean of vreg - vin in both directions near vcm. At tt it read +0.5 mV where settled
   levels gave -0.04 mV, and the curve moved by up to 0.4 % of span, because the ramp error is
   not the same in the two directions (-12.9 mV going up, +13.9 mV going down) and part of it
   settles slowly. The bench now takes each ring period's frequency against that period's mean
   vreg, which the ring follows within a period, and reads the offset at vcm after a 40 ns rest
   at the end of the sweep. Against a settled 21-level run at tt the curve differs by at most
   0.06 % of span and the offset by 0.01 mV (schematic).

Clock beat in the model bench's ring frequency
   Frequencies taken over single ring periods scatter by 0.35 MHz rms at tt. About half follows
   the share of the period that the clock spends high, because the latch replicas load the ring
   differently in the two clock phases, and the rest is a slower beat between ring and clock.
   Each of the 21 points is a local quadratic over 15 mV of vreg on either side, which brings the
   scatter to about 0.03 % of span. The same core swept 1.3 ns later gives curves whose shapes
   differ by 0.011 % of span, the floor of the shape figure.

Ring start in the model bench
   With the ring nodes held at 0.7 V while the input sat at 0.74 V, vreg overshot by 126 mV when
   the transient released the nodes and took about 15 ns to return. The held level is now the
   first input level, which leaves 44 mV of overshoot, and the first 10 ns are not used.

Whole-circuit check blind between its window's ends
   The function figure takes each level's mean count, which is the ring's phase advance from
   the level's first sample to its last divided by 20. A one-step error on a sample in between
   cancels in that sum, and one on an end sample moves the figure by 0.05 LSB at most. The
   bench saved only ph_main0 and ph_half0, so no sample could be checked on its own. It now
   saves both rings' 15 phases, both supplies and the 30 latch outputs, and the script
   compares every word with the ring's own phase. Latch k gives 1 when phase k is above phase
   k+1, so the ring's own word at an instant is the sign of each adjacent pair, and the script's
   copy of the decode (it agrees with rtl/jiaro_decode.sv on all 32,768 words) turns either word
   into a phase 0 to 29. We compare pairs rather than each node against half of vreg, because a
   latch flips where its pair crosses, at 5 to 15 % or 86 to 94 % of vreg. Each word is read at
   the next clock edge, where the front end captures it, and a q closer than a quarter of the
   supply to mid-supply there counts as wrong. whole.sample_errors counts the samples whose
   phase is off by a step or more, and the log lists each latch's decisions against the sign of
   its pair. In the saved tt run, flipping any one of the 15 bits of the main word sampled at
   125.1 ns fails exactly that sample.

Latch aperture
   The latches sample some time after the clock edge, and the check needs that instant. We
   measure it from each run. For every pair that crosses within 250 ps after a rising edge of
   the bench's clk node, the script notes whether the latch decided on the sign after the
   crossing, and takes as aperture the delay that splits the crossings that the latches saw from
   those they missed with the fewest exceptions. It does this separately for lower and upper
   crossings (the pair's mean below or above half of vreg), since the PMOS input pair decides
   the first and the latch stage the second. It counts from clk, so it includes the array's
   clock buffer and each latch's own clock inverter. A decision whose pair crosses within 10 ps
   of its instant may go either way, so a sample passes when its phase is one that the ring's
   word gives with those bits free. With the extracted core:

   ====== ============= ============= ========== ============== =============
   Corner Lower (ps)    Upper (ps)    Exceptions Sample errors  CPU (s)
   ====== ============= ============= ========== ============== =============
   tt     135.3         150.8         1 and 3    0 of 148       892
   slow   201.9         195.8         1 and 3    0 of 148       825
   fast   104.6         115.7         0 and 0    0 of 148       1,016
   ====== ============= ============= ========== ============== =============

   At tt the exceptions lie within 3.5 ps of the aperture.

First per-sample check failed three samples at tt
   With a tie margin of 2 % of vreg (about 16 mV, or 1.6 ps at the pairs' slope of about
   10 mV/ps), the first run at tt failed 3 samples, each at a latch whose pair crossed a few
   picoseconds from the fitted aperture. The aperture differs that much from latch to latch at
   the upper crossings. The margin is now a time window around the instant, and we use 10 ps.
   At tt a window of 3 ps fails one sample and 5 ps none. At slow 6 ps fails one sample and
   7 ps none, so the window has about 3 ps to spare there, and a redesigned latch should be
   checked against it. At fast no decision lies within 5 ps of the aperture.

Whole bench cost
   The whole bench took 1,210 s of CPU at tt (extracted core, gear, the front end in Icarus,
   260 ns), and up to 36 minutes of wall time at fast in CI. We tried each lever on the first
   40 or 60 ns of the run at tt (CPU seconds, with other work on the machine, so only runs made
   side by side compare well):

   - The front end in Verilator instead of Icarus: 255 against 273 s over 60 ns, run side by
     side. The same pair made one after the other read 266 and 206 s, Verilator first, which
     was the machine's load.
   - The trapezoidal rule instead of gear: 161 against 183 s over 40 ns, with 229 rejected time
     points. The ring's period moved by 0.2 %.
   - KLU instead of Sparse: 139 against 161 s over 40 ns, on the same time points. Over the
     whole run it bought less (892 against 916 s).
   - The reset at 7.5 ns instead of 20 ns, and levels of 69 ns entered 1 ns after their step
     instead of 72 ns and 5 ns: 241.5 ns against 260 ns, with 20 samples on every level
     (20, 20 and 19 before). Times move in whole clock periods, so the windows keep their
     place against the edges.

   We kept 20 samples a level. The function figure compares a level's mean count with the
   ring's rate over the same decisions, and the end samples' fractional phases leave up to 1/N
   LSB in it, so 20 samples keep that at half the 0.1 LSB bar. The per-sample check guards each
   word but not that mean. A maximum step of 50 ps (199 s over 40 ns, with 1,756 rejected time
   points) or 20 ps (179 s), and a looser Newton test (vntol 1e-5, abstol 1e-10, 168 s), cost
   more. reltol 2e-3 saved 8 % over 40 ns and was not taken. The final deck takes 892 s at tt,
   825 s at slow and 1,016 s at fast.

vlnggen names the library .so
   ngspice's vlnggen script names its library after the first .v source, and our sources are
   .sv, so it wrote a hidden file named .so. It also ends with status 0 when Verilator fails.
   The cosim target renames the library and checks that it exists.

Engine
------

One-cycle multiplier missed the clock by 4.6 ns
   The first LMS took each product of its 16-slot schedule in one clock, and a 16 by 20 bit
   multiply took about 8 ns at the slow Liberty corner against the 3.125 ns period. The
   multiply-add is now a radix-4 Booth array with carry-save reduction and one carry-select add,
   four clocks from operands to product. Each word's polynomial then uses w2 and w4 from the
   update two words back and w3 from three words back, which the numpy reference models exactly.

Timing at 3.125 ns not closed
   Five stock-flow runs are recorded. The one-cycle multiplier missed by 4.6 ns. With the
   pipelined multiplier the routed engine missed by 1.59 ns (614 failing endpoints), worst in the
   front end's sinc2, whose combs chain two 16-bit subtractions in one clock, and the latch-word
   inputs missed by 1.13 ns after the clock tree. The engine of the first landing of this issue
   (15,393 cells after repair) routed with no violation and missed by 0.97 ns at the slow corner,
   worst in the LMS level window, with hold met by 0.096 ns at fast. The mended engine of commit
   1238adb (15,761 cells, ``make flow FLOW_CORES=6``) also routed clean, with hold met by
   0.096 ns, and missed by 1.25 ns at slow, worst in the sinc2 comb again and then from
   cal_enable into the step schedule's 16-bit counter. Its total negative slack is -109 ns, and
   748 endpoints still failed after the repair before routing, so the miss is spread over the
   LMS, not one path. Timing closure needs a smaller back end, which can run at the word rate
   (16 clocks a word) rather than through a 16-slot schedule at 320 MHz. The engine has about
   2,000 flip-flops and 15,800 cells after repair, where the plan counted 6,000 cells.

Stock-flow cost
   One run of the engine takes about 95 CPU-minutes of this machine (5,675 s with six threads,
   28 minutes of wall time, and 5,641 s on one core before), most of it in pin access (about 8
   minutes, once for global and once for detailed routing) and detailed routing (66 of the
   95 minutes). Two floorplans at 45 and 55 % utilisation instead of 30 % were slower in global
   routing (868 and 915 CPU seconds against 661) and in the first detailed-routing pass, and
   were stopped there. The platform's own tracks leave 8,750 pins off the cells' grid for pin
   access against 485 with ours. A flow run that long does not fit CI's budget, so ``make flow``
   runs it outside CI and the flow rows stand in ``signoff/pending`` with the figures of the
   last run.

The origin's first word came out uncorrected
   The word that raised origin_valid left the origin block without the origin subtracted, 4,232
   LSB off in a numpy run, which spread over every bin and read the model's uncalibrated floor
   about 26 dB high. That word's own origin is ready six clocks after it, so both channels are
   now centred seven to nine clocks after their word, and the word that completes the average
   leaves with the new origin. dout now follows its word by 26 clocks instead of 20. The LMS
   delivers a dout 17 clocks after its sample, so the dout of the word before would still have
   been read with origin_valid high, and origin_valid now rises with the first word after the
   average. The engine bench checks that the first dout read with origin_valid high is the main
   word less the alignment and the origin, and the model harness no longer skips any words.

Settling misses its row
   THD of the weights applied to the noise-free curve converges within about 40,000 words at tt.
   With the original steps (w0 2^-6, g 2^-15, w2 2^-10, w3 2^-12, w4 2^-9) it then jitters
   about -68 dB, almost all of it from w2 alone, while the mean weights of the last 2^17 words
   give -81 dB. Each read's THD therefore scatters like the square of one noisy weight, and a
   2^16-word window holds only 256 reads, so the window average wanders by up to 2 dB and the
   last read outside 1 dB of the final mean can fall late. The row asks for 262,144 words.

   We tried a step schedule. Every step is 2^BOOST larger for the first 32,768 updated words
   after cal_enable rises or the origin is taken again, and the steps after it can be smaller
   than the original ones. One 16-bit counter picks one of two shift amounts. Smaller steps
   after the boost do lower the jitter, and SNDR rises by about 4 dB, but they also slow the
   jitter down, so the window average wanders further and settling gets worse, not better. The
   engine now boosts by 8 and then runs w0 2^-7, g 2^-15, w2 2^-14, w3 2^-13 and w4 2^-10, for
   the SNDR at fast (see the next note), and settling misses at every seed. The original steps
   settle in time at five of six seeds at tt but not at seed 0, which the model bench uses.
   Both step sets are parameters of jiaro_lms.sv and of the reference.

   Each schedule below ran in the model harness on the parameter file of a nominal model bench
   run at the corner named, with noise seed 0 as the model bench uses. The model bench itself
   (signoff, nominal sample) reproduced the harness's tt and slow figures exactly for the 4x row
   with w2 at 2^-11, and gave the last row's figures. The first three rows were run before the origin was mended,
   when the harness skipped 16 words. A g step of 2^-16 is beyond its register, so g stopped
   after the boost in the two rows with it.

   .. list-table::
      :header-rows: 1

      * - Steps after the boost (w0, g, w2, w3, w4)
        - Boost
        - settle_samples (tt, slow, fast)
        - sndr_db
        - thd_gain_db
      * - 2^-6, 2^-15, 2^-10, 2^-12, 2^-9
        - none
        - 364,032
        - 62.2
        - not recorded
      * - all halved
        - none
        - 386,816
        - 64.2
        - not recorded
      * - all doubled
        - none
        - 292,608
        - 59.8
        - not recorded
      * - 2^-6, 2^-15, 2^-10, 2^-12, 2^-9
        - none
        - 340,480
        - 62.22
        - 43.93
      * - 2^-6, 2^-15, 2^-10, 2^-12, 2^-9
        - 2x
        - 339,968, 302,848, 305,152
        - 62.21, 64.77, 60.06
        - 43.80, 46.54, 27.12
      * - 2^-6, 2^-15, 2^-10, 2^-12, 2^-9
        - 4x, 16,384 words
        - 339,456
        - 62.22
        - 43.93
      * - 2^-6, 2^-13, 2^-10, 2^-12, 2^-9
        - 2x
        - 59,392, 176,640, 156,928
        - 62.04, 64.60, 59.87
        - 40.22, 44.42, 25.31
      * - 2^-6, 2^-14, 2^-10, 2^-12, 2^-9
        - 2x
        - 338,944, not run, 303,104
        - 62.17, not run, 59.98
        - 43.12, not run, 26.55
      * - 2^-7, 2^-13, 2^-11, 2^-13, 2^-10
        - 2x
        - 341,504
        - 63.94
        - 40.67
      * - 2^-7, 2^-16, 2^-11, 2^-13, 2^-10
        - 2x
        - 378,112
        - 64.14
        - 43.44
      * - 2^-7, 2^-16, 2^-11, 2^-13, 2^-10
        - 4x
        - 55,296
        - 63.43
        - 34.48
      * - 2^-7, 2^-15, 2^-11, 2^-13, 2^-10
        - 2x
        - 387,328
        - 64.18
        - 46.87
      * - 2^-7, 2^-15, 2^-11, 2^-13, 2^-10
        - 4x
        - 387,328, 351,488, 386,560
        - 64.17, 65.84, 62.06
        - 46.96, 43.84, 28.03
      * - 2^-7, 2^-15, 2^-12, 2^-13, 2^-10
        - 4x
        - 387,584
        - 65.42
        - 47.01
      * - 2^-7, 2^-15, 2^-13, 2^-13, 2^-10
        - 4x
        - 387,584, 170,752, 387,840
        - 66.18, 67.30, 64.36
        - 47.52, 44.33, 27.43
      * - 2^-7, 2^-15, 2^-14, 2^-13, 2^-10 (the design)
        - 8x
        - 387,840, 290,816, 387,840
        - 66.56, 67.80, 64.78
        - 47.51, 45.74, 28.14

   The boost lasts 32,768 words unless the table says otherwise. The 55,296 words come from a g
   held at the boost's last value, which left -71.6 dB of THD after calibration. At seed 0
   the faster g also settles, but it brings SNDR at fast below the nominal 60.05 dB.

   Settling depends on the noise seed as much as on the steps. At tt with seeds 1 to 5 the
   original steps settle in 38,400, 39,168, 246,784, 37,888 and 39,936 words, and the design's
   schedule in 360,192, never, 416,768, 335,104 and 342,272 words. With 2x boost and the
   original steps seeds 1 to 3 give 47,104, 53,504 and 259,840, and with g at 2^-13 they give
   51,712, 55,808 and 277,248. A criterion that reads the jitter of one weight through 256 reads
   stays this noisy whatever the steps, and smaller steps only make it worse.

SNDR at fast with mismatch
   With the original steps the nominal run at fast gave 60.05 dB and the five mismatch samples
   57.9 to 59.8 dB. Their channels' shapes differ by 0.011 to 0.043 % of span, and one
   polynomial leaves up to -66 dB of distortion in the main channel. On the same samples halved
   steps gave 38.7 to 59.7 dB, because they do not converge within the run at fast, and doubled
   steps 55.0 to 57.3 dB. Most of the loss was w2's jitter. With the step schedule of the note
   above the nominal run gives 64.78 dB, and the model harness on the parameter files of the
   five samples (noise seeds 1 to 5, as the model bench sets them) gives 63.1 to 64.5 dB, with
   THD gains of 19.8 to 33.2 dB. The model bench in the clean-clone CI run of commit 1238adb
   gave the same 63.1 to 64.5 dB over the five samples at fast, and the row is met.

Off-centre tones calibrate slowly
   With the tone on one side of vcm the split error hardly tells g, w2, w3 and w4 apart, and the
   slowest LMS mode takes some 10^7 words, so the engine bench asks an off-centre tone for 6 dB of
   improvement and bounded weights, not the centred tone's figure.

A second slip is not seen
   The front end's slip flags are sticky, so the origin was taken again on the first slip of a
   channel only, and a second slip before reset left the origin one turn off. Each count tracker
   now also raises slipped for one clock on every step it judges a slip, and the origin block
   restarts on that. The sticky flags and the engine's slip port are unchanged. The engine
   bench's count_jump case makes a second jump before reset and checks that the origin is taken
   again over 4,116 words with the main channel one more turn away. The bench built on the
   former RTL fails this check and the first-word check above, and no other (53 passed).

Channel model
-------------

Fit misfit was the bench, not the curve
   The fifth-order fit of the model bench's sweep left 0.014 to 0.030 % of span of misfit, and
   fits of order 6, 7 and 9 left the same 0.014 to 0.015 % rms at tt. The residual is a beat of
   about 0.03 % between ring and clock along the ramp, with a period near 10 ns. The bench now
   averages each point over one clock period and one ring period, which also removes a
   curvature bias of up to 0.026 % at the ends of the range, and the fit residual is 0.007 to
   0.016 % rms. Against 21 settled levels at tt the curve lies within 0.036 % of each level.

curve_error_pct is mostly the buffer's settling tail
   The model's own output at 0.78, 0.85 and 0.92 V lies 0.10 to 0.11 % of span from the settled
   transistor levels at every corner. Most of it is the buffer's slow tail at the reference
   levels, which the model's single pole does not carry.

Buffer noise above the plan
   Integrating the .noise spectrum exactly from 1 kHz to 2.5 MHz gives 21.2 uV rms at tt,
   16.9 uV at slow and 26.3 uV at fast, input-referred, against the plan's 20 uV and the 17.5 uV
   of the first landing. The earlier figure came from ngspice's own total over a coarse sweep,
   which reads about 10 % low. The half channel sees 29 uV at tt with the divider's thermal
   noise (20.4 uV, as 4kTR predicts). The SNDR row still holds in the model, with little margin
   at fast.

Ring noise from the trip point reads low
   The ring's white frequency noise comes from .noise of one stage held at its trip point, where
   both devices carry about 27 uA, while a real transition carries about 1 mA. The estimate
   (48 to 169 fs of jitter per period) is therefore likely low, and the model says so.

Model memory against the extracted core
   A full-scale 2.5 MHz tone through jiaro_core (``make -C model memory``, tt) follows the
   static curve at its own vreg to -78 dBc, so the ring is memoryless. The whole channel model
   differs from the transistors by -64 dBc once the delay is aligned, because the extracted
   buffer lags about 2 ns (1.85 degrees) more than the model's single pole. The two channels see
   nearly the same lag, so the split observable cancels most of it.

Crossed corners
---------------

Pass device in triode when hot at the low supply
   At 105 C and 1.08 V with Vin = 0.95 V (ff and ss), the loop bench finds the loop gain below
   one at its lowest tone (0.65 and 0.67 at 10 MHz), with intermodulation at 90 to 120 MHz, and
   gives no margin. DC rail rejection falls to 59 and 69 dB, still inside the row. The pass
   device has 126 mV across it, and when hot its saturation voltage is 185 to 211 mV against
   128 mV at slow, so it works in triode with gm/gds of 2.7 to 4.5 instead of 9.5. vreg still
   settles to 0.9499 V and start-up and slew hold. The pass device is now 2400u/0.2u (Buffer,
   Pass device as built). On the extracted core the loop gain at ff with Vin = 0.95 V is 2.3 at
   10 MHz and falls smoothly to its crossover at 23.9 MHz with 80.5 degrees of margin.

Loop gain below one at the lowest tone
   The loop bench read its tones from 10 MHz up, so a loop that crossed lower gave no figure.
   It now injects a 5 MHz tone as well, over a record of 200 ns instead of 100 ns, so each run
   simulates 260 ns instead of 160 ns. On the extracted core the runs at the locked corners took
   77 to 244 CPU seconds (ngspice's own time). The old pass device at ff, 1.08 V, 105 C with
   Vin = 0.95 V then read 2.2 at 5 MHz, 0.78 at 10 MHz and 1.5 at 20 MHz, a loop bent by the
   triode device. Such a loop falls through one more than once, so loop_gain.tcl takes the
   crossover with the least margin (59 degrees at 8.5 MHz there, schematic core). Where even the
   5 MHz tone is below one, the script prints the tone table and fails.

Hot, low-supply crossing on the extracted core
   ``signoff/crossed/crossed.toml`` simulates the extracted core, as ``signoff/jiaro.toml``
   does, so ``make layout-extracted`` must run before ``make crossed``. With the 2400u/0.2u
   pass device, at 1.08 V and 105 C:

   ==========================================  ============  ============
   Figure                                      ff, bcs       ss, wcs
   ==========================================  ============  ============
   loop, Vin 0.75 V: unity gain, margin        26.1 MHz,     21.9 MHz,
                                               77.5 deg      80.6 deg
   loop, Vin 0.95 V: unity gain, margin        23.9 MHz,     22.4 MHz,
                                               80.5 deg      84.9 deg
   psrr, Vin 0.75 V: DC, 1 MHz                 73.9 dB,      84.6 dB,
                                               31.1 dB       29.3 dB
   psrr, Vin 0.95 V: DC, 1 MHz                 63.9 dB,      68.0 dB,
                                               30.8 dB       29.0 dB
   startup: settling, slew                     116 ns,       145 ns,
                                               11.1 V/us     8.52 V/us
   ==========================================  ============  ============

   Each cell is the worse of the two channels, and both rings started with one travelling edge.
   The crossover sits 1 to 3 MHz under the plan's 25 MHz at this crossing. The pass device is
   still near the edge of saturation there, and the second stage has less gain: the buffer deck
   of the Buffer notes reads a loop gain of 1.9 at 10 MHz for ss with Vin = 0.95 V, against 3.2
   at slow.

Crossed corners run outside CI
   ``make crossed`` runs vco, startup, loop and psrr at both inputs, and latch, at six crossings
   of the specification's supply, temperature and passive ranges: 42 runs, about 4200 CPU
   seconds, 26 minutes at three at once, when they were run on the schematic core. Every row
   that produced a figure held at every crossing. Since the move to the extracted core and the
   longer loop record, only the ten runs above have been repeated.


CI cost
-------

CPU time taken from elapsed time
   The cost table read ngspice's "Total analysis time", which is elapsed time. On a full machine
   it overstates CPU time, and on a machine of two cores the same CI that took 322 CPU-minutes
   on eight ran past the 120-minute cut-off. Every deck now ends by printing ngspice's own user
   and system time, read from its /proc entry by ``scripts/cpu_self.tcl``, and the command
   benches print their own and their children's. ``make cpu`` lists both times per run, and
   ``.ci/run`` prints the user and system time of all of ``make test``.

Levers
   Each was measured with ``signoff sim`` on the extracted core at one corner, in CPU seconds,
   while other simulations ran on the machine.

   - The drawn core's span row ran the 21-level vco deck again. ``benches/vco_ends.sp`` holds
     only the two end levels, each entered by the same 10 mV step as in the full sweep, with a
     40 ns gap in which the buffer crosses the range. It took 145 s at tt and 195 s at slow, and
     gave spans of 2.1285 and 2.8827 against 2.128 and 2.885 from the full sweep.
   - psrr ran at reltol 1e-4, where the DC figures of the two identical channels at tt with
     Vin = 0.95 V read 72.3 and 79.6 dB, because the means of vreg scatter by a few uV against a
     response of 12 uV. At reltol 1e-3, like the other ring benches, the run took 139 s instead
     of 352 s and read 75.5 dB on both, and the 1 MHz figure moved by 0.05 dB. At fast it took
     175 s and read 72.7 and 33.5 dB.
   - The model bench swept the core with the latch input replicas, which made 56 % of the
     sweep's CPU time (222 s against 98 s for 279 ns at tt). Without them the curve's centre
     moves by 0.37 % and its second-order term by 4 %, the fit residual stays at 0.0155 % of
     span, and at tt the agreement reads 0.094 % against 0.105 %, the THD gain 48.4 against
     47.5 dB and the SNDR 66.54 against 66.56 dB. A mismatch sample now costs about 88 s. The
     vco and whole benches keep the latch load on the rings.
   - Device evaluation takes 91 % of a core run's time. The time step sits at its 10 ps limit
     (87 accepted points per ns, 3.3 Newton iterations each), and bypass, trtol 14 and maxord 2
     left the point count unchanged.

Mismatch draws follow the deck's order
   Each device takes its mismatch draw in the order of the deck, and the replicas came before
   the core, so dropping them gave the core new draws for the same five seeds. At fast, sample 3
   then read 59.45 dB SNDR against the row's 60 dB (the others 61.5 to 64.6 dB), with a THD
   after calibration of -61.1 dB. The two rings' second-order fit coefficients differ by 26 %
   there (main_c2 189.7 and half_c2 140.0), a shape difference of 0.027 % of span, and one
   polynomial cannot straighten both. The buffer offsets (-3.09 and -1.53 mV) are nearly in the
   divider's ratio, so they are not the cause. The draws that the earlier benches used passed on
   all five samples by chance, and the row is not robust against the rings' mismatch at fast.
   The core is now the first device in the model bench, so its draws no longer move with the
   fixture.

Cost of the new latch
   The complementary latch has 46 devices against 27, and its replica 10 against 5. Every bench
   that carries it costs about twice as much: in a signoff run of the design on this machine the
   whole bench took 1686, 1634 and 1841 s of CPU at tt, slow and fast (892, 825 and 1016 s with the
   old latch), the vco bench 1070, 1635 and 1150 s (about 640 s at tt before), and the array
   bench's five samples at slow about 26 minutes. The simulations of signoff/jiaro.toml came to
   260 CPU-minutes before its faults, against the 160 that this landing aimed at, and the whole
   bench at fast runs 31 minutes of one core, past the 30 minutes allowed for one run. Open, and
   listed in ``signoff/pending``: the levers left are a latch with fewer devices, a replica of one
   input stage where the ring's load allows it, and fewer clocks in the array bench.

