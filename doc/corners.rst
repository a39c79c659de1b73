Crossings and leakage
=====================

CI holds the channel to the specification at five corners: tt, and ss and ff
at 1.08 V and 1.32 V with the passives that move with them. Outside CI we run
each block's shortest bench at the crossings of the specification's ranges,
where the supply, the temperature and the passives part ways, and the
threshold against sensor leakage. Both sweeps use the extracted csa and
comparator cores and the schematics of the other cells.

Crossings
---------

Command: ``make crossings`` on commit 47ec1e5 (log in build/crossings.log),
which runs ``signoff sim benches/crossings.toml BENCH --corner CORNER`` for
each bench and corner below. That commit predates the present comparator
and feedback device, and several figures below no longer hold for the
present channel. These runs print figures only; the limits in the table are
the specification's, held by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temp
     - res, cap
   * - ss_high_cold
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - -20 C
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 70 C
     - bcs

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_high_cold
     - ff_low_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_bcs_cold
     - ss_bcs_hot
   * - csa core gain, uV/e- (at least 25)
     - 27.1
     - 30.2
     - 27.2
     - 26.6
     - 30.9
     - 29.9
   * - comparator core missed decisions (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - channel gain, range 1, uV/e- (at least 25)
     - 27.9
     - 31.0
     - 28.0
     - 27.3
     - 31.8
     - 30.8
   * - range 2 over range 1 (0.45 to 0.55)
     - 0.479
     - 0.485
     - 0.477
     - 0.480
     - 0.489
     - 0.489
   * - ENC, e- rms (at most 180)
     - 122
     - 134
     - 122
     - 138
     - 119
     - 134
   * - phase margin range 1, deg (at least 50)
     - 74.9
     - 80.4
     - 74.8
     - 77.4
     - 77.5
     - 81.1
   * - phase margin range 2, deg (at least 50)
     - 60.3
     - 65.2
     - 60.4
     - 61.9
     - 63.0
     - 65.3
   * - comparator low after 10 ke-, ns (at most 60)
     - 55.7
     - 53.7
     - 53.7
     - 55.5
     - 57.2
     - 57.1
   * - CSA output from baseline at 60 ns, e- (at most 1000)
     - 77
     - 47
     - 431
     - 412
     - 299
     - 115
   * - landing of the 10 ke- hit, e-
     - -41
     - -175
     - +166
     - +68
     - -638
     - -618
   * - reset delay, ns
     - 16.4
     - 13.5
     - 17.1
     - 17.3
     - 13.3
     - 13.4
   * - start-up, us (at most 20)
     - 6.98
     - 4.78
     - 5.99
     - 6.20
     - 6.98
     - 6.15
   * - power at rest, uW (50 at tt)
     - 48.9
     - 42.4
     - 51.6
     - 54.6
     - 39.8
     - 40.6
   * - masked hot pixel, uW (50 at tt)
     - 47.5
     - 41.0
     - 49.6
     - 50.9
     - 38.2
     - 39.4

In that run every block worked at every crossing, and every figure met the
limits that apply there. The specification states the power limit at the
typical corner only.

The raise of the comparator's trip point during the reset is a voltage fixed
by an rppd, so it no longer parts from the CSA's lag where the passives move
against the transistors. In that run the 10 ke- hit landed between -638 e-
(ss with bcs passives) and +166 e- (ff with wcs passives), well inside its
1 ke- window.

An earlier run of the same sweep with a 252 fF MIM as the raise's onset
filter stopped in the start-up bench at ss_bcs_hot with a time step too
small. That run led to the PMOS capacitor that the circuit now has (Design
failures, "Start-up bench stopped by the solver").

Leakage
-------

Command: ``make leakage`` on commit 47ec1e5 (log in build/leakage.log), which
runs ``signoff sim benches/crossings.toml leakage --corner tt_cold`` and
``--corner tt_hot`` (tt, 1.2 V, at -20 C and 70 C). The threshold is placed at
1.0 ke- with the benches' 100 pA of leakage, as a global VTH tune would do,
and the leakage is then stepped up to 1.5 nA, half of I_FB.

.. list-table::
   :header-rows: 1

   * - Leakage
     - Baseline, -20 C
     - Threshold, -20 C
     - Baseline, 70 C
     - Threshold, 70 C
   * - 0.1 nA
     - 0.3841 V
     - 1004 e-
     - 0.3887 V
     - 991 e-
   * - 0.5 nA
     - 0.3876 V
     - 888 e-
     - 0.3932 V
     - 832 e-
   * - 1.0 nA
     - 0.3927 V
     - 714 e-
     - 0.4001 V
     - 593 e-
   * - 1.5 nA
     - 0.3994 V
     - 490 e-
     - 0.4090 V
     - 288 e-

Leakage leaves IN through M_fb's share of I_FB, so the baseline rises towards
the fixed trip point and the threshold falls, by 514 e- at -20 C and 703 e-
at 70 C at 1.5 nA. The fall is uniform across a matrix of equal leakage and
is taken up by the global VTH. Only its pixel-to-pixel spread is left to the
trim, whose range is about plus or minus 975 e-. A sensor whose leakage
approaches half of I_FB needs I_FB raised, at the cost of gain.

Threshold drift at a fixed VTH
------------------------------

Command: ``make drift`` on commit c80a44a (log in build/drift.log), which runs ``signoff sim
benches/crossings.toml drift --corner tt`` on the extracted cores. The bench
places VTH for 1.0 ke- at code 8 at 27 C, holds it, and finds the DC
threshold again at -20 C and 70 C from a fresh gain and trip point.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Baseline
     - Gain at the CSA output
     - Threshold
   * - -20 C
     - 0.3841 V
     - 30.4 uV/e-
     - -36 e-
   * - 27 C
     - 0.3862 V
     - 29.3 uV/e-
     - 997 e-
   * - 70 C
     - 0.3887 V
     - 28.8 uV/e-
     - 2147 e-

The threshold moves by 2.18 ke- over the range, about 24 e- a degree. The
baseline is held by VBL and moves by less than 5 mV, so most of the drift is
the follower's gate-source voltage, which falls with temperature while VTH is
a fixed voltage. The previous comparator gave the same drift (2.14 ke-,
schematic, commit 12ef28d), so the comparator adds little to it. A matrix
must therefore tune its global VTH with the temperature, or take VTH from a
replica of the follower in the periphery, which would track it. The trim's
range of about plus or minus 1 ke- cannot take this up.
