Design failures
===============

Each note gives a failure that a bench showed on the way, its cause and the
fix. Figures are from ``signoff sim signoff/pixel.toml BENCH --corner tt`` on
the schematic unless a note names another corner.

Comparator too slow on the reset ramp
-------------------------------------

The first comparator fell 10 to 13 ns after the follower crossed VTH on the
reset ramp (about 15 mV/ns). At 70 nA that lets 4 to 5 ke- flow after the
crossing, so the 10 ke- hit landed 3.4 ke- under the baseline and HIT fell
69 ns after the charge arrived (recovery bench). The cause was a starved
decision node that had to swing almost rail to rail. The second comparator
parks the decision node one VGS above Y during a hit (M12), which brought the
crossing-to-fall time to about 6 ns. That still gave a landing of -2.9 ke-
and a residual of 2.5 ke- at tt. The present comparator adds 12 uA to the
tail while the reset runs (BOOST, which is TRIP and not HOLD), since the trip
point does not move with the tail current. Both fixes together left
about 4 ns from the crossing to TRIP falling.

Reset lands low because the CSA lags the ramp
---------------------------------------------

Even with a fast comparator the CSA output went on falling by about 1.5 ke-
after RSTB rose, because the loop (37 MHz unity gain in range 1) lags the
reset ramp. While the reset runs in range 1 a 2 uA source now raises the trip
point by about 1.2 ke-, so TRIP falls early by that charge. A raise fixed in
volts is twice as large in electrons in range 2, where it stopped the reset of
a 20 ke- hit early and HIT fired three times. Range 2 has a faster loop and
needs no raise, so the comparator takes RANGE and applies the raise in
range 1 only.

Small hits landed under the window
----------------------------------

A 1.5 ke- hit at a 1.0 ke- threshold and a 1 ke- hit at 600 e- fire 20 to
30 ns after the charge arrives, because the comparator has little overdrive,
and their reset then lasts its shortest time of about 5 ns. At 70 nA that
removes more than 2 ke-, and both hits were 1.0 to 1.6 ke- under the baseline
at 60 ns (hits and sweep benches). We lowered I_RST to 45 nA, which keeps the
10 ke- hit's comparator low at 52.5 ns, and raised the comparator tail from
4 uA to 6 uA, which made small hits fire about 10 ns sooner. The 1.5 ke- hit
now lands at -0.38 ke- and the 1 ke- hit at -0.54 ke- (hand runs of the hits
and sweep cases at tt). The tail costs about 2.4 uW.

Comparator fired with no input at a high VTH
--------------------------------------------

M19, an NMOS from INN that held the decision node one VGS under INN to
shorten its swing, lifted that node over the inverter threshold once VTH rose
above about 1.0 V (0.96 V at ff_hot), so TRIP rose with no input and the
comparator drew up to 32 uA. M19 was removed. Nothing may pull the decision
node up from INN.

Hold shift flipped the comparator back
--------------------------------------

When HOLD rose, the hold switch dumped the charge of its source node (the
drain of a 6u/8u current source) into SRC2, which jumped by 170 mV. The
decision node fell, and a 1.5 ke- hit fired twice. The hold current now comes
from a 1.5u/2u device, and the HOLDB edge that turns the switch on is slowed
(4 um pull-down), so HGATE falls over several ns and the shift builds up
without a kick.

CSA loop too slow for the landing budget
----------------------------------------

The first CSA ran its input device at 12 uA with a loop unity gain near
15 MHz (loop bench), so the output lagged the reset ramp by about 11 ns and
added to the charge after the crossing. The input device now runs at
20.5 uA, short (0.25 um) for weak inversion, with a PMOS cascode (gate on
VSS) on its drain that keeps most of its gate-drain capacitance off IN. The
loop now crosses unity at 37 MHz (range 1) and 63 MHz (range 2), with
76 and 63 degrees of phase margin. The power at rest rose from 26.5 uW to
40.4 uW (power bench), under the 50 uW limit.

Operating point lost through HOLD
---------------------------------

