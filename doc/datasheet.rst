Jiaro datasheet
===============

Jiaro is a pair of supply-controlled ring-oscillator ADC channels for IHP SG13G2 with a
SystemVerilog engine that calibrates their harmonic distortion in the background. Each channel is
a first-order delta-sigma converter: a regulating buffer sets the supply of a 15-stage inverter
ring to the input voltage, the ring turns that voltage into phase, and 15 latches sample the
phases at 320 MHz. The main channel sees Vin. The half channel sees (Vin + Vcm)/2 through a
resistor divider, so twice the half output minus the main output holds only the distortion and
the gain mismatch of the shared frequency curve. The engine drives that difference to zero with
an LMS loop and applies the same correction to the main channel, which becomes the output: 16-bit
words at 20 MS/s over a 2.5 MHz band. No test signal is needed.

The analog pair sits beside busy logic on one 1.2 V supply. Each ring runs from its own regulated
supply, and the buffer's pass gate follows vdd, so the rail reaches the ring only through the pass
device's output conductance at low frequency.

.. image:: jiaro_core_layout.png

Pins of the analog pair
-----------------------

jiaro_pair holds the drawn core (both buffers and both rings), the two latch arrays, the divider
and the bias diode.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply, shared with the latch arrays
   * - vin
     - input
     - 0.75 to 0.95 V, driven from 50 ohm or less
   * - vcm
     - input
     - 0.85 V reference for the divider, driven from 50 ohm or less
   * - ibias
     - input
     - 20 uA sunk by the bias diode
   * - clk
     - input
     - 320 MHz, 50 ps edges
   * - q_main[14:0], q_half[14:0]
     - output
     - latch words, one per clock, to the engine

Ports of the engine
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Description
   * - clk
     - 1
     - the latches' 320 MHz clock
   * - rst_n
     - 1
     - asynchronous assertion, release synchronised to clk
   * - q_main, q_half
     - 15 each
     - latch words
   * - cal_enable
     - 1
     - high: the weights take LMS steps; low: they hold (foreground use)
   * - weight_select
     - 3
     - 0 w0, 1 g, 2 w2, 3 w3, 4 w4, 5 origin
   * - weight
     - 32
     - the selected register, one clock after the select
   * - dout
     - 16
     - calibrated main channel, two's complement
   * - dout_valid
     - 1
     - one clock wide, once per word (every 16 clocks)
   * - slip
     - 1
     - sticky: a count changed by more than 12 steps in one clock
   * - origin_valid
     - 1
     - the origin has been taken since reset or the last slip
   * - updating
     - 1
     - the weights stepped on this word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Input vin
     - 0.75 to 0.95 V (full scale is 200 mV peak to peak)
   * - Common mode vcm
     - 0.85 V
   * - Clock
     - 320 MHz
   * - Output rate and band
     - 20 MS/s, 2.5 MHz

Operation
---------

After reset the engine waits 4 words, then aligns the two channels' whole ring turns over
16 words, and then averages 2 D_half - D_main over 4096 words with the weights held. That average
is the count at vcm whatever the input does, and both channels subtract it until the next reset or
slip. origin_valid rises about 206 us after reset. The weights start from zero.

With cal_enable high the engine corrects both channels with y = D - w2 D^2 - w3 D^3 - w4 D^4 and
steps the weights once a word on e = 2 (1 + g) y_half - y_main - w0. For the first 32,768
updates after cal_enable rises or the origin is taken again every step is 8 times larger, so the
weights converge quickly, and the steps then fall back to w0 2^-7, g 2^-15, w2 2^-14, w3 2^-13 and
w4 2^-10, which keeps the weights' jitter out of the output. Updates run only while the
variance of the main channel over 1024 words is above -10 dBFS, so a quiet or small input leaves
good weights alone, and g is bounded at 1/32. A user who wants foreground calibration holds
cal_enable low once the weights have settled. The weights in the plan's units (D in LSB of the
word after the origin) are

.. list-table::
   :header-rows: 1

   * - Register
     - Format
     - Meaning
   * - w0
     - Q16.16, LSB
     - offset between the channels
   * - g
     - Q2.30
     - gain mismatch, bounded at 1/32
   * - w2
     - Q2.30 of 8192 w2
     - second-order weight
   * - w3
     - Q2.30 of 8192^2 w3
     - third-order weight
   * - w4
     - Q2.30 of 8192^3 w4
     - fourth-order weight
   * - origin
     - LSB
     - count at vcm, subtracted from both channels

