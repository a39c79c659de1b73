Pixel front-end channel, IHP SG13G2, 1.2 V
==========================================

The channel integrates a hit on a 150 fF collection electrode in a
folded-cascode CSA, buffers it with a PMOS source follower and compares it
with a global threshold through a comparator whose threshold has a 4-bit
trim. The comparator's output (HIT) also starts an asynchronous reset: about
15 ns after HIT rises a 45 nA current discharges the feedback capacitor at a
fixed slope, and it is steered away again once HIT falls. A weak 3 nA
current sets the baseline between hits and carries the sensor's leakage. No
clock reaches the pixel. Seven configuration bits a pixel (TRIM[3:0], RANGE,
RSTEN, MASK) are written through a shift chain across the 8x8 matrix.

Each figure below is marked by where it comes from:

- extracted: the csa and comparator cores extracted from their layouts by
  Magic, the other cells on their schematics, from the CI run of commit
  f99a8be (``signoff run signoff/pixel.toml``), which covers tt, ss and ff at
  1.08 and 1.32 V, -20 and 70 C, unless a figure names another run;
- model: the Python model of the channel, fitted on transistor runs at the
  same corner (Channel model). Its 5 ke- range-1 peak lies within 1.43 % of
  the transistors' at tt and within 2.07 % at every corner (worst ss_cold,
  limit 5 %, the same CI run).

Ranges
------

.. list-table::
   :header-rows: 1

   * - Range
     - RANGE
     - Feedback
     - Charge
     - Gain at the CSA output, tt (extracted)
     - Worst corner (extracted)
   * - 1
     - low
     - Cf1
     - 1 to 10 ke-
     - 29.9 uV/e-
     - 27.6 uV/e- (ss_hot), limit at least 25
   * - 2
     - high
     - Cf1 and Cf2
     - up to 20 ke-
     - 14.3 uV/e- (0.478 of range 1)
     - ratio 0.477 (ff_cold), limits 0.45 to 0.55

.. image:: datasheet_csa.png

The CSA output of 1 to 20 ke- hits in both ranges with the reset running at
a 1.0 ke- range-1 threshold (extracted, tt, ``make datasheet-plots`` on
commit c80a44a). The same VTH places the range-2 threshold near 2 ke-.

Electrical figures
------------------

Every figure comes from the CI run of commit f99a8be, with the csa and
comparator cores extracted and the other cells on their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst (corner)
   * - Range-1 gain, 5 ke-
     - at least 25 uV/e-
     - 29.9
     - 27.6 (ss_hot)
   * - Range-2 over range-1 gain
     - 0.45 to 0.55
     - 0.478
     - 0.477 (ff_cold)
   * - ENC, range 1, reset off (from .noise)
     - at most 180 e- rms
     - 138
     - 147 (ss_hot)
   * - Comparator low after a 10 ke- range-1 hit
     - at most 60 ns
     - 53.6
     - 55.4 (ss_cold)
   * - CSA output from baseline 60 ns after that hit
     - at most 1000 e-
     - 190
     - 454 (ss_hot)
   * - Loop phase margin, range 1 and range 2
     - at least 50 deg
     - 79.7, 65.4
     - 78.0 (ff_cold), 63.2 (ss_cold)
   * - Start-up from either rail, reset defaults
     - at most 20 us
     - 7.72
     - 8.78 (ss_cold)
   * - Power at rest
     - at most 50 uW (tt)
     - 41.1
     - tt only
   * - Hot pixel, masked with RSTEN low, four thresholds
     - at most 50 uW (tt)
     - 40.5
     - tt only
   * - Hit threshold less DC threshold, 1.0 ke-, code 8
     - within 150 e- (own)
     - 170
     - 190 (ss_cold), missed
   * - Time walk, 2 to 10 ke- at 1.0 ke- (stretch)
     - at most 12 ns
     - 7.6
     - 8.7 (ss_hot)
   * - Peak nonlinearity, 10 ke- range 1 and 20 ke- range 2
     - at most 10 %
     - 4.4
     - 4.6 (ff_cold)
   * - Missed hits, 1.5 to 10 ke- range 1, 5 and 20 ke- range 2
     - 0
     - 0
     - 0 (every corner)
   * - Missed hits, 1 to 10 ke- range 1, 2 to 20 ke- range 2
     - 0
     - 0
     - tt only