The hold shift of the comparator was first driven by HOLD directly. In DC
that closes a positive loop from the trip point through the reset delay back
into the trip point, and ngspice lost the operating point whenever the
channel rested near its threshold, falling back to a transient one. HOLD now
reaches the hold switch only through a 150 fF MIM (CH), so no DC path exists.

Operating point lost with the reset enabled
-------------------------------------------

With RSTEN high the operating point contains the loop from TRIP through RSTB
into IN, and Newton failed on it at some thresholds. The benches now raise
RSTEN 1 ns into each transient, so the DC solution has the reset off. The
start-up bench is not affected, because its supply ramps from zero.

Tight reltol broke the operating point
--------------------------------------

With ``reltol=1e-4`` the channel's operating point failed at random bench
settings. We use gear integration with the default reltol and 400 iterations
for the DC solutions instead.

Bias kink at the supply ramp
----------------------------

The bench references first switched from following the supply to a constant
at a fixed voltage, and the solver stalled on the kink during start-up. The
references now follow ``min(1, 1.1*VDD/vdd)``, which is constant above 90 %
of the supply and has no corner inside the ramp's steps.

Reset active during the gain bench
----------------------------------

The gain bench placed VTH at 1.5 V to keep the comparator quiet. With the
second comparator, M19 then pulled the decision node high, HIT fired at once
and the reset ran during the measurement, which gave 24.9 uV/e- and a
range-2 ratio of 0.32. The gain bench now runs with RSTEN low, which gives
31.7 uV/e- and 0.50, and no bench drives VTH above the supply.

Operating point lost through an ideal switch
--------------------------------------------

The start-up bench holds the electrode at a rail through a switch model until
the supply is up. With an off resistance of 1e15 ohm the threshold placement's
DC sweep lost its operating point after the comparator gained its boost. An
off resistance of 1e12 ohm (1 pA at 1 V, 1 % of the bench leakage) solves.

Trim search too slow for CI
---------------------------

The first trim search swept all 16 codes over 190 mV in 0.5 mV steps, with a
circuit reload before each sweep, and took about 4 minutes a sample. It now
sweeps codes 7 and 8 over a window, predicts the nearest code from their step,
sweeps it and its two neighbours in narrow windows, and sets the code through
sources that ngspice alters without a reload.

Start-up stalls the solver at ss_cold
-------------------------------------

In the whole sign-off run the start-up bench at ss_cold, with IN starting at
VSS, stopped at 4.9 us with a timestep too small on HGATE. HOLD stays high
for microseconds during start-up, so the weak pull-up brings HGATE back to
VDD, and when HOLD falls the coupling capacitor kicks HGATE a further volt
over the supply, where the drain junction of the pull-up conducts. A hand run
of the same deck with a 20 ns step rests after about 5 us. A PMOS that ties
HGATE to VDD while HOLD is low made the DC operating point of the threshold
placement fail ("trouble with node xbias.vbn_r") and was taken out. The row
stays open.

Trim search lost samples at the edge of its codes
-------------------------------------------------

The first windowed search swept the predicted code and its two neighbours and
required both neighbours of the nearest code. Where the step between codes 7
and 8 differed from the others, the nearest code was the last one swept, and
3 of 80 samples gave no figure. Because the ladder is checked to rise with the
code, the search now accepts any two adjacent codes that bracket the target.

Range-2 hit lands low at ss_hot
-------------------------------

The 20 ke- range-2 hit is 1.13 ke- under its baseline at 100 ns at ss_hot
(whole sign-off run), while every range-1 hit lands within the window at
every corner. Range 2 has no trip raise, because at tt a raise stopped its
reset early. The row stays open until the corners are closed.

Rise count read one hit as missed
---------------------------------

The benches counted HIT's rising edges as a mean times a length, which came
out a hair under 1 for some hits, so the 2 ke- and 5 ke- hits at tt were
counted as missed while printing one rise. The count is now rounded to a
whole number, in one function that every bench uses.

Boost attempts that failed
--------------------------

Three other ways to speed the comparator's fall were simulated at tt and
dropped:

- Boosting the tail from the decision itself (YB) instead of only while the
  reset runs lost the DC operating point of the recovery bench.
