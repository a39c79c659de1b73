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
near the threshold fires once. While the reset runs, the trip point is raised
by a current sink on the pair's source, so the reset current is steered away
early by the charge that still flows after the comparator falls. The raise is
55 mV at the pair's sources in range 1 and 22 mV in range 2, because the sink
current is a reference voltage over an rppd matched to the degeneration. A
PMOS capacitor on the same source gives the raise a rise time of a few ns,
like the reset ramp at the CSA output, so a hit just over the threshold does
not fire twice.

A hot pixel is written masked with RSTEN low. Its comparator then parks at a
rail, and the channel draws no more than at rest.

## Results

The table gives every row of the specification and of our own configuration
at the typical corner (tt, 1.2 V, 27 C), first with every cell on its
schematic and then with the csa and comparator cores extracted from their
layouts by Magic (the other four cells stay schematic, so signoff labels
these rows "on the schematic"). The worst corner is taken over tt, ss and ff
at 1.08 V and 1.32 V, -20 C and 70 C, on the extracted cores.

- Schematic column: `signoff sim signoff/pixel.toml BENCH --corner tt
  --schematic` on commit 47ec1e5.
- Extracted and worst-corner columns: the CI run of commit 47ec1e5 (.ci/run
  in a fresh clone with an empty HOME, `signoff run` on every configuration,
  975 s on this machine's 2 cores), and for the model, logic and flow rows
  the CI run of commit 0f0e6a6 (962 s), whose analog circuits are the same.
  The run of 0f0e6a6 ended SIGNOFF PASS for both cores and for the channel,
  with every row met and the three planted faults of the channel caught.

| Row | Limit | tt schematic | tt extracted | Worst (corner) | Margin |
|---|---|---|---|---|---|
| Range-1 gain at the CSA output, 5 ke- | at least 25 uV/e- | 33.4 | 29.3 | 27.0 (ss_hot) | 2.0 uV/e- |
| Range-2 gain over range-1 gain | 0.45 to 0.55 | 0.472 | 0.482 | 0.479 (ff_cold) | 0.029 |
| ENC, range 1, reset off (from .noise) | at most 180 e- rms | 130 | 130 | 139 (ss_hot) | 41 e- |
| ENC stretch goal | at most 120 e- rms | 130 | 130 | 139 (ss_hot) | missed by 19 e- |
| Comparator low after a 10 ke- hit | at most 60 ns | 53.7 | 54.8 | 58.1 (ss_cold) | 1.9 ns |
| CSA output from baseline at 60 ns | at most 1000 e- | 177 | 56 | 171 (ss_hot) | 829 e- |
| Loop phase margin, range 1 | at least 50 deg | 76.4 | 77.5 | 76.0 (ss_cold) | 26 deg |
| Loop phase margin, range 2 | at least 50 deg | 61.9 | 62.7 | 60.3 (ss_cold) | 10 deg |
| Start-up from either rail, reset configuration | at most 20 us | 6.02 | 6.02 | 6.98 (ss_cold) | 13 us |
| Trim yield, 40 mismatch samples within 150 e- of 1.0 ke- | at least 0.95 | | | 1.0 (ss_cold and ss_hot) | 2 samples |
| Power at rest | at most 50 uW | 45.8 | 45.8 | tt only | 4.2 uW |
| Time walk, 2 to 10 ke- at 1.0 ke- (stretch) | at most 12 ns | 8.1 | 9.5 | 10.5 (ss_hot) | 1.5 ns |
| Missed hits, 1.5 to 10 ke- and 5, 20 ke- | 0 | 0 | 0 | 0 (every corner) | |
| Peak nonlinearity, 10 ke- and 20 ke- | at most 10 % | 2.9 | 3.3 | 4.5 (ss_cold) | 5.5 % |
| Missed hits, 1 to 10 ke- and 2 to 20 ke- | 0 | 0 | 0 | tt only | |
| 1.5 ke- hit with a 400 e- dip fires once (own) | exactly 1 | 1 | 1 | 1 (every corner) | |
| RANGE written both ways with no hit, HIT rises (own) | 0 | 0 | 0 | 0 (every corner) | |
| Hot pixel, masked with RSTEN low (own) | at most 50 uW | 44.2 | 44.4 | tt only | 5.6 uW |
| 1.5 ke- dip case 2 us after a long HOLD fires once (own) | exactly 1 | | | 1 (ss_cold only) | |
| Hold switch gate while that hit waits (own) | -0.3 to 0.2 V | | | -2.0 mV (ss_cold only) | |
| Model's 5 ke- range-1 peak against the transistors | at most 5 % | | 0.57 | 2.01 (ss_hot) | 3.0 % |
| Configuration logic, self-checking bench failures | 0 | | 0 | RTL, no corner | |
| Configuration logic, outputs unknown after reset | 0 | | 0 | RTL, no corner | |
| Routed configuration logic, setup slack | at least 0 ns | | 16.87 | slow and fast, 5% derate | 16.87 ns |
| Routed configuration logic, hold slack | at least 0 ns | | 0.103 | slow and fast, 5% derate | 0.103 ns |
| Routed configuration logic, routing and antenna violations | 0 | | 0 | | |

The trim rows take 40 samples at ss_cold and at ss_hot. Every sample trims to
within 85 e- of 1.0 ke-, with codes 3 to 11 at ss_cold and 4 to 11 at
ss_hot. The untrimmed threshold has a spread of 328 e- rms at ss_cold and
306 e- rms at ss_hot. The first sample of each corner places VTH on the
mismatch-free channel and the other samples reuse that placement.

Nothing stands in `signoff/pending`. The stretch goal of 120 e- rms ENC is
missed at every corner but ff_cold. The channel's behaviour at the crossings
of supply, temperature and passives and against sensor leakage is recorded
in doc/corners.rst, the model's matrix figures in doc/model.rst, and both
ranges in the datasheet (doc/datasheet.rst).

## Blocks

| Cell | Schematic | Layout | Contents |
|---|---|---|---|
| csa | xschem/csa.sch | layout/csa.tcl | PMOS input with a cascode on its drain, folded cascode, Cf1 and the switched Cf2 as MIM units, steered reset source with its dummy |
| elbias | xschem/elbias.sch | | I_FB source and the feedback device M_fb |
| follower | xschem/follower.sch | | wide PMOS follower with its n-well on its source |
| comparator | xschem/comparator.sch | layout/comparator.tcl | rppd-degenerated NMOS pair, 4-bit current-steering DAC, hold shift, trip raise and its onset filter |
| comparator_logic | xschem/comparator_logic.sch | | decision inverters, park switch, MASK gate, trim and range inverters, raise enable |
| resetdelay | xschem/resetdelay.sch | | current-starved delay, slow on the rising edge only, RSTB and HOLD |
| channel | spice/channel.spice | | the six cells and the wire loads between the schematic cells |

The drawn cores are short Magic scripts that place the kit's generated
devices and wire them by hand. The csa core is 828.6 um2 and the comparator
core 2260.6 um2 (figures of `signoff run` on signoff/csa.toml and
signoff/comparator.toml). Together they already exceed the plan's 1800 um2
for the whole channel, so the area budget is not met.

| csa | comparator |
|---|---|
| ![csa layout](doc/csa_layout.png) | ![comparator layout](doc/comparator_layout.png) |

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
| VBRAISE | input | gate of the trip raise sinks |

The configuration register of the 8x8 matrix (rtl/pixel_config.sv and
rtl/config_matrix.sv) holds each pixel's seven bits in a shift stage and a
shadow stage of latches. The chain runs from sdi through the 64 pixels to
sdo, LOAD copies it into the shadows, and the asynchronous reset loads TRIM
8, range 1, RSTEN high and MASK high. Routed through the kit's stock OpenROAD
flow (flow/) its core is 53,790 um2, about 840 um2 a pixel against the
plan's 800 um2. The Python model of the channel (model/) takes its
parameters from transistor runs at each corner.

The biases come from the testbench (benches/bias.spice), through reference
currents into replicas of the pixel devices.

## Use

```
make check        # builds the netlists and layouts, signs off every configuration in signoff/, then runs the tests
make test         # the tests of the trim search, the model, the flow's report reader and the plots
```

`make check` is what CI (.ci/run) runs. Only a configuration whose last line
is SIGNOFF PASS is signed off. The project needs the IHP SG13G2 PDK under
`PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Icarus Verilog, Yosys
and OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`), a Python with the
klayout module (`PYTHON_EXE`), Python 3 with the packages of
requirements.txt, and the sign-off command `signoff`.

```
make layout       # draws the csa and comparator cores into build/layout
make typical      # netlists and layouts, then every bench at tt with its figures
make logic        # self-checking bench and reset test of the configuration register
make flow         # the configuration register through the stock OpenROAD flow
make matrix       # model figures of the 8x8 matrix at tt (outside CI)
make datasheet-plots  # the datasheet's waveform, trim and walk plots (outside CI)
make crossings    # each block's shortest bench at the crossings of the supply, temperature and passives (outside CI)
make leakage      # threshold against sensor leakage at -20 and 70 C (outside CI)
make drift        # threshold at a fixed VTH from -20 to 70 C (outside CI)
```

## Documents

- doc/design_review.rst: the review of the plan, with the fix and the covering
  test of each finding.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/corners.rst: the runs at the crossings of the specification's ranges
  and against sensor leakage.
- doc/datasheet.rst: the datasheet of both ranges, with the configuration
  sequence and the reset defaults.
- doc/model.rst: the channel model, its fit, its matrix figures and its
  known gaps.
