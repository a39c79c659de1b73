Channel model
=============

The Python model (``model/``) describes the channel by its equations, with
parameters fitted on transistor simulations at the same corner. Every figure
below that is not a simulated peak is a model estimate.

Equations
---------

- The hit is the sensor's 1.3 ns trapezoid. The charge it leaves on the
  feedback capacitor is reduced by the weak pull of the feedback device and
  by the reset current.
- The CSA output is that charge times the gain, compressed as
  ``u / (1 + u / swing)``, and it follows through two closed-loop poles.
- The feedback device is in weak inversion, so its pull is
  ``I_w (1 - exp(-V / V_w))`` for an excursion ``V``. It saturates at the
  feedback current above the baseline and grows exponentially under it.
- The follower is a gain and an offset.
- The comparator decides once the integral of its overdrive reaches a fixed
  charge, and HIT rises a fixed delay later. From HIT's rise until the reset
  starts the trip point is lowered by the simulated hold shift, and while
  the reset runs it is raised.
- The reset starts a fixed delay after HIT's rise and removes a constant
  current until HIT falls.
- Noise is a Gaussian threshold jitter with the ENC of ``.noise``.
- The threshold spread before trim is the kit's threshold spread of every
  MOS and the sheet spread of every rppd, each weighted by its simulated DC
  sensitivity and added in quadrature.

Fit
---

The command bench ``model`` runs nine ngspice decks of the whole channel
through the sign-off header and netlist, in this order:

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - Parameters
   * - rest
     - operating point with the reset off and VTH out of reach
     - nodeset for csa, noise and check
   * - csa
     - 2 ke- and 20 ke- hits in range 1, a 10 ke- hit in range 2, reset off
     - gain, poles, swing, weak pull, follower gain
   * - near
     - operating point with VTH near its place
     - nodeset for trips, sensitivity, hits and hold
   * - trips
     - slow ramps of vshift through the trip point at codes 8 and 7
     - trip points, trim step, first placement of VTH
   * - sensitivity
     - DC sweep of an offset on every device, comparator output held
     - threshold spread, VTH placed on code 8's trip point
   * - hits
     - 2 ke- and 10 ke- hits with the reset
     - decision charge and delay, reset delay and current, trip raise
   * - hold
     - a slow ramp of vshift with the reset held off
     - hold shift
   * - noise
     - ``.noise`` at the follower output, 10 kHz to 1 GHz
     - ENC, Rice's crossing rate
   * - check
     - a 5 ke- range-1 hit, reset off
     - none, it is only compared with the model's prediction

The 5 ke- hit takes no part in the fit. The bench prints ``peak_error_pct``
for the row model_peak and ``untrimmed_e`` for the row model_spread, and
writes the parameters to ``model_parameters.json``, the share of each device
group to ``model_spread.txt`` and each device's weight to
``sensitivity_weights.txt`` in its run folder. It exits non-zero when a deck
fails, when a measure or an output file is missing or garbled, or when a fit
does not converge.

Every fresh operating point of the channel takes dynamic gmin stepping, 5 to
10 s. The two rest decks write their solutions, and every later deck starts
from one of them as a nodeset, which brings its operating points down to a
few iterations. The ramp decks (trips, hold) are tried with up to three
integration settings in turn, because SG13G2's MOS stop now and then with a
timestep too small where a slow ramp takes HIT through its edge, and which
setting goes through changes with the corner. At ss_hot the first setting
of the hold ramp stopped and the second went through, and so it did at
ss_cold on the previous comparator.

A code's trip point is the mean of the CSA output at HIT's rise and at its
fall on a ramp of 20 mV/us, as in the trim search, so the comparator's lag
cancels. The hold ramp runs with the delay's sink bias pulled to ground
through 100 ohm, so the reset never starts and HOLD stays high until HIT
falls. The hold shift is the distance between HIT's rise and fall on that
ramp less the same distance at RSTEN low.