- Switching the boost source at its source instead of its drain avoided a
  charge-sharing step on TAIL, but the boost then started more slowly and
  every range-1 hit landed about 0.5 ke- lower.
- Raising the trip point by a PMOS source into SRC1 instead of a sink on SRC2
  left the 1.5 ke- hit 1.01 ke- under its baseline and the comparator low at
  55.6 ns, both worse than the sink.


A range write fired HIT
-----------------------

Writing RANGE to range 2 and back with no hit made HIT rise twice and moved
the CSA output by 8.2 ke- (range_toggle bench, tt). In range 1 the PMOS XM7
tied the free plate of Cf2 to IN, so Cf2 charged to IN less OUT and dumped
that charge into the loop when it was switched in. XM7 is now an NMOS, gated
by RANGEB, that holds the free plate at VBL. HIT no longer rises, and the
largest step is 251 e- (schematic) and 270 e- (extracted) at tt.

Range ratio with equal capacitor units
--------------------------------------

Cf1 and Cf2 were first drawn as one and one, then two and two equal MIM
units. The gain bench gave a range-2 ratio of 0.565 at tt, over the 0.55
limit, because range 1 loses more of its peak to its slower loop. Cf1 is two
units and Cf2 three, which gives 0.472 on the schematic and 0.482 extracted.

Smallest MIM unit
-----------------

Units of 1.14 um failed the MIM area rule MIM.f in the DRC of the drawn csa,
because 1.14 um squared is just under the least area of 1.30 um2. The units
are 1.15 um square (2.17 fF each).

Extracted gain too low
----------------------

The first extraction of the drawn csa gave 25.7 uV/e- at tt, which would
have missed the 25 uV/e- limit at ss. The TopMetal1 over each small MIM
overhangs its bottom plate and added 1.2 fF from IN to OUT, and the long OUT
and F2 routes added another 2.8 fF from OUT to F2. Each capacitor now has one
shared TopMetal1 bar with its top-plate drops beyond the bottom plate, the
cascode drains sit under the C1 drop, and the range switches between the
drops. The extracted channel gives 29.1 uV/e- at tt and 26.9 uV/e- at
ss_hot, and the core bench 26.2 uV/e- at ss_hot.

HOLDB lifted over the supply
----------------------------

With the coupling capacitor gone, the hold switch's gate (HOLDB) was first
driven by an inverter whose pull-down was 0.15/4 um. HOLD's edge coupled
through the large gate of that device and lifted HOLDB to 1.41 V at tt
(scratch run of the hits bench). The pull-down is now a short device in
series with a long NMOS whose gate sits on VDD (MH6), which keeps the edge
slow without the coupling.

Start-up stopped with a minimum hold inverter
---------------------------------------------

With a minimum inverter on the hold gate the start-up bench stopped at
0.84 us at ss_cold with a timestep too small on a bias replica node. The
cause was not isolated. The slowed drive of the previous note runs through,
and the channel rests after 6.98 us there.

Delay node kicked over the supply
---------------------------------

The middle node of the delay's PMOS stack was kicked 0.32 V over VDD during
start-up at ss_cold and 0.26 V over during the recovery bench at ff_cold. It
is now one 0.5/1 um PMOS instead of the stack, and no node of the start-up,
recovery and hits benches leaves the rails by more than 0.19 V at ss_cold,
ff_cold and ff_hot (hand runs with every node saved).

Operating point lost after gating HOLD
--------------------------------------

Once HOLD was gated by RSTEN, the threshold placement's DC sweep lost its
operating point at ff_hot (vshift 0.066 V in the recovery bench), where the
sweep crossed the delay's Schmitt fold and the steep chain from Y to the
boost gate in one step. With RSTEN low the delay input and the boost chain
are now held still (SLOW high, YB low), so only the decision inverters switch
in a DC sweep.

Trip raise followed the passives
--------------------------------

