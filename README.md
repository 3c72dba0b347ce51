# Biowur

Biowur is a 2.45 GHz on-off-keying wake-up receiver front end for an always-on
IoT radio, in SKY130 at 1.8 V. It turns an on-off-keyed carrier from a 50 ohm
antenna into a wake bit (WAKE) on about 1.9 uW. An L-match drives the source of
a cascoded common-gate envelope detector on nfet_01v8_lvt in weak inversion. A
five-transistor OTA integrates the difference between the detector output and
a reference onto the detector's gate capacitor, which turns the detector's
baseband response into a bandpass and removes flicker noise below the band. A
gm-C biquad of three transconductors shapes the band, and a comparator with
hysteresis slices it against two thresholds that sit above the idle level.
Every current is mirrored from one reference current taken at a pin, and VREF
and both thresholds come from one poly resistor ladder fed from it. The
detector and its OTA are drawn in Magic and signed off extracted.

```
          200 fF pad (bench)
RFIN --+---||-------+-------- SRC                               VDD
       |   Cs (MIM) |          |                                 |
      ===          Lp Q=5     MN1 gate = VG ---+---+        MP1/MP2 cascode load (filtered gate)
       |            |          |               |   |             |
      VSS          VSS        MN2 (VBNC)      Cf  boost    +-----+-- DET_OUT --> biquad --> BQ_OUT --> comparator --> WAKE
                               |               |           |     |     |                                  ^
                               +---------------+-----------+    Rd,CL  clamp                              |
                                               |   OTA: VG = gm_f (DET_OUT - VREF)/(s Cf)                 |
                                              VSS                       VTHR, VTHF (gates only) ----------+
IREF --> bias: cascode mirrors, ladder (VREF, VTHF, VTHR), TRIM[3:0] --> every block
```

## Results

Figures come from the CI run of `.ci/run` on a clean clone of commit 0e8418c
on 6 cores, which a second clean clone restricted to two cores repeated
(both recorded below). *Extracted* rows simulate the detector and the OTA
from their drawn layout (capacitance only)
and every other block from its schematic, with junction areas and estimated
wire loads, on the kit's models; signoff's tables label such a mixed netlist
schematic. *Model* rows come from the Python model (`biowur/model`), whose
parameters are block simulations of the same run at each corner. Noise
figures are estimates from `.noise`. The datasheet (doc/datasheet.rst) opens
its results with the same table.