Range 2 shares the swing and the weak pull with range 1, and its trip raise
is the range-1 raise scaled by 22/55 and by the gain ratio. The fitted raise
is the CSA level at HIT's fall less the trip point, so it also holds the
comparator's fall delay and can come out negative.

Threshold spread
----------------

The sensitivity deck takes every MOS and rppd of the netlist's cells, so it
follows the comparator's devices and nets as they change. A MOS whose drain,
gate and source share one net is a dummy and is left out.

- The comparator's output (the port of the cell on VTH that only drains
  reach) is held by a voltage source. The comparator is then linear, and
  its trip point is where that source carries no current.
- The source is first swept alone, to the level at which HIT crosses half
  the supply. VTH is then swept to where the source carries no current, and
  the CSA output sits at code 8's trip level, so the comparator is at its
  trip point there.
- One DC sweep of a global selector then puts 1 mV in series with each gate
  in turn (a resistor is lengthened by 1 % of its drop), and after the
  devices a step into the VTH line and one into the feedback gate line.
  Every point starts from the one before, so the sweep solves no fresh
  operating point and no HIT edge.
- A device's weight is its change of the clamp current over that of the
  feedback gate step, per volt of the CSA output. A device that moves the
  baseline moves the clamp current through it too, so the weight is the
  change of the threshold, which is the trip point less the baseline.

The threshold is referred to the CSA output, not to VTH, because the
comparator with the mirror load does not answer its two inputs alike: at
ss_cold its input moves the clamp current 1.30 times as much as VTH does.
Weights referred to VTH came out 1.3 times too large in a first run.

The sweep fails when it solves fewer points than it has devices, when its
last reference point does not repeat its first, when VTH does not move the
clamp current or the CSA output and VTH move it the same way, when its
reference point lies more than 0.5 mV from the trip point, or when the
output net, the cell on VTH or the HIT level is not found.

Groups are devices of one cell with the same gate and drain nets, so the
mirror's two sides and a diode load and the second stage that it drives are
apart. The groups that hold more than 1 % of the variance at ss_cold on the
present comparator (mirror-loaded first stage, M6 and its sink M9):

.. list-table::
   :header-rows: 1

   * - Group
     - Share (%)
     - e- rms
   * - elbias M_fb (gate VFB)
     - 25.8
     - 78
   * - comparator mirror output side (gate D2, drain D1)
     - 24.1
     - 76
   * - comparator pair, INP side
     - 17.6
     - 65
   * - elbias I_FB source (gate VBIFB)
     - 11.4
     - 52
   * - comparator pair, INN side
     - 9.8
     - 48
   * - comparator mirror diode (gate D2, drain D2)
     - 7.5
     - 42
   * - follower device
     - 2.7
     - 26

The second stage M6 and its sink M9 hold 0.15 % and 0.12 %, the two rppd
together 0.5 % and the DAC units under 0.1 %.

.. list-table::
   :header-rows: 1

   * - Comparator, corner
     - Model (e- rms)
     - Trim bench (e- rms)
   * - previous (diode loads), tt
     - 253
     -
   * - previous (diode loads), ss_cold
     - 294
     - 328 (40 samples on the extracted cores, CI of commit 47ec1e5)
   * - present (mirror load), tt
     - 138
     -
   * - present (mirror load), ss_cold
     - 154
     - 135 (19 samples)
   * - present, drawn core, tt
     - 159
     -
   * - present, drawn core, ss_cold
     -
     - 235.8 (40 samples, CI of commit ff11a40)
   * - present, drawn core, ss_hot
     - 174
     - 234.3 (40 samples, CI of commit ff11a40)

The previous comparator's rows come from hand runs of the bench on its
netlist of commit c8c605f. The present comparator's rows come from
``signoff sim signoff/pixel.toml model --corner C --schematic`` and
``signoff sim signoff/pixel.toml trim --corner ss_cold --samples 20
--schematic``, in which sample 15 stopped with a timestep too small in the
trim search. Nineteen samples put the spread between 103 and 197 e- rms at
95 % confidence.