The range-1 raise was a 2 uA sink times the rppd, so it followed the
resistor corner. With ff transistors and wcs passives (ff_wcs_cold of the
crossings) a 10 ke- hit landed 1.3 to 1.5 ke- over its baseline, fired
again, and the comparator was low only after 91 ns with a residual of
1460 e-. The raise is now a current of 0.4 V over a matched 1120 um rppd in
the bench bias, mirrored into three sink units, so it is R times V/R, about
12.5 mV at the pair's sources at every corner. That hit then lands at
+271 e- at ff_wcs_cold. The old raise was also about 1.3 times larger at the
input than its comment said, because of the pair's body effect.

Small hits landed low at ss_hot
-------------------------------

Once the raise was cut to its new value, the small hits of the hits bench
landed 1.0 to 1.6 ke- under their baselines at ss_hot. The second stage's
mirror (4u/2u) needed about 3 ns to follow the tail boost when the reset
started, which held X up. The mirror is now 8u/1u.

Range 2 landed high at ff
-------------------------

With the faster mirror the boosted tail moves the trip point by 9 to 18 mV,
and range 2 reads that as twice the electrons, so the 20 ke- range-2 hit
landed 1188 e- over its baseline at ff_hot (hits bench, one miss at ff_cold
and one at ff_hot). Range 2 now gets no tail boost and one raise unit of its
own. Without that unit it landed 1065 e- low at ss_hot.

Boost attempts of the repaired comparator
-----------------------------------------

Two more attempts on the 1.5 ke- hit at ss_hot did not help and were
dropped: switching the boost at its source, and widening the park device
M12.

Comparator layout
-----------------

The drawn comparator met several layout faults on the way, each found by the
DRC or LVS of a scratch configuration. The generated contacts' metal lies a
few nm off the 5 nm grid, so stubs as wide as a contact left M1.b notches,
and the stubs are now 0.2 um wide. The rppd heads' M2 pads were under the
least M2 area. Magic writes rppd without EXTBlock and its body as PolyRes
with no GatPoly, so covering only the heads left sign-off with no resistor;
the fix-up script grows the body and heads by 0.18 um, as the kit's own
output rule does.

Recovery late and small hits landing low at ss
----------------------------------------------

With both cores extracted, the 10 ke- hit of the recovery bench left the
comparator low at 61.7 ns at ss_cold and 61.3 ns at ss_hot (limit 60 ns),
landing 1.6 ke- under its baseline, and three hits of the hits bench were
missed at ss_cold and ss_hot. The decision node X follows the input almost
linearly on the reset ramp, so TRIP fell about 1.5 ke- after the raised trip
point. The tail boost was dropped (it moved the trip point by 9 to 28 mV
between corners), the decision and TRIP inverters were made faster, with HIT
and the raise delay taken from a copy of Y, and the range-1 raise went from
12.5 to 50 mV. The recovery bench then gave 57.6 ns at ss_cold, 57.4 ns at
ss_hot and 53.1 ns at ff_wcs_cold, with the hits bench met at ss_hot.

A step raise fired small hits twice
-----------------------------------

With the 50 mV raise the 3 ke- range-1 hit of the sweep bench fired twice at
tt. A hit whose output stands less than the raise above the threshold when
its reset starts saw the raised trip point at once, so the reset stopped
after its shortest pulse (about 3 ns, 1.2 ke- at tt) and left the output over
the threshold. Three attempts on the raise alone failed, run on the channel
deck of the sweep bench with 1 to 10 ke- hits:

- a smaller raise: 30, 35 and 40 mV each fired a 2.5 or 3 ke- hit twice at
  tt, ss_cold, ff_cold or ff_wcs_cold, and at 30 mV the 8 ke- hit landed
  1.2 ke- low at ss_cold;
- a raise that starts late, through a slow pull-up of RAISE (0.15 um wide
  and 1, 2 or 4 um long): the double firing moved to 3 or 4 ke-;
- a lead capacitor from INP to SRC2 (100 and 150 fF): it loaded the follower
  and the 3 to 6 ke- hits landed 1.2 to 1.7 ke- low.

