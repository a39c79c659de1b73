Design review of the channel plan
=================================

The plan of the channel was reviewed before any circuit was drawn. Each
finding below is a concrete failing case worked through the plan, with the fix
that the plan took and the bench or run that now covers it. Findings R1 to R8
and the minor ones come from the first review. S1 and S2 come from a second
reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 2 nA delay current on a 50 fF node gives 15 us instead of 15 ns, so a
       10 ke- hit keeps HIT high for about 720 ns and the reset never starts.
     - serious
     - About 1 uA on a 25 fF MIM node, flowing only while the node falls.
     - recovery bench (delay_ns), recovery rows at every corner
   * - R2
     - At the slow corner 4 ns at 100 nA between the threshold crossing and
       the switch opening (2.5 ke-) lands the output 1.5 to 3 ke- under the
       baseline, which the weak feedback cannot repair by 60 ns.
     - serious
     - I_RST of 45 nA (the plan had 70 nA, lowered for the shortest reset of
       small hits), a comparator tail boosted while the reset runs, and in
       range 1 a trip point raised by about 1.2 ke- while the reset runs.
     - recovery bench (landing_e, residual_e) at ss_cold and ss_hot
   * - R3
     - A switch on the source side of the reset source leaves a tail of about
       C*UT/t into IN (0.9 to 3.8 ke-) after it opens.
     - serious
     - The reset source never switches off. Its drain is steered between IN
       and VDUMP, with a half-size dummy on IN.
     - recovery_baseline row, and feedthrough_e of the recovery bench (RSTB
       toggled with no hit)
   * - R4
     - A 2 uA tail that also sinks 1.5 uA of DAC current leaves 0.25 uA per
       side, so the comparator falls late on the reset ramp and a 1.3 ke- hit
       at a 1.0 ke- threshold never fires.
     - serious
     - A tail of 6 uA that carries the pair, the DAC full scale and the
       parked hold current. The power at rest is 45.9 uW (power bench, tt).
     - 1.5 ke- hit of the hits bench (row function), recovery rows
   * - R5
     - At 1.08 V, ss, -20 C a follower sized like M0 and a diode-connected
       mirror leave the comparator pair about 0 V from drain to source.
     - serious
     - A wide follower in deep weak inversion (VSG at most 0.42 V there) and
       a long, wide PMOS load against a shorter pair.
     - trim rows at ss_cold (every code up to the top one)
   * - R6
     - The baseline rises by UT*ln(I_FB/(I_FB - I_L)), so leakage near I_FB
       moves the threshold far sooner than assumed, and above I_FB there is
       no rest state.
     - serious
     - I_FB of 3 nA, 100 pA of leakage in every bench.
     - trim bench with leakage present; the threshold against leakage sweep is
       not built yet and is listed in signoff/pending
   * - R7
     - The trim search visited codes under the baseline, where the reset makes
       the operating point fail and a failed measure keeps the last value.
     - serious
     - The search runs with the reset and MASK low and reads each trip point
       by a DC sweep against the measured baseline (negative under it). It
       fails on a transient operating point or an empty measure. MASK is a
       channel port that holds HIT low.
     - trim rows; the masked-pixel case of the hits bench; tests of the trim
       measurement
   * - R8
     - The plan's CI took about 40 minutes on 2 cores before faults.
     - serious
     - DC sweeps in the trim search, no fault on the trim row.
     - the duration that .ci/run prints
   * - m1
     - The fold sink needs about 0.1 V of overdrive, so its noise approaches
       M0's and the sum is 115 to 135 e-.
     - minor
     - The 180 e- row holds. The 120 e- stretch row is at risk.
     - noise bench (enc_e)
   * - m2
     - 60 dB of open-loop gain loses about 5 % of the gain, not 4 %.
     - minor
     - Accepted, the worst-case gain is still about 29 uV/e-.
     - gain bench
   * - m3
     - The configuration register had no area budget.
     - minor
     - Shadow stage in latches, budget 800 um2.
     - not built yet (configuration logic, listed in signoff/pending)
   * - m4
     - Steered DAC currents always give an odd offset, so no code is zero.
     - minor
     - VTH is placed between codes 7 and 8.
     - trim bench (untrimmed_e is the mean of codes 7 and 8)
   * - m5
     - The start-up bench must run with RSTEN high and IN at either rail.
     - minor
     - Both starts are run.
     - startup bench
   * - m6
     - Cf2's free plate drifts while range 1 is selected.
     - minor
     - The plate is held at VBL while RANGE is low, by an NMOS gated by
       RANGEB. The first netlist tied it to IN instead and claimed this fix
       wrongly (finding D3 of the second review).
     - range_toggle bench, row range_write
   * - S1
     - A 1.2 ke- hit at a 1.0 ke- threshold decays through the threshold at
       about 12 e-/ns while the noise (115 to 135 e- rms) changes within
       5 ns, so HIT can drop and rise again and one hit reads as two.
       Transients are noiseless and cannot show it.
     - serious
     - While a hit waits for its reset (HOLD, from HIT's rise until the reset
       current switches on) the comparator's trip point is lowered by about
       400 e-, and it is restored before the reset ramp, so the landing
       budget is unchanged.
     - 1.5 ke- hit of the hits bench, and the row single_fire of our own
       configuration: the 1.5 ke- hit with a 400 e- dip lasting 10 ns while
       it waits for its reset must fire once. Without the shift it fires
       twice (hand run with the hold switch disabled).
   * - S2
     - The configuration reset leaves every pixel masked, and MASK also kept
       the reset off. At ff_hot with IN starting at VSS only I_FB charges the
       input, about 49 us against the 20 us start-up limit.
     - serious
     - The reset delay is fed from the comparator ahead of the MASK gate, so
       MASK silences only HIT and RSTEN stops endless resets.
     - startup bench, run with the reset configuration (masked)

