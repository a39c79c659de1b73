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
clamps the decision node near the inverter threshold during a hit (M12) and
holds it one VGS under INN at rest (M19), which brought the fall to about
6 ns. That still leaves a landing of -2.9 ke- and a residual of 2.5 ke- at
tt, see the next notes.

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
second comparator, M19 then pulls the decision node high, HIT fires at once
and the reset runs during the measurement, which gave 24.9 uV/e- and a
range-2 ratio of 0.32. The gain bench now runs with RSTEN low, which gives
31.7 uV/e- and 0.50, and no bench drives VTH above the supply.