The fix filters the raise's onset: about 250 fF on SRC2, with the
degeneration, gives the raise a rise time of a few ns, like the ramp of the
reset at the CSA output, so a short reset sees only a small raise. The raise
is now 55 mV in range 1 and 22 mV in range 2 (two fifths, as its reset ramp
is about half as steep; with a fifth the 20 ke- range-2 hit landed 980 e- low
at tt). The sweep bench then fired every hit once at tt, with landings from
-547 to -53 e- (range 1) and -255 to +64 e- (range 2); runs of 1 to 6 ke- in
0.5 ke- steps fired once at ff_cold and ff_wcs_cold, and the recovery bench
gave 58.3 ns at ss_cold (landing -518 e-) and 53.9 ns at ff_wcs_cold.

Hold bench stopped by the solver
--------------------------------

With a 252 fF MIM on SRC2, the hold bench stopped at ss_cold with a time step too
small at 338.7 ns, 4 ns after the long decision's reset ended, while every
node stood still. Both of its runs now step at most 0.5 ns, and it gives one
rise and a hold gate of -1.9 mV.

Start-up bench stopped by the solver
------------------------------------

With the MIM on SRC2, the start-up bench from VSS stopped on the schematic at
tt (`signoff sim signoff/pixel.toml startup --corner tt --schematic`) with a
time step too small at 6.07 us, as the first reset ended, with the output
falling at 10 mV/ns. The same deck with steps of at most 2 ns or 1 ns runs
through, and the bench now steps at most 2 ns. With 2 ns steps the same
bench still stopped at the crossing ss, 1.08 V, 70 C with bcs passives
(`make crossings`), at 5.07 us. A plain 252 fF capacitor in place of the MIM
ran through, and so did the trapezoidal method. The kit's MIM model puts
55 mohm in series with its capacitance, a stiff node on SRC2. The onset
filter is now a 5u/4u PMOS capacitor (about 240 fF at VSG 0.6 to 0.9 V) with
its gate on SRC2, and the start-up bench then rests at ss_bcs_hot (6.15 us)
and on the schematic at tt (6.02 us).

Shadow latches mapped without their reset
-----------------------------------------

Read through the slang front end in synthesis, the shadow latches of the
configuration register came out as plain latches with the reset folded into
their enable and data, which can race when the reset is released. Read by
Yosys's own Verilog reader they map to the kit's latches with a reset input
(dlhrq), and the flow now uses that reader.

Model sweep read the wrong kit
------------------------------

The first `make matrix` stopped in its sensitivity step, because the shell of
this machine sets PDK to another kit and the script looked for the kit's
ngspice init under that name. The Makefile now sets PDK to ihp-sg13g2 over
the environment, and the model bench takes the kit's model folder from the
sign-off header instead of from PDK.

Threshold spread by device sensitivity did not converge
-------------------------------------------------------

Weighting the model's threshold spread by each device group's simulated
sensitivity (a small threshold shift on the group, then the DC trip point
again) failed twice at tt. A 5 mV shift moved the trip point of the DAC's
largest group out of its sweep, and with 1 mV the sweep of the CSA input
group found no trip point and a later operating point converged only by the
transient fallback, which the script refuses. The model keeps its unit
weights, with the gap stated in Channel model, Known gaps.

Datasheet bench wrote no waveforms
----------------------------------

The first run of the datasheet's waveform bench wrote every hit into one
file, because ngspice read `$range.txt` as a variable named `range.txt`, and
its range-2 walk stopped on 1.5 and 2 ke- hits, which lie under the range-2
threshold that the range-1 VTH gives (about 2 ke-). The files are now named
`csa_r$range`, and the range-2 walk starts at 3 ke-.

Recovery rows disturbed by the feedthrough copies
-------------------------------------------------

The recovery bench carried two more CSAs, electrode biases and followers for
its feedthrough figure, on the channel's own bias lines. Their RSTB pulses at
30 ns moved the shared lines (5 kohm and 300 fF each) near the channel's peak,
so the rows judged a disturbed channel. The feedthrough case is now a bench of
its own (feedthrough) with its own bias, and the recovery bench holds the
channel alone. Read 16 ns after the long pulse, once the loop has settled, the
feedthrough is 104 e- at tt on the schematic
(`signoff sim signoff/pixel.toml feedthrough --corner tt --schematic`),
against 22 e- when it was read 0.8 ns after the pulse.

Masked pixel at its baseline over the power limit
-------------------------------------------------