The rows of the drawn core come from the CI run of commit ff11a40, with
the comparator's final sizes (second stage 1u/0.25u, VBCMP reference
1.3 uA), and from ``signoff sim signoff/pixel.toml model --corner
tt,ss_hot`` on commit 3e456cc, whose circuits are the same. On the drawn
core the model is 26% under the trim bench at ss_hot, outside the 15% that
we aim at, while on the schematic of the first mirror-loaded cut it was
within 14% at ss_cold. We have not found the cause. The extracted netlist
draws its mismatch per finger and in another order than the schematic, so
the two trim runs are different draws, but 40 samples leave only about 11%
of statistical doubt. The model's weights were not checked against the
samples of the drawn core.

We also read each sample's threshold from its own draws. The ``delvto`` of
every MOS, printed from the sample's deck, times the weights of the ss_cold
run predicts the untrimmed threshold of each of the 19 samples with a
correlation of 0.965, a slope of 0.94 and a residual of 36 e- rms against
the trim search, and the predicted spread of those samples is 140 e- rms
against the measured 135 e-. A gate source of +1 mV matches a ``delvto`` of
-1 mV on an NMOS and of +1 mV on a PMOS. The first six samples alone gave 82
e- rms measured and 83 e- predicted, which shows how far a few samples
scatter.

Peak prediction and run time
----------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak error (%)
     - Untrimmed spread (e- rms)
     - Hold shift (e-)
     - Wall time (s)
   * - tt
     - 0.418
     - 138
     - 306
     - 63
   * - ss_cold
     - 1.417
     - 154
     - 353
     - 72
   * - ss_hot
     - 3.742
     - 151
     - 386
     - 66
   * - ff_cold
     - 0.531
     - 127
     - 236
     - 62
   * - ff_hot
     - 1.225
     - 124
     - 257
     - 74

The figures come from ``signoff sim signoff/pixel.toml model --corner C
--schematic`` on the present comparator, two corners side by side on two
cores (ff_cold alone). At tt the simulated 5 ke- peak is 167.15 mV and the
prediction 166.45 mV. ss_hot keeps the least margin on the 5 % of
model_peak (152.64 mV against 146.93 mV). Its csa deck run again at 0.05 ns
and without the nodeset gave the same prediction to 0.02 %, so that error
does not come from the bench's changes below.

The five corners take 337 s, against 112 s at tt for the previous bench on
this machine and 912 s for five corners in its CI run. The nodesets and
0.1 ns steps in the fit hits (the check hit keeps 0.05 ns) removed most of
it. The range-1 and decision fits moved by about 1 % with them, and the
range-2 poles by up to 8 %, as they trade against each other at a residual
of 6 %.

Planted fault
-------------

The planted circuit fault draws the reset delay's MIM 4.5 um square instead
of 3.2 um (tests/faults/delay_cap_size.patch). On a patched copy of commit
10a8cfb at tt, the model's fitted reset delay moves from 15.0 ns to 22.8 ns,
while the peak prediction stays at 0.57 %. The row recovery_comparator
catches it, because the comparator is then low 62.1 ns after the 10 ke- hit
(limit 60 ns). This was not run again with the present bench.

Matrix figures
--------------

``python3 -m model.matrix`` on the parameters of the tt run above. All
figures in this section are model estimates. The matrix has 64 pixels drawn
with seed 1, the global VTH puts the mean DC threshold of codes 7 and 8 on
1.0 ke-, and each pixel is trimmed on its DC threshold, as the trim search
does.