A hit is missed unless HIT rises exactly once and the CSA output is back
within 1 ke- of its baseline 60 ns (range 1) or 100 ns (range 2) after the
charge arrives.

Threshold and trim
------------------

The global VTH sets the threshold of the matrix. Each pixel's TRIM code adds
R times an odd number of DAC units at the comparator's sources, about 145 e-
a code at tt, and codes 7 and 8 sit half a step either side of no offset.

Two thresholds are quoted. The DC threshold is the comparator's trip point
less the baseline, over the gain, which is what the trim search measures and
what VTH is placed for. The hit threshold is the charge of a hit that fires
in half of the cases, as an S-curve on silicon measures it. A hit must pass
the trip point by enough overdrive for the comparator to decide before the
weak feedback takes it away, so the hit threshold lies above the DC one. At
a DC threshold of 1.0 ke- (code 8, reset on, range 1) the hit threshold is
1170 e- at tt and 1170 to 1190 e- over the corners (CI run of commit
f99a8be). The full charge sweep of row function_typical runs at a DC
threshold of 600 e-.

.. image:: datasheet_trim.png

Threshold against the trim code on the mismatch-free channel with VTH placed
for 1.0 ke- at code 8 (extracted, tt, the same run as the CSA plot).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (extracted)
     - ss_hot (extracted)
   * - Untrimmed spread, 40 mismatch samples
     - 191.4 e- rms
     - 186.6 e- rms
   * - Worst trimmed error from 1.0 ke-
     - 83 e-
     - 88 e-
   * - Codes used
     - 5 to 10
     - 5 to 9
   * - Samples within 150 e- (limit 38 of 40)
     - 40 of 40
     - 40 of 40
   * - 10 ke- hit at the trimmed code, latest comparator fall (limit 60 ns)
     - 57.1 ns
     - 56.2 ns
   * - Same, largest distance from baseline at 60 ns (limit 1 ke-)
     - 536 e-
     - 655 e-
   * - Same distance, mean plus three sigma over the samples (limit 1 ke-)
     - 614 e-
     - 725 e-

The trim figures come from the same CI run, 40 samples at each corner.

.. image:: model_scurves.png

S-curves of the 8x8 matrix at a 1.0 ke- threshold before and after trim
(model, tt, ``make matrix`` on the previous comparator; Channel model gives
the run). The model now weights each device's mismatch by its simulated
sensitivity and centres its S-curves on its own firing threshold. Its
untrimmed spread on the present comparator is 131.7 e- rms at tt and
149.6 e- rms at ss_cold (CI run of commit f99a8be), about a fifth under the
trim bench's, and the plot has not been drawn again since.

Timing
------

.. image:: datasheet_walk.png

HIT's delay after the charge arrives against the charge, range 1 at a 1.0 ke-
threshold and range 2 at the same VTH (extracted, tt, the same run as the CSA
plot). The model's time walk over 1 to 20 ke- is in Channel model.

The reset starts 14.9 ns after HIT rises at tt, and 14.8 to 15.2 ns over
the corners (recovery bench, CI run of commit f99a8be). The 10 ke- range-1
hit lands between -328 e- (ff_hot) and -13 e- (ss_hot) of its baseline.
While the reset runs, the trip point is raised by 82 mV at the pair's
sources in range 1 and 33 mV in range 2, so the reset stops early by the
charge that still flows after the comparator falls.

Matrix supplies
---------------