Review of the first channel that worked at typical
--------------------------------------------------

The channel that first met every row at tt was read again, netlists, benches
and logs against the specification, with two cases simulated at tt. Each
finding below has its fix and the row or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The range-1 trip raise was a 2 uA sink times an rppd, so in electrons
       it followed the passives and not the lag that it cancels: with ff
       transistors and wcs passives the 10 ke- hit would settle over its own
       threshold and fire again. Range 2 had no raise and landed 1.13 ke-
       low at ss_hot.
     - serious
     - The raise is now a voltage fixed by a matched rppd: the bench bias
       forces 0.44 V over an rppd of the degeneration's width and 8 times its
       length and mirrors that current into the raise sinks, so they add
       55 mV at the pair's sources in range 1 and two fifths of it in
       range 2 at every corner. A 5u/4u PMOS capacitor on SRC2 gives the raise
       a rise time like the reset ramp's, so hits just over threshold do not fire
       twice.
     - row function at every corner; recovery bench at ff_wcs_cold
       (crossings, doc/corners.rst)
   * - D2
     - The hold shift's coupling capacitor kicked HGATE about 1 V over VDD
       when HOLD fell, which stopped ngspice in the start-up bench at
       ss_cold and left the next hold shift without effect.
     - serious
     - The coupling capacitor is gone. A switch driven at logic levels from
       HOLDB steers the hold current between SRC2 and the tail, so no node
       is driven beyond the rails.
     - row startup at every corner, from VSS and from VDD; rows
       single_fire_after_hold and hold_gate (1.5 ke- hit with a 400 e- dip
       2 us after a long decision, ss_cold). Note that these rows do not hold
       HOLD high for long. The long decision runs with the reset disabled, and
       RSTEN low forces HOLD low, so it makes only an ordinary 15 ns HOLD once
       RSTEN rises. A HOLD longer than the delay cannot occur in the present
       channel, since HOLD falls when the reset starts, and the capacitor
       that made the hazard is gone. The rows show that the hold switch
       reaches VSS and that a small hit fires once after a long decision.
   * - D3
     - A RANGE write fired a false hit in every pixel, because Cf2's free
       plate was tied to IN in range 1; the first review table claimed the
       plate was held at VBL (see m6).
     - serious
     - An NMOS gated by RANGEB holds the plate at VBL in range 1, and the m6
       entry is corrected.
     - row range_write (range_toggle bench: RANGE written both ways with no
       hit, HIT must stay low)
   * - D4
     - A masked pixel under its baseline with RSTEN low parked X near the
       inverter's switching point and drew about 110 uW at tt.
     - serious
     - The park device M12 has a switch in series driven by RSTEN, so X goes
       to a rail when the reset is disabled. A hot pixel is written masked
       with RSTEN low (README).
     - row hot_pixel_power (power bench, threshold 2 ke- under the baseline,
       masked, RSTEN low)
   * - m7
     - The trim search ran the mismatch-free placement of VTH again in every
       sample.
     - minor
     - The first sample of a corner places VTH and leaves it beside the
       sample folders under a key of the corner's header without its seed,
       the netlist and the bench files; the other samples read it.
     - tests of the trim search (placement runs once a corner, garbled
       placement file fails); trim bench
   * - m8
     - 3 of 80 trim samples gave no figure.
     - minor
     - Each cause was mended (see Design failures, "Trim search lost samples
       at the edge of its codes" and "Operating point lost after gating
       HOLD"); no sample is dropped.
     - row trim_yield at ss_cold and ss_hot, 40 samples each
   * - m9
     - The power at rest is 45.9 uW at tt, a margin of 8%, and the
       comparator draws about 12 uA against a 6 uA tail.
     - minor
     - None: the row is met at tt, and the margin is stated in the README.
     - row power
   * - m10
     - The comparator's rppd resistors print vmax warnings during operating
       point iterations.
     - minor
     - None: they are warnings of the iterations, not of the solution.
     - bench logs

Review of the drawn channel
---------------------------

The third review read the channel that first met every row with its csa and
comparator cores drawn. Its five findings come from one cause, a first stage
with a gain of 0.39, and from the benches that judged it. The table gives the
fix and the row that now covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - A hit met a threshold 300 to 400 e- above the DC threshold that the
       trim places and the README quoted, because a small overdrive put only
       a few tens of nA into the decision node.
     - serious
     - A PMOS mirror load with a rest clamp on its output and a PMOS second
       stage into a 0.52 uA sink. The first stage's gain is 12 to 16 at every
       corner. The hit threshold came down to about 170 to 190 e- over the DC
       threshold, which still misses the own row of 150 e- after four
       recorded attempts (Design failures, "Hit threshold over its DC
       threshold"). The README and datasheet quote both thresholds.
     - rows first_stage_gain (comparator core) and hit_threshold (bench
       hit_threshold, every corner); pending while missed
   * - E2
     - The untrimmed spread was 2.5 to 3 times the pair's, and the model's
       unit weights gave half of it.
     - serious
     - The gain of E1 divides the load and second-stage offsets (a 10 mV gate
       offset now moves the trip point 10 mV on the pair, 18 to 19 mV on a
       load and 0.6 mV on the second stage, DC sweeps at ss_cold and ss_hot).
       The feedback device M_fb and the I_FB source, which held about a
       third of the remaining variance, are drawn at four times their gate
       area. The model weights each device group by a simulated DC
       sensitivity.
     - row untrimmed_spread (at most 220 e- rms, 40 samples at ss_cold and
       ss_hot); stretch row model_spread beside it
   * - E3
     - The recovery row had 1.9 ns of margin and no mismatch run, and 4 of 24
       mismatch samples missed 60 ns at ss_cold.
     - serious
     - Every trim sample runs a 10 ke- range-1 hit at its trimmed code. The
       nominal margin row asks for 54 ns.
     - rows trim_recovery and trim_recovery_baseline (every one of 40 samples
       at ss_cold and ss_hot); row recovery_margin at every corner, pending
       while missed
   * - E4
     - A masked pixel with its threshold at its baseline drew 74.0 uW at tt
       and 147.9 uW at ff_hot.
     - serious
     - A hot pixel (MASK high, RSTEN low) pulls the first stage's output to
       VDD and turns its clamp off, so the second stage is off whatever the
       input. With RSTEN high a masked pixel still decides and resets.
     - row hot_pixel_power (threshold 0.5 ke- over the baseline, at it,
       0.5 ke- and 2 ke- under it)
   * - E5
     - The recovery bench carried two more front ends for its feedthrough
       figure on the channel's bias lines, which moved its rows.
     - serious
     - The feedthrough case is a bench of its own with its own bias.
     - recovery rows on the channel alone; row feedthrough
   * - E6
     - A trimmed sample was 1035 e- off baseline at 60 ns (ss_hot).
     - minor
     - Reset source 1u/8u and delay sink 2.2u/4u, replicas alike.
     - row trim_recovery_spread (mean plus three sigma, ss_cold and ss_hot)
   * - m11
     - The hold_dip rows cannot fail the way D2 described, because RSTEN low
       holds HOLD low during the long decision.
     - minor
     - D2's entry now says what the rows cover. A long HOLD cannot occur in
       the present channel.
     - rows single_fire_after_hold and hold_gate
   * - m12
     - feedthrough_e had no limit and was read 0.8 ns after the RSTB pulse,
       before the loop settled.
     - minor
     - It is read 16 ns after the longer pulse, with an own row.
     - row feedthrough (within 300 e-)
   * - m13
     - The range-2 ratio passes on peaking of range 2's loop.
     - minor
     - None: the row is met, and its margin is stated in the README.
     - row gain_ratio
   * - m14
     - The model's double-firing odds used the full hit charge during HOLD
       and the design value of the hold shift.
     - minor
     - See Channel model in doc/model.rst for the figure's present state.
     - doc/model.rst
   * - m15
     - A failed measure in a .ctl file is not seen by sign-off's own check
       of reused measures.
     - minor
     - Each measure in the .ctl files runs in a fresh plot and is read at
       once by a line that stops the run with an error when it found nothing.
     - every bench that includes threshold.ctl or hitrun.ctl
   * - m16
     - Every pixel sinks its reset current into VDUMP, and no sink
       requirement was stated.
     - minor
     - The power bench prints the VDUMP sink current, and the datasheet
       gives it for one pixel and for matrices.
     - power bench (vdump_sink_na)
   * - m17
     - The trim search shared a placement file across samples.
     - minor
     - Each sample places VTH itself on its mismatch-free twin by slow ramps
       in a few seconds, and keeps no file.
     - trim bench
   * - m18
     - The threshold's drift at a fixed VTH over temperature was not
       recorded.
     - minor
     - Recorded in doc/corners.rst (make drift).
     - make drift
   * - m19
     - The cores took 829 and 2261 um2 against 1800 um2 for the channel.
     - minor
     - The comparator core is redrawn in 860 um2, with its DAC units in a
       common-centroid array and its rppd bent.
     - figure comparator.area_um2 (signoff run on signoff/comparator.toml)

Changes after the reviews
-------------------------

After the second review the comparator lost its tail boost, its decision and
TRIP inverters were made faster, HIT and the raise delay take a copy of Y,
and the raise's onset is filtered by a PMOS capacitor on SRC2 (Design failures,
"Recovery late and small hits landing low at ss" and "A step raise fired
small hits twice"). These changes came from the benches and have had no
independent review.