A hit near the trip point decays under the weak feedback before the
modelled comparator has integrated its overdrive, so it fires some way over
the DC threshold. The S-curves are centred on the firing threshold, the
smallest hit that makes the modelled HIT rise, found by bisection on a grid
of trip points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ENC (from ``.noise``, used as jitter)
     - 133.2 e- rms
   * - Untrimmed spread, sensitivity-weighted
     - 138 e- rms
   * - Code 8, DC threshold
     - 1057 e-, 118 e- rms
   * - Code 8, firing threshold
     - 1386 e-, 119 e- rms, 3 % within 150 e- of 1.0 ke-
   * - Trimmed, DC threshold
     - 998 e-, 41 e- rms, worst 66 e-, codes 5 to 10, 100 % within 150 e-
   * - Trimmed, firing threshold
     - 1327 e-, 41 e- rms, none within 150 e- of 1.0 ke-
   * - Time walk, 2 to 10 ke-, range 1
     - 6.88 ns
   * - Time walk, 2 to 10 ke-, range 2
     - 5.58 ns

The plots in doc/ (model_scurves.png, model_walk.png) are still those of
commit 46ad5b1 and are written again by ``make matrix``.

HIT's rise after the charge arrives, at a 1.0 ke- DC threshold:

.. list-table::
   :header-rows: 1

   * - Charge (e-)
     - Range 1 (ns)
     - Range 2 (ns)
   * - 1000 to 1200
     - does not fire
     - does not fire
   * - 1500
     - 18.92
     - 16.28
   * - 2000
     - 13.28
     - 10.90
   * - 5000
     - 7.98
     - 6.52
   * - 10000
     - 6.40
     - 5.32
   * - 20000
     - 5.46
     - 4.62

Peak against the 5 ke- gain, reset off:

.. list-table::
   :header-rows: 1

   * - Charge (e-)
     - Range 1 (%)
     - Range 2 (%)
   * - 500
     - -8.51
     - -2.71
   * - 1000
     - -6.28
     - -2.15
   * - 2000
     - -3.18
     - -1.28
   * - 10000
     - -0.36
     - +0.13
   * - 20000
     - -4.24
     - -1.36

Small hits lose more to the weak pull, which is linear under about 20 mV,
so the low end of range 1 reads under the 5 ke- gain. Range 2 above 10 ke-
is an extrapolation, since its swing is taken from range 1.

Double firing
-------------

A hit fires twice when the noise takes the CSA output under the lowered
trip point while HOLD is high and back over the threshold. The model counts
the first crossing at Rice's rate (81.0 MHz) for the margin at each moment
of the hold, between the modelled CSA level of the hit, which decays under
the weak feedback, and the trip point less the simulated hold shift (306 e-
at tt, 353 e- at ss_cold). The hold lasts the fitted reset delay (15.1 ns
at tt), from HIT's rise.

.. list-table::
   :header-rows: 1

   * - Charge (e-)
     - Chance a hit, tt
   * - 1500
     - 4.4e-3
   * - 2000
     - 5.7e-13
   * - 3000
     - 2.5e-51

A 1500 e- hit fires 18.9 ns after it arrives, and by then and through the
hold the weak feedback has taken much of its charge, so its margin is small.
The figure of 1.2e-10 at 1.5 ke- that this note gave before took the full
hit charge and the design hold shift of 400 e-, and is withdrawn.

Known gaps
----------

- The spread counts each device's threshold only. The kit also draws a
  current factor (0.5 % for 1 um2 on NMOS, 0.33 % on PMOS) and absolute
  width and length offsets, and the bench biases of a trim sample carry their own
  draws, which a matrix shares. These make up most of the 36 e- rms left
  between the trim samples and their prediction.
- The rppd sheet spread is read as the kit's 1.5 % for 1 um2, scaled by the
  square root of the area. Its width and length offsets are left out.
- Each weight is a first-order sensitivity at code 8. The DAC units'
  weights change sign between codes 7 and 8, and the untrimmed threshold of
  the trim search is the mean of the two, so their share (under 0.1 % here)
  is an upper bound.
- The modelled hit fires about 330 e- over its DC threshold at tt. The
  model's decision integral is fitted on 2 and 10 ke- hits and has not been
  compared with the present comparator near its threshold, where the
  first stage's gain of 10 should make the circuit fire closer to its DC
  threshold than the model does.
- The range-2 fit leaves a residual of about 6 % of the peak, since the
  range-2 response overshoots and two real poles cannot follow it.