Every pixel's reset source runs at all times, and between resets its current
flows into VDUMP, so the periphery's VDUMP driver must sink it at a level
near the CSA input's. The power bench gives 45.0 nA a pixel at tt (extracted,
CI run of commit f99a8be).

.. list-table::
   :header-rows: 1

   * - Pixels
     - VDUMP sink current
   * - 1
     - 45.0 nA
   * - 64 (8 x 8)
     - 2.88 uA
   * - 262,144 (512 x 512)
     - 11.8 mA

Sensor leakage
--------------

Leakage leaves the input through the weak feedback, so the baseline rises and
the threshold falls with it. With VTH placed at 1.0 ke- at 100 pA, the
threshold is 490 e- at -20 C and 288 e- at 70 C at 1.5 nA, half of I_FB
(extracted, tt, Crossings and leakage). A uniform shift is taken up by the
global VTH.

Configuration
-------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - shift clock, 50 ns period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - load
     - input
     - copies the shift chain into the shadow latches while high
   * - sdi
     - input
     - serial data into pixel 0
   * - sdo
     - output
     - serial data out of pixel 63, for read-back
   * - trim, range, rsten, mask
     - output
     - each pixel's seven bits from its shadow latches

Each pixel has a shift stage of seven flip-flops and a shadow stage of seven
latches. The chain runs from sdi through pixels 0 to 63 to sdo. A
configuration is written as follows:

1. Hold load low and shift 448 bits into sdi on the rising edges of clk,
   starting with pixel 63 and, within each pixel, in the order MASK, RSTEN,
   RANGE, TRIM[3], TRIM[2], TRIM[1], TRIM[0].
2. Stop clk, then pulse load high. The shadows take the chain, and the pixels
   take their new bits.
3. To read back, shift 448 more bits. sdo returns the chain as written, and
   the shadows keep their bits while load stays low.

The asynchronous reset clears the shift stage and loads every shadow with its
defaults:

.. list-table::
   :header-rows: 1

   * - Bit
     - Default
     - Meaning
   * - TRIM[3:0]
     - 8
     - threshold half a step over no offset
   * - RANGE
     - 0
     - range 1
   * - RSTEN
     - 1
     - reset enabled, so the channel reaches its rest point at power-up
       while VTH lies above its baseline (with VTH under it the pixel resets
       without end until RSTEN is written low)
   * - MASK
     - 1
     - HIT held low

A hot pixel is written masked with RSTEN low. The first stage's output is
then pulled to VDD, so the second stage is off whatever the threshold, and
the channel draws at most 40.5 uW at tt with its threshold 0.5 ke- over its
baseline, at it, 0.5 ke- or 2 ke- under it (CI run of commit f99a8be),
within the power limit.

The register's figures come from the CI run of commit 0f0e6a6: the
self-checking bench in Icarus around a reference model (970 checks of all
zeros, all ones, walking ones, hot pixels and 24 random patterns, every
pixel's outputs after each LOAD and sdo on every shift), the reset test, and
the kit's stock OpenROAD flow at a 50 ns clock with its slow and fast corners
and a 5% derate, routed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Self-checking bench failures
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 16.87 ns
   * - Worst hold slack
     - at least 0 ns
     - 0.103 ns
   * - Routing and antenna violations
     - 0
     - 0

Layout
------

.. list-table::
   :header-rows: 1

   * - Core
     - Area
   * - csa (amplifier, Cf1 and Cf2 as MIM units, range and reset switches)
     - 828.6 um2
   * - comparator (pair, rppd resistors, mirror load and clamp, second stage, DAC array, raise and hold sources)
     - 860.1 um2
   * - configuration register, 8x8 matrix, routed
     - 53,790 um2 core, about 840 um2 a pixel

The two analog cores take 1689 um2 of the 1800 um2 that the plan gives the
whole channel. The other four cells are not drawn yet.

.. image:: csa_layout.png

.. image:: comparator_layout.png

.. image:: logic_layout.png
