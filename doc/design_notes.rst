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
   was not saturated at slow with 130 mV across it. It is now 700 um wide at 0.3 um, where the
   threshold spread between slow and fast is smaller. At slow with Vin = 0.95 V it is still only
   2 mV past its saturation voltage (gm/gds about 10); a wider device would push the top cascode
   into triode at fast.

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
   Only the 10 uA sink current pulls the pass gate down, which limits the upward slew of vreg to
   about 3.8 V/us. A full-scale upward step takes about 70 ns, and start-up at slow takes 322 to
   373 ns. This is open: doubling the sinks would cost about 20 uA and 1.5 dB of first-stage gain.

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
   cost is fewer phase steps per sample at slow. This stays open for the next pass on the ring.

Latch
-----

StrongARM too slow at slow
   The single-stack PMOS-input StrongARM took 0.81 ns at best to resolve 1 mV at slow, against
   0.6 ns. At ss, 1.08 V and -40 C, Vtn + |Vtp| is about 1.12 V, above the supply, so the
   cross-coupled pair barely regenerates. Wider or longer regenerating devices did not help. We
   moved to a double-tail latch: the PMOS input stage has its own clocked tail, and the latch
   stage has an NMOS tail and is released by the input stage's outputs. It resolves 1 mV in
   0.37 to 0.44 ns at slow and 0.23 ns at tt.

Slow SR output
   A NOR set-reset latch with stacked PMOS added about 150 ps. Push-pull drivers from the latch
   outputs with a weak keeper hold q for the rest of the period instead.

Kickback
   With 1 um input devices the kickback on a ring phase was 16 mV. The input pair is now 0.2 um
   wide, which gives 4.1 mV peak to peak at tt. Clock-driven compensation dummies made it worse,
   because they act before the input drains move.

Slow clock edges
   A clock buffer of 1u/2u then 4u/8u gave 115 ps edges at the latches. It is now 3u/6u then
   12u/24u, with 55 ps and 45 ps edges.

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