The hot-pixel row held only the case of a threshold 2 ke- under the baseline.
Run with the threshold at the baseline and 0.5 ke- either side of it, masked
with RSTEN low, the channel drew 46.9, 74.5 and 48.1 uW at tt (power bench on
the schematic, commit 12ef28d), because the first stage's low gain left the
decision node near the inverters' switching point. The power bench now runs
all four thresholds and the row takes the highest.

Threshold placement and trim sweeps stalled where HIT flips
-----------------------------------------------------------

Every fresh operating point of the channel needs ngspice's dynamic gmin
stepping, about 3,000 Newton iterations and 5 to 10 s, and every DC sweep,
transient and operating point starts afresh. Points of a DC sweep near the
trip point cost about 0.6 s each, and with a 0.5 or 1 mV step Newton failed
where HIT changes rail and fell back to gmin stepping for 4 to 7 s a flip. A
trim sample took about 94 s in CI. A first stage with real gain makes that
edge sharper still. The threshold benches now sweep once at 2 mV and then
±6 mV around the target at 0.25 mV. The trim search finds each trip point on
a slow ramp of the baseline (20 mV/us) in a transient, rising and falling,
and takes the mean of the two crossings, which agreed with a 10 uV DC sweep
within 0.03 mV at ss_cold. Its later runs start from the node voltages of
the mismatch-free twin (written by `wrnodev`), less the nodes that move by
more than 10 mV between codes 8 and 7, and their operating points then take a
few to 35 iterations. A sample takes 32 to 34 s at ss_cold on one core.

Four other ways tried in the trim search failed:

- Node voltages taken across a code change, or at another VTH, sent every
  operating point into gmin stepping (5 to 15 s each).
- A DC servo from HIT into the baseline, to lock the trip point directly, had
  no operating point.
- With the gear method a 20 mV/us ramp stopped with a time step too small at
  ss_cold as HIT fell. The ramps run with the trapezoidal method.
- Ramping VTH instead of the baseline gave trips that moved by 0.3 mV with
  the time step, and a wrong calibration gain at coarse steps.

Hit threshold over its DC threshold
-----------------------------------

The hit threshold bench places VTH at 1.0 ke- from the DC trip point, as the
other benches do, and finds the 50% firing charge of a range-1 hit at code 8
with the reset on by bisection. The old comparator, with a first-stage gain
of 0.39, fired at 1370 e- at tt (+370 e-). The row asks for ±150 e-. These
attempts are recorded (schematic runs of `signoff sim signoff/pixel.toml
hit_threshold`):

1. A PMOS mirror load of 8u/1u on the degenerated pair, with the output D1
   into a PMOS second stage, gave a first-stage gain of 17 to 21 but +480 e-
   at tt. At rest the input sits 1 ke- (33 mV) under the trip point, so D1
   rests near VDD, about 0.33 V from the level where the second stage trips,
   and a hit a few mV over threshold cannot pull it back in the 15 ns before
   the weak feedback takes the overdrive away.
2. A small weak-inversion diode on the output node, carrying about 2% of the
   current, was meant to hold the rest level within 80 mV of the trip level.
   The output resistance of the mirror and the pair capped the gain at 7 to
   12, and a strongly inverted 0.3u/2u diode rested 220 mV away, slower than
   the plain mirror (+930 e-). Dropped.
3. Smaller loads (6u/0.75u) and second stage (1u/0.5u), with a rest clamp
   (MCL) that holds D1 about 120 mV over its trip level and tracks the
   second stage over the corners, gave +268 e- at tt, ss_cold and ss_hot and
   +250 e- at ff_cold and ff_hot.
4. Within the drawn core, whose script reads its sizes from the netlist,
   the second stage was shortened (M6 1u/0.25u), the first decision
   inverter's PMOS narrowed (M10 0.3u) and the VBCMP reference raised from
   1 to 1.3 uA (tail 7.8 uA, sink 0.52 uA, clamp 0.26 uA). This gave +216 e-
   at tt, +233.5 e- at ss_cold and +198.5 e- at ff_hot, and is the present
   comparator. A lower rest clamp cost first-stage gain about one for one
   with the distance it saved, a 0.13 um second stage moved D1's trip level
   next to the clamp (+1265 e- in a test deck of the comparator alone), and
   smaller loads, clamp and sink (+198.5 e- at tt) broke the drawn core's
   wiring, which follows sizes only for some devices.

