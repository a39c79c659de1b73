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
  starts the trip point is lowered by the hold shift (400 e-, the design
  value), and while the reset runs it is raised.
- The reset starts a fixed delay after HIT's rise and removes a constant
  current until HIT falls.
- Noise is a Gaussian threshold jitter with the ENC of ``.noise``.
  Mismatch is the kit's threshold coefficients over the square root of the
  netlist's gate areas, added in quadrature at the CSA output.

Fit
---

The command bench ``model`` runs four ngspice decks of the whole channel
through the sign-off header and netlist, and fits them in this order:

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - Parameters
   * - csa
     - 2 ke- and 20 ke- hits in range 1, a 10 ke- hit in range 2, reset off
     - gain, poles, swing, weak pull, follower gain
   * - comparator
     - DC sweeps of codes 7 and 8, then 2 ke- and 10 ke- hits with the reset
     - threshold, trim step, decision charge and delay, reset delay and
       current, trip raise
   * - noise
     - ``.noise`` at the follower output, 10 kHz to 1 GHz
     - ENC, Rice's crossing rate
   * - check
     - a 5 ke- range-1 hit, reset off
     - none, it is only compared with the model's prediction

The 5 ke- hit takes no part in the fit. The bench prints
``peak_error_pct`` for the row model_peak and writes the parameters to
``model_parameters.json`` in its run folder. It exits non-zero when a deck
fails, when a measure or an output file is missing or garbled, or when a fit
does not converge.

Range 2 shares the swing and the weak pull with range 1, and its trip raise
is the range-1 raise scaled by 22/55 and by the gain ratio. The fitted raise
is the CSA level at HIT's fall less the trip point, so it also holds the
comparator's fall delay and can come out negative.

Peak prediction
---------------

The CI run of commit 0f0e6a6 (``signoff run signoff/pixel.toml``, row
model_peak) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Error (%)
   * - tt
     - 0.57
   * - ss_cold
     - 1.56
   * - ss_hot
     - 2.01
   * - ff_cold
     - 1.37
   * - ff_hot
     - 0.87

At tt the simulated 5 ke- peak is 146.30 mV and the prediction 147.14 mV
(``signoff sim signoff/pixel.toml model --corner tt`` on commit 46ad5b1,
74 s of wall time), and at ss_hot 134.84 mV against 132.13 mV.

Planted fault
-------------

The planted circuit fault draws the reset delay's MIM 4.5 um square instead
of 3.2 um (tests/faults/delay_cap_size.patch). On a patched copy of commit
10a8cfb at tt, the model's fitted reset delay moves from 15.0 ns to 22.8 ns,
while the peak prediction stays at 0.57 %. The row recovery_comparator
catches it, because the comparator is then low 62.1 ns after the 10 ke- hit
(limit 60 ns).

Matrix figures
--------------

``make matrix`` on commit 46ad5b1, tt. All figures in this section are
model estimates. The matrix has 64 pixels drawn with seed 1, and the global
VTH puts the mean of codes 7 and 8 on 1.0 ke-.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ENC (from ``.noise``, used as jitter)
     - 132.6 e- rms
   * - Untrimmed spread, kit coefficients
     - 145 e- rms
   * - Code 8, mean and spread
     - 1052 e-, 143 e- rms, 69 % within 150 e-
   * - Trimmed, mean and spread
     - 998 e-, 36 e- rms, worst 63 e-, codes 5 to 11, 100 % within 150 e-
   * - Time walk, 2 to 10 ke-, range 1
     - 9.90 ns
   * - Time walk, 2 to 10 ke-, range 2
     - 8.48 ns

.. image:: model_scurves.png

.. image:: model_walk.png

HIT's rise after the charge arrives, at a 1.0 ke- threshold:

.. list-table::
   :header-rows: 1

   * - Charge (e-)
     - Range 1 (ns)
     - Range 2 (ns)
   * - 1000 to 1200
     - does not fire
     - does not fire
   * - 1500
     - 28.82
     - 25.22
   * - 2000
     - 17.54
     - 14.80
   * - 5000
     - 9.78
     - 7.98
   * - 10000
     - 7.64
     - 6.32
   * - 20000
     - 6.38
     - 5.38

Peak against the 5 ke- gain, reset off:

.. list-table::
   :header-rows: 1

   * - Charge (e-)
     - Range 1 (%)
     - Range 2 (%)
   * - 500
     - -8.03
     - -2.42
   * - 1000
     - -6.31
     - -2.00
   * - 2000
     - -3.66
     - -1.29
   * - 10000
     - +1.04
     - +0.65
   * - 20000
     - -0.38
     - +0.26

Small hits lose more to the weak pull, which is linear under about 20 mV,
so the low end of range 1 reads under the 5 ke- gain. Range 2 above 10 ke-
is an extrapolation, since its swing is taken from range 1.

Double firing of small hits, with the hold shift of 400 e- for the 15.0 ns
from HIT's rise until the reset starts, the ENC above and Rice's crossing
rate of the follower's output noise (77.3 MHz):

.. list-table::
   :header-rows: 1

   * - Charge (e-)
     - Chance a hit
   * - 1200
     - 4.2e-5
   * - 1300
     - 1.0e-6
   * - 1400
     - 1.5e-8
   * - 1500
     - 1.2e-10

Known gaps
----------

- The untrimmed spread from the kit coefficients (145 e- rms at tt) is about
  half the 306 to 328 e- rms that the trim bench measures at ss_cold and
  ss_hot. Only the pair, its loads, the follower device and the feedback
  device and its source are counted, each with a weight of one, so the
  model's S-curve before trim is too narrow and its trimmed spread is
  optimistic. We tried weighting 30 device groups by the simulated shift of
  the DC trip point for a small shift of each group's threshold, at tt. With
  29 groups it gave about 266 e- rms, led by the second-stage mirror, the
  pair loads, the feedback device and the input pair, but the sweep of the
  CSA input group did not converge and a 5 mV shift moved the DAC's largest
  group out of its sweep, so that weighting is not part of the model yet.
- Hits of 1.2 ke- and under do not fire at a 1.0 ke- threshold in the model.
  A hand-run channel deck at tt (threshold placed by the threshold bench
  code at 1.0 ke-, range 1, reset on, code 8) agrees: 1.0, 1.1 and 1.2 ke-
  hits do not fire, and 1.5 and 2.0 ke- hits fire 24.05 and 17.44 ns after
  the charge arrives, against 28.82 and 17.54 ns in the model. The
  comparator core's output lags like a leaky integrator and keeps rising
  after the overdrive turns negative, while the model's decision integral
  restarts at once, which is why the model fires the 1.5 ke- hit 4.8 ns
  late.
- The range-2 fit leaves a residual of about 6 % of the peak, since the
  range-2 response overshoots and two real poles cannot follow it.