| Row (figure) | Limit | tt | ss | ff | Netlist | Status |
|---|---|---|---|---|---|---|
| sensitivity (sens.sens_dbm) | -38 dBm or better | -53.2 | -53.4 | -52.0 | extracted | met |
| sensitivity_stretch (tt) | -44 dBm or better | -53.2 | | | extracted | met |
| decode_tt, decode_corners | 1 | 1 | 1 | 1 | extracted | met |
| decode_mismatch (4 samples a corner) | 1 | 4 of 4 | 4 of 4 | 4 of 4 | extracted | met |
| decode_strong (-10 dBm) | 1 | 1 | 1 | 1 | extracted | met |
| pattern_model (bit errors) | 0 | 0 | 0 | 0 | model | met |
| baseband_rejection (dB) | 10 or more | 16.6 | 21.6 | 14.1 | extracted | met |
| loop_phase_margin (deg) | 55 or more | 89.6 | 89.6 | 90.1 | extracted | met |
| supply_power (uW) | 4 or less | 1.92 | | | extracted | met |
| startup (ms) | 20 or less | 5.66 | 6.29 | 3.79 | extracted | met |
| biquad_stability (deg) | 45 or more | 89.6 | 89.7 | 89.9 | schematic | met |
| model_agreement (dB) | 1.5 or less | 0.17 | 0.28 | 0.64 | model | met |
| biquad_hd3 (stretch, dBc) | -35 or less | -36.9 | -36.9 | -36.0 | schematic | met |
| model_timing (own, us) | 0.5 or less | 0.080 | 0.092 | 0.090 | model | met |
| id_spread (own, sigma/mean of MN1's current, 40 samples) | 3 % or less | 2.79 % | 2.87 % | 2.69 % | extracted | met |
| supply_step (own, mV) | 10 or less | 3.81 | 4.39 | 3.65 | extracted | met |
| supply_step_wake (own) | 0 | 0 | 0 | 0 | extracted | met |
| gm_headroom (own, mV) | 150 or more | 614 | 269 | 992 | schematic | met |
| pattern_baseband (own, bit errors) | 0 | 0 | 0 | 0 | schematic | met |
| baseband_strong_fall (own, us) | 4.5 or less | 3.81 | 4.46 | 3.06 | schematic | met |
| bq_clamp (own, times the rising tap) | 2 to 3 | 4.11 | 3.75 | 4.21 | schematic | not met, pending |
| idle_margin (own, mV, 4 samples) | 10.8 or more | 42.1 to 51.1 | | | schematic | met |
| offset_sigma (own, mV, 100 samples, tt) | 14.6 or less | 4.73 | | | schematic | met |
| comparator_delay_rise (own, us) | 2 or less | 1.20 | 1.03 | 1.49 | schematic | met |
| comparator_delay_fall (own, us) | 2 or less | 0.48 | 0.52 | 0.44 | schematic | met |

In the model's pattern (`model_pattern`) the smallest window margin is 60.0 /
68.2 / 18.0 mV over steps of 0.91, 1 and 1.09 times the -36 dBm step, each
with offsets of 0 and 3 sigma of either sign (sigma 4.24 / 4.24 / 4.26 mV over
100 mismatch samples of the bias block, biquad and comparator). The model's
conversion gain at -40 dBm is 28.9 / 29.7 / 25.5 dB against the transistors'
29.1 / 29.5 / 26.1 dB, and its WAKE edges lie within 0.092 us of the
transistors' (`model_gain`, detector and OTA extracted). On the whole pattern
(`make pattern-compare`, doc/pattern_compare.rst, at 2ca3f46 and 8fc7d27) the
model's BQ_OUT window margins lie within 3.7 mV of the transistors' and its
WAKE edges within 0.09 us at -36 dBm and tt, and its mid-bit BQ_OUT within
3.6 mV at -20 dBm and ff, where BQ_OUT sits at its clamp.

Own rows of the same run, in detail: `id_spread` (sigma over mean of MN1's
idle current over 40 mismatch samples, at most 3 %) 2.79 / 2.87 / 2.69 %;
`supply_step` (BQ_OUT's largest excursion when VDD steps 100 mV with 100 ns
edges, at most 10 mV, WAKE low) 3.81 / 4.39 / 3.65 mV; `gm_headroom` (least
gm tail voltage with VREF held at 0.75 V, above the ladder's highest of
0.717 V at any crossing, at least 150 mV) 614 / 269 / 992 mV;
`pattern_baseband` (10011101 through the biquad and comparator, steps of 60
to 136 mV, the references at their value and 3 sigma of 4.8 mV either side)
0 bit errors at every corner; `baseband_strong_fall` (WAKE's fall after a
0.3 V DET_OUT mark, at most 4.5 us) 3.81 / 4.46 / 3.06 us; `idle_margin`
(falling trip above VREF, at least 10.8 mV, 4 samples a corner) 42.1 to
51.1 mV; `offset_sigma` (100 samples at tt, at most 14.6 mV) 4.73 mV;
`comparator_delay_rise` and `_fall` (at most 2 us) 1.20 / 1.03 / 1.49 and
0.48 / 0.52 / 0.44 us; `bq_clamp` (2 to 3 times the rising tap) 4.11 / 3.75
/ 4.21, not met and pending.

Other figures of the same run: after its bit starts WAKE rises 1.96 / 1.96 /
2.30 us and falls 2.31 / 2.60 / 1.75 us at -36 dBm (1.84 to 2.51 us and 1.61
to 2.97 us over the twelve mismatch samples), and rises 1.33 / 1.31 / 1.42 us
and falls 3.00 / 3.37 / 2.42 us at -10 dBm; the BQ_OUT swing at -36 dBm is
193 / 205 / 146 mV (135 to 250 mV over the samples) and VREF moves by at most
0.74 mV during a decode; `sens` prints a -52 dBm signal of 6.29 / 6.97 / 4.31
mV against 1.20 / 1.26 / 1.07 mV rms of noise from 1 to 90 kHz at BQ_OUT;
the detector's lower edge is 0.67 / 1.21 / 0.50 kHz and its upper edge 311 /
259 / 382 kHz (`detector_ac`); the biquad's edges are 0.75 / 0.63 / 0.91 kHz
and 205 / 186 / 224 kHz with a gain of 6.8 / 7.0 / 6.2 dB (`biquad_stb`); all
tt / ss / ff. The recorded solver check (`make sens-check`, doc/sens_check.rst)
finds the square law within 0.01 dB per dB, but halving the step moves the
-52 dBm signal by -0.39 / -0.06 / -1.16 dB, so the sensitivity figures may
read up to 0.6 dB optimistic (pending entry `sens_step`). The drawn core
passes DRC, LVS and its phase-margin row (`signoff run signoff/core.toml`,
SIGNOFF PASS, 89.6 to 90.1 deg), and SRC carries 2.6 fF of drawn wiring.
MN1 and MN2 make 32 % of the noise power at BQ_OUT at tt, against the 50 %
aimed at (`make datasheet-runs` on 664f3a4, pending entry
`noise_pair_share`).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | supply | 0 V | substrate |
| RFIN | input | 50 ohm | antenna, 2.45 GHz on-off keying at 100 kb/s |
| IREF | input | 100 nA sunk, about 0.56 V | reference current from a source tied to VDD |
| TRIM[1:0] | input | CMOS | OTA tail current: 0.65, 1, 1.65 or 2 times nominal for codes 00 to 11 (01 nominal), which sets the detector's lower band edge |
| TRIM[3:2] | input | CMOS | biquad currents, scaled the same way (01 nominal); they move its gain (4.4 dB at 00 to 10.3 dB at 11, tt) and lower edge (0.46 to 1.19 kHz) more than its upper edge (133 to 188 kHz) |
| WAKE | output | CMOS, 50 fF load | high during a mark, low at idle |

WAKE is defined bit by bit. At 100 kb/s a bit lasts 10 us, and WAKE holds the
bit's value from mid-bit (5 us after the bit starts) to the bit's end, where a
decoder samples it; WAKE crosses mid-supply once per change of bit and is low
through any idle time before the first mark. The decode benches hold exactly
this. It is met at -36 and -10 dBm at every corner, and at -36 dBm over the
mismatch samples, with WAKE rising and falling 1.3 to 3.5 us after each
bit edge in the CI run above.

The longest continuous mark and the lowest bit rate that WAKE supports come
from the model at the worst corner (ff) and offset (`make model-sweep`,
doc/model_sweep.rst on 6beeff2, parameters from the extracted core):

| Limit of use (model) | tt | ss | ff |
|---|---|---|---|
| Longest continuous mark at -36 dBm | 0.159 ms | 0.137 ms | 0.100 ms |
| Lowest bit rate tried at which 10011101 decodes | 50 kb/s | 50 kb/s | 50 kb/s |
| First bit rate tried that fails | 20 kb/s | 20 kb/s | 20 kb/s |

A mark longer than 0.10 ms, or marks at a rate below 50 kb/s, can let WAKE
fall before the mark ends, since both high-pass edges droop the comparator
input through a long mark. The datasheet (doc/datasheet.rst) gives every
characteristic with its run.

## Running it

The sign-off tool `signoff` is needed; it is installed on the design machines
and is not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list (`signoff/pending`).

Main job, the decode of one mark and one space at -36 dBm at the typical
corner, with the detector and OTA drawn and extracted and no mismatch samples:

    make && signoff sim signoff/biowur.toml decode_weak --corner tt --samples 0

`make` builds the netlists and the drawn core (about 3 s), and the decode is
one RF transient of 4 min 40 s on one core (280 s, measured at 0e8418c on
the CI machine). Without `--samples 0` the bench also runs its four mismatch samples,
five transients in all.

Tests, the whole sign-off run and the pending list, as CI runs them:

    .ci/run

The last recorded runs of `.ci/run` were made on two clean clones of commit
0e8418c, each with an empty HOME and a read-only copy of the shared folder
beside it, started together on one 8-core machine:

| Run | Cores | Wall time | CPU minutes (time of .ci/run) | Sum of run times under build/signoff/*/spec |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` | 2 | 70 min 26 s | 139.8 | 137.7 min |
| `taskset -c 2-7 bash .ci/run` | 6 | 26 min 6 s | 141.0 | 149.7 min |
| `bash .ci/run` on 73d3523 (documents only since 0e8418c), machine otherwise idle | 8 | 18 min 47 s | 135.3 | 133.4 min |
| `bash .ci/run` on 0fb7c7b (one dead layout bar dropped since), machine otherwise idle, the last run | 8 | 19 min 33 s | 140.1 | 137.6 min |

During its first 20 minutes the 6-core run shared two of its cores with a
recorded crossings run, which is why its run times add up to more. A third
clean clone, of 73d3523 on all 8 cores with nothing else running, gives the
budget's cleanest figure, and a fourth, of 0fb7c7b, is the last whole run.
All four printed the same figures, ended SIGNOFF OPEN for signoff/biowur.toml (every
row that failed is on the pending list) and SIGNOFF PASS for
signoff/core.toml, and pytest passed 73 tests. The RF transients carry
nearly all of the cost: in the 2-core run `decode_weak` took 67.6 minutes
(15 runs), `decode_strong` 22.4, `sens` 16.9, `model_gain` 16.7 (its two
marks now last 3.5 us) and `model_pattern` 9.3; the planted faults rerun
short benches. The run times add up to 133 to 138 minutes on an unshared machine, just under the 140-minute budget, and the CPU time that time(1) reports reaches 140.1,
so the next step's runs with the logic need their own savings (pending entry
`ci_budget`).

Other targets: `make fom DEV=nfet_01v8_lvt L=0.5 W=5` sweeps the kit device
(CORNER, TEMP and DENSITY select a corner and read values at a current per
square) and writes its gm/ID, gms/ID, ID/(W/L) and (d2ID/dVS2)/ID table and
plot into `build/fom`; `make netlists` writes the leaf netlists into
`build/xschem`. Two recorded runs sit outside CI: `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges and at
trim codes 00 and 11 and the whole chain's decode benches at four crossings
into `doc/crossings.rst` (`make crossings-chain` runs the chain's 16 RF
transients alone, `CROSSINGS_PART=blocks` the rest), and `make sens-check` holds the
sensitivity bench's solver settings to a step-halving run and its square law
to a run 6 dB higher, into `doc/sens_check.rst`. Four more recorded runs feed
the datasheet (doc/datasheet.rst): `make datasheet-runs` runs the match, the
noise by block, the baseband response and the power by block into
`doc/datasheet_runs.rst`; `make model-sweep` runs the Python model over input
power and modulating frequency at the three corners into `doc/model_sweep.rst`
and two plots; `make pattern-transistors` runs 10011101 through the whole
chain (a 92 us RF transient, about 20 CPU minutes at -36 dBm and tt, 46 at
-20 dBm and ff), at -36 dBm and tt unless `CORNER` and `POWER` say otherwise,
and `make pattern-compare` with the same two compares it with the model bit
by bit into its own section of `doc/pattern_compare.rst`.

The Python model (`biowur/model`) is two command benches of sign-off.
`model_pattern` takes the model's parameters from block simulations at the
corner (`python3 -m biowur.model pattern`) and decodes 10011101 at 100 kb/s and
-36 dBm with an offset of 0 and 3 sigma of either sign; `model_gain` runs the
same block simulations and a whole-chain transient (3.5 us marks at -40 dBm
and then -36 dBm, about 6 CPU minutes a corner) and compares the two on
conversion gain and WAKE's timing.

The detector and the OTA are drawn. `make layout` runs `layout/core.tcl` in
Magic and writes their GDS and .mag files into `build/layout`, and `make
extract` writes the extracted netlists (capacitance only) into
`build/extracted`. `signoff run signoff/core.toml` holds the two cells to DRC,
LVS and the loop's phase margin on the extracted netlists. `make layout-png`
renders `doc/core_layout.png` from the built layout with KLayout, through the
Python in `$PYTHON_EXE`, which must have the klayout module.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (lmatch, detector, ota, bias, gm_in, gm_q, gm, comparator), drawn with wires; make schematic-png renders them into build/schematics (needs xvfb-run) |
| spice/ | biquad.spice, biowur.spice (levels above the leaves) |
| benches/ | one ngspice deck per bench |
| biowur/ | Python package: the model (biowur/model), inversion-level sweep, the recorded runs |
| layout/ | Magic script of the drawn detector and OTA, renderer of its figure |
| signoff/ | biowur.toml, core.toml (the drawn core), the specification's limits, pending |
| crossings/ | configuration that adds the crossing corners, for make crossings |
| datasheet/, pattern/ | configurations that add the benches of make datasheet-runs and make pattern-transistors |
| tests/ | unit tests, WAKE records written as test inputs (cases/) and planted faults |
| doc/ | datasheet, design notes, design review, recorded runs and plots |

The design notes (doc/design_notes.rst) give the reasons for the sizes and every
design failure met. The design review table (doc/design_review.rst) lists each
review finding with its fix and the run that covers it.