The larger feedback device and I_FB source of "Untrimmed spread over its
budget" below moved the hit threshold further, to 170 e- at tt, ff_cold and
ff_hot and 190 e- at ss_cold and ss_hot (CI run of commit 0200312), and the
row stays pending with those figures. The first stage's gain of 12 to 16
holds at every corner, so the DC offsets of the loads and second stage are
divided as planned. What limits the hit threshold is the slew of D1 from its
rest level with a few mV of overdrive.

Slow first stage lengthened the reset
-------------------------------------

With the mirror load and the old 55 mV raise, the 10 ke- hit landed 1157 e-
under its baseline and the comparator was low at 59.5 ns at tt, and a
1.5 ke- hit undershot by 1138 e- at 60 ns, because the mirror output lags the
reset ramp. The raise reference went from 0.44 V to 0.66 V (82 mV in range 1,
33 mV in range 2) and D1's capacitance was cut, which gave 53.95 ns and an
undershoot of about 470 e- at tt. The 10 ke- hit was then still low after
54 ns at ss_cold, ss_hot and ff_hot (55.8, 55.8 and 54.7 ns on the
schematic). A 1.5 ke- hit at ss_hot fired 27.6 ns after its charge arrived,
and its shortest reset of 7.7 ns, set by the 0.4 uA sink that pulls the
decision node down, left it 1092 e- under its baseline at 60 ns on the
extracted core, which missed the function row. The VBCMP reference of 1.3 uA
of attempt 4 above shortens both (54.1, 54.0 and 53.1 ns at ss_cold, ss_hot
and ff_hot on the schematic). With the drawn core and the larger feedback
device the 10 ke- hit is low after 55.7, 55.6 and 55.2 ns at those corners
(CI run of commit 0200312), so the margin row recovery_margin is pending. It costs about 2 uW, and the comparator now
draws about 8.6 uA, over the 8 uA that the plan gave it.

Parked first stage fed the clamp
--------------------------------

Parking D1 at VDD for a hot pixel turned the clamp device MCL fully on, and
a masked pixel drew 44.8 uW against 39.0 uW at rest (tt). MPC now pulls the
clamp's gate to VDD while parked, and the masked pixel draws 38.3 uW at any
threshold.

Drawn comparator: dummies, taps and stale layouts
-------------------------------------------------

- The DAC's dummy units shared the VBDAC poly, so netgen kept them as
  devices with a live gate and counted 17 PMOS against 16. Every dummy now
  takes its gate from VDD.
- LVS refused MC, which reached VDD only through the well, and M9, whose
  VSS reached the rail only through the substrate. Both now join their
  rails on metal.
- Load quarters of unequal finger widths, placed by their row line, got
  gate contacts overlapping by 37 nm, which KLayout read as contact bars.
  Each quarter is placed by its gate contact.
- A Tcl variable reused in a loop moved M9 into the pair and shorted INP to
  INN, X and VBCMP. The script's names are now distinct.
- After a netlist change make did not redraw the layout, and LVS reported M1
  at L = 2 against L = 1. The layout rule now depends on the cell's netlist
  and on layout/draw.tcl, since the script reads its sizes from the netlist.

Model's sensitivity weights
---------------------------

- A DC servo from HIT into the feedback gate line, to lock the trip point,
  had no operating point by gmin stepping, source stepping or the transient
  fallback. The model now holds the comparator's output with a voltage
  source and finds the trip point where that source carries no current, so
  one DC sweep steps through every device's gate offset without a HIT edge.
- Weights referred to a step of VTH were 1.3 times too large on the
  mirror-loaded comparator, because its input moves the current 1.3 times
  more than VTH does. They are referred to a step of the CSA output. A check
  of each trim sample's own threshold shifts against the weights showed it.