At full scale D spans about +-4,850 LSB. The engine forms its powers from u = D / 8192 in Q15.

Performance
-----------

The table below comes from the clean-clone CI run of commit c112176 on 2026-12-21 (``signoff
run`` of signoff/jiaro.toml). The plots and the figures in the sections below it come from the
clean-clone CI run of commit 561a35f on 2026-12-20, before the complementary latch and the wider
pass device, except where a section names another run; they have not been redrawn. The analog rows come from ngspice with jiaro_core
simulated from its extracted layout (parallel fingers merged) and the latch arrays, divider and bias
diode from their schematics. The model rows come from the real-number channel model with the engine
RTL in Verilator, whose parameters the model bench takes from jiaro_core's extraction at the same
corner and mismatch sample (the buffer and ring-stage noise from schematic runs). The logic rows
come from RTL simulation. Each cell is the worst value at that corner, over both inputs or both
channels where a row has them and over the five mismatch samples for sndr. The margin is taken at
the worst corner and is negative where the row is missed. The stock flow's rows are not in the
table, because the flow runs outside CI. Its last run (``make flow`` on the engine of commit
1238adb) routed the engine with no violation, met hold by 0.096 ns at the fast corner with a 5 %
derate and missed setup at 3.125 ns by 1.25 ns at the slow corner.

.. include:: results.rst

Frequency curves
----------------

The ring frequency against its supply at the three corners, from the model bench's sweep of the
extracted core. The span f(0.95 V)/f(0.75 V) is 2.13 at tt, 2.88 at slow and 1.71 at fast.

.. image:: curves.png

Rail rejection
--------------

Rejection from vdd to the main ring supply against frequency, from the psrr bench's 50 mV rail
step at Vin = 0.95 V on the extracted core. It is 69 to 74 dB at DC and 33 to 35 dB at 1 MHz, and
falls to about 1 dB near 100 MHz, where the loop has no gain left and the decoupling has not yet
taken over. It recovers to about 6 dB at 320 MHz. Rail noise near the clock frequency and its
harmonics therefore reaches the ring almost undivided and folds into the band: keep switching
noise on vdd away from multiples of 320 MHz, or filter the rail.

.. image:: rejection.png

Calibration
-----------

The spectrum of dout before calibration (cal_enable low for the first 2^16 words) and after it
(the last 2^16 of 2^19 words), for a -3 dBFS tone at 499.6 kHz in the model at tt, and the weights
from cal_enable's rise.

.. image:: spectrum.png

.. image:: convergence.png

SNDR against the input level at 499.6 kHz, from ``make -C model sweeps`` with the committed tt
parameter file of the channel model (a tt nominal model bench run), 2^19 words a level. It gives
66.6 dB at -3 dBFS and 66.3 to 66.6 dB from 100 kHz to 1.25 MHz at -3 dBFS. Each level runs from
reset, so levels below -10 dBFS never enable the updates and show the uncalibrated channel.

.. image:: sndr_level.png

Limits of this release
----------------------

- The settling row misses: THD of the weights on the noise-free curve settles near -77 to -81 dB,
  but its 2^16-word average follows the slow jitter of w2 and wanders by up to 2 dB, so the row
  reads 290,816 to 387,840 words against 262,144.
- The engine does not yet meet 3.125 ns at the slow corner in the stock flow, and one flow run
  takes about 95 CPU-minutes, so the flow runs outside CI.
- At 105 C with vdd at 1.08 V and Vin at 0.95 V, a point inside the specification's supply and
  temperature range, the pass device has 128 mV across it, 22 to 35 mV short of its saturation
  voltage. Its gm/gds stays at 8.5 to 11.5 there, the loop crosses at 22 to 26 MHz with at least
  77 degrees of margin, and the rail rejection is at least 64 dB at DC and 29 dB at 1 MHz
  (``make crossed``, extracted core).
- At ss, 1.08 V and 105 C the latch takes 0.603 ns to decide 1 mV (``make crossed``, schematic
  latch), just past the 0.6 ns that the locked corners meet.
- The latch's kickback on a ring node is 6 to 10 mV peak to peak, and its worst cycle takes up to
  110 fJ at fast.
- In the whole-circuit bench at tt one sample of 148 is read a step off, because one latch samples
  12 ps after the others at the upper crossing; the next sample takes the step back.
