Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures come from the
schematic at the corner named, simulated in ngspice with the PDK's models.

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