- The hold ramp stopped with a timestep too small where HOLD snaps the trip
  point, at ss_hot, and which integration survives changes by corner. The
  model's ramp decks are tried with three integration settings in turn. The
  trim search does the same, after one of 20 ss_cold samples stopped under
  the trapezoidal rule.

Untrimmed spread over its budget
--------------------------------

With the mirror-loaded comparator the untrimmed spread came down from 328 to
235.8 e- rms at ss_cold and 234.3 e- rms at ss_hot (40 samples, CI run of
commit ff11a40), still over the own limit of 220 e- rms. The model's weights
put about a quarter of the variance in the feedback device M_fb, whose
offset moves the baseline one for one, and a tenth in the I_FB source. Both
were drawn at minimum area for their lengths (0.5u/4u and 0.3u/4u). They are
now 1u/8u and 0.6u/8u, with their bias replicas alike, four times the gate
area, and a hand run of the trim bench at ss_cold (40 samples, `signoff sim
signoff/pixel.toml trim --corner ss_cold --samples 40`) gave 191.3 e- rms.
The larger I_FB gate raised the ENC at ss_hot from 138 to 147 e- rms, and
the range-1 gain there rose from 27.0 to 27.6 uV/e-.

Recovery through mismatch too close to 1 ke-
--------------------------------------------

At ss_hot the reset of a 10 ke- hit ends about 55 ns after the charge
arrives, and the CSA output, which lags the reset ramp by about 4 ns, is
still falling at 60 ns. Through mismatch the reset delay and the reset
current spread, so the residual at 60 ns spread with them. On commit
a29dc27 the row trim_recovery_spread (mean plus three sigma of 40 trimmed
samples) gave 833 e- at ss_cold and 945 e- at ss_hot, and another draw at
ss_hot (`--seed 2`) missed it with 1083 e- (mean 563 e-, sigma 173 e-).
The spread came mostly from the reset source M12 (1u/4u, moderate
inversion) and the delay sink M3 with its replica (1.25u/2u and 1u/2u).
Runs are `signoff sim signoff/pixel.toml trim --corner ss_cold,ss_hot
--samples 40` on the extracted cores unless said otherwise:

1. A reset current of 50 nA instead of 45 nA ends the ramp earlier (10 ke-
   residual 20 e- at ss_hot, recovery bench), but the shortest reset of a
   1.5 ke- hit then left it 1040 e- under its baseline at ss_hot, which
   missed the function row (hits bench).
2. M12 at 4u/4u (W/L of 1, weak inversion) with its replica alike, and M3 at
   2.2u/4u: ss_cold 1102 e-, ss_hot 911 e-. The deeper inversion and the
   larger drain started the ramp later, and the comparator fell 0.3 to
   0.9 ns later at every corner (recovery bench).
3. M12 at 1u/8u, with IN rerouted on Metal4 over its drain: the extracted
   IN-RSTB coupling went from 30 to 103 aF, so the 10 ke- hit landed 478 e-
   under its baseline and the comparator fell 1.5 ns later at tt.
4. The same with M12's drain at its west end and X on a 13 um Metal4 wire:
   the RSTB-X coupling went from 76 to 171 aF, and the feedthrough row read
   -357 e- at ss_cold (limit 300 e-).

M3 at 2.5u/4u on a 1.25 uA mirror gave 12.5 ns of delay instead of 15 ns
(schematic), so it is 2.2u/4u on a 2u/4u replica (1.1 uA, 14.8 to 15.2 ns).
With only that change the row gave 788 e- at ss_cold and 847 e- at ss_hot.
The fix adds M12 at 1u/8u with its replica alike, its drain at the east end,
and IN leaving the feedback plate on Metal5 east of that drain, so that
neither X nor IN crosses a switched line. The row then gives 614 e- at
ss_cold and 725 e- at ss_hot (mean 443 e-, sigma 94 e-, CI run of commit
f99a8be), and 799 e- on the `--seed 2` draw. In the same CI run the nominal
10 ke- hit is low after 55.4 ns at ss_cold (55.7 ns before), so the margin
row recovery_margin stays pending, and the 1.5 ke- hit of the hits bench
lands 892 e- under its baseline at ss_hot against 846 e- before.