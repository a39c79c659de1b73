# Pixel front-end channel for IHP SG13G2

This IP is the charge channel of one pixel of a monolithic tracking sensor, at
1.2 V on IHP SG13G2. A hit on the 150 fF collection electrode is integrated by
a folded-cascode CSA, buffered by a source follower and discriminated by a
comparator whose threshold has a 4-bit trim. The comparator output (HIT) also
starts an asynchronous reset: after a delay of about 15 ns a 45 nA current is
steered into the CSA input and discharges the feedback capacitor at a fixed
slope, and it is steered away again within a few ns of HIT falling. No clock
reaches the pixel. A weak constant current of 3 nA sets the baseline between
hits and carries the sensor leakage.

```
             VDD                  VDD
              |                    |
          I_FB 3 nA        I_RST 45 nA <-- RSTB <-- resetdelay <-- RSTEN
              |                    |                     ^  |
ELEC ---+-----+--------------------+                     |  HOLD
 150 fF |     |                                          |  v
 sensor |  [ csa ]--OUT--[ follower ]--[ comparator ]----+------> HIT
        |  Cf1, Cf2 (RANGE)                   ^   TRIM[3:0], MASK
        +--- M_fb (gate VFB) ---> OUT         VTH
```

The delay takes the comparator's decision ahead of the MASK gate, so a masked
pixel still resets and reaches its rest point at power-up, while its HIT
stays low. From HIT's rise until the reset current switches on (HOLD), the
comparator's trip point is lowered by about 400 e-, so a small hit that sits
near the threshold fires once. While the reset runs, the comparator's tail
current is boosted and, in range 1, its trip point is raised by about
1.2 ke-, so the reset current is steered away early by the charge that the
CSA still delivers after RSTB rises.

## Results

Typical corner (tt, 1.2 V, 27 C), every block on the schematic with the
estimated wire loads. Each figure is printed by
`signoff sim signoff/pixel.toml BENCH --corner tt`, which `make typical` runs
for every bench. The trim figures come from
`signoff sim signoff/pixel.toml trim --corner CORNER --samples 2`.

| Figure | Bench | Limit | tt |
|---|---|---|---|
| Range-1 gain at the CSA output, 5 ke- | gain | at least 25 uV/e- | 31.7 uV/e- |
| Range-2 gain over range-1 gain | gain | 0.45 to 0.55 | 0.502 |
| ENC, range 1, reset off (from .noise) | noise | at most 180 e- rms (stretch 120) | 131 e- rms |
| Comparator low after a 10 ke- hit | recovery | at most 60 ns | 52.5 ns |
| CSA output from baseline at 60 ns | recovery | at most 1000 e- | 365 e- |
| Landing of the 10 ke- hit, delay | recovery | | +290 e-, 15.7 ns |
| Charge left by RSTB toggled with no hit | recovery | | 22 e- |
| Loop phase margin, range 1 and 2 | loop | at least 50 deg | 75.7 and 62.8 deg |
| Start-up, reset configuration (masked) | startup | at most 20 us | 6.0 us |
| Power at rest | power | at most 50 uW | 45.9 uW |
| Time walk, 2 to 10 ke- at 1.0 ke- | walk | stretch, at most 12 ns | 8.2 ns |
| Missed hits of the function row | hits | 0 | 0 |
| Peak nonlinearity, 10 ke- and 20 ke- | hits | at most 10 % | 3.2 % |
| 1.5 ke- hit with a 400 e- dip, HIT rises | hits | exactly 1 | 1 |
| Missed hits, 1 to 10 ke- and 2 to 20 ke- | sweep | 0 | 0 |

The trim search at ss_cold with 2 samples trims both to within 66 e- of
1.0 ke- (untrimmed 799 and 1432 e-, codes 9 and 5). The trim rows themselves
take 40 samples at ss_cold and ss_hot in `signoff run`. No block is drawn yet,
so every figure here is from the schematic.

The whole specification over every corner and mismatch sample is judged by
`signoff run signoff/pixel.toml`. Its run in CI on these circuits (.ci/run, 26
minutes on 8 cores) met every row at every corner except three: start-up at
ss_cold, where the solver stops on the comparator's HGATE node, the trim
yield, where 3 of 80 mismatch samples lose their DC operating point (the other
77 trim to within 83 e- of 1.0 ke-, from an untrimmed spread of 260 to 265 e-
rms), and the 20 ke- range-2 hit at ss_hot, which lands 1.13 ke- under its
baseline. The worst corners were 29.0 uV/e- (gain, ss_hot), 140 e- rms (ENC,
ss_hot), 55.3 ns and 663 e- (recovery, ss_hot and ff_cold) and 60.4 degrees
(range-2 phase margin, ss_cold). What is not met or not built yet is listed,
with its reason, in `signoff/pending`, which CI prints.

## Blocks

| Cell | File | Contents |
|---|---|---|
| csa | xschem/csa.sch | PMOS input with a cascode on its drain, folded cascode, Cf1 and the switched Cf2, steered reset source with its dummy |
| elbias | xschem/elbias.sch | I_FB source and the feedback device M_fb |
| follower | xschem/follower.sch | wide PMOS follower with its n-well on its source |
| comparator | xschem/comparator.sch | rppd-degenerated NMOS pair, 4-bit current-steering DAC, hold shift, MASK gate |
| resetdelay | xschem/resetdelay.sch | current-starved delay, slow on the rising edge only, RSTB and HOLD |
| channel | spice/channel.spice | the five cells and the wire loads between them |

| Port | Direction | Function |
|---|---|---|
| ELEC | inout | collection electrode |
| HIT | output | hit, high while the CSA output is above the threshold |
| TRIM0 to TRIM3 | input | threshold trim, a set bit raises the threshold |
| RANGE | input | low for range 1 (1 to 10 ke-), high for range 2 (up to 20 ke-) |
| RSTEN | input | enables the switched reset |
| MASK | input | holds HIT low |
| VTH | input | global threshold line |
| VBN, VCASN, VBP, VCASP | input | CSA bias |
| VBRST, VDUMP | input | reset current and the level that takes it between resets |
| VBL, VFB, VBIFB | input | baseline, feedback gate and I_FB |
| VBSF, VBCMP, VBDAC, VBDLY | input | follower, comparator, trim unit and delay bias |

The biases come from the testbench (benches/bias.spice), through reference
currents into replicas of the pixel devices.

## Use

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk),
ngspice, xschem, Python 3 with the packages of requirements.txt, and the
sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is
signed off.

```
make typical      # netlists the schematics, then runs every bench at tt and prints its figures
make test         # tests of the trim search
```

`make check` runs `signoff run` on every configuration in signoff/ and the
tests, which is what CI (.ci/run) does.

## Documents

- doc/design_review.rst: the review of the plan, with the fix and the covering
  test of each finding.
- doc/failures.rst: design failures met on the way, with cause and fix.
