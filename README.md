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

Figures come from the CI run of `.ci/run` on a clean clone of commit cfdc465
restricted to two cores, whose figures the two CI runs of 4ca8da8 (recorded
below) repeated, but for the -10 dBm decode (`decode_strong`), which 4ca8da8
runs with a coarser truncation tolerance and whose figures come from it. *Extracted* rows simulate the detector and the OTA
from their drawn layout (capacitance only)
and every other block from its schematic, with junction areas and estimated
wire loads, on the kit's models; signoff's tables label such a mixed netlist
schematic. *Model* rows come from the Python model (`biowur/model`), whose
parameters are block simulations of the same run at each corner. Noise
figures are estimates from `.noise`. The datasheet (doc/datasheet.rst) opens
its results with the same table.

| Row (figure) | Limit | tt | ss | ff | Netlist | Status |
|---|---|---|---|---|---|---|
| sensitivity (sens.sens_dbm) | -38 dBm or better | -54.7 | -54.9 | -53.4 | extracted | met |
| sensitivity_stretch (tt) | -44 dBm or better | -54.7 | | | extracted | met |
| decode_tt, decode_corners | 1 | 1 | 1 | 1 | extracted | met |
| decode_mismatch (4 samples a corner) | 1 | 4 of 4 | 4 of 4 | 4 of 4 | extracted | met |
| decode_strong (-10 dBm) | 1 | 1 | 1 | 1 | extracted | met |
| pattern_model (bit errors) | 0 | 0 | 0 | 0 | model | met |
| baseband_rejection (dB) | 10 or more | 16.6 | 21.6 | 14.1 | extracted | met |
| loop_phase_margin (deg) | 55 or more | 89.6 | 89.5 | 90.1 | extracted | met |
| supply_power (uW) | 4 or less | 1.92 | | | extracted | met |
| startup (ms) | 20 or less | 5.88 | 6.67 | 3.97 | extracted | met |
| biquad_stability (deg) | 45 or more | 89.5 | 89.6 | 89.9 | schematic | met |
| model_agreement (dB) | 1.5 or less | 0.01 | 0.43 | 0.15 | model | met |
| biquad_hd3 (stretch, dBc) | -35 or less | -37.9 | -38.0 | -36.8 | schematic | met |
| model_timing (own, us) | 0.5 or less | 0.037 | 0.035 | 0.030 | model | met |
| model_noise_band (own, model over `.noise`, 1 to 90 kHz) | 0.8 to 1.25 | 0.99 | 0.98 | 1.00 | model | met |
| model_noise_mid (own, 90 kHz to 1 MHz) | 0.8 to 1.25 | 0.99 | 1.01 | 0.97 | model | met |
| model_noise_high (own, 1 to 10 MHz) | 0.8 to 1.25 | 1.07 | 1.04 | 1.08 | model | met |
| id_spread (own, sigma/mean of MN1's current, 40 samples) | 3 % or less | 1.56 % | 1.60 % | 1.54 % | extracted | met |
| step_spread (own, sigma/mean of the weak mark's step at BQ_OUT, 40 samples) | 5 % or less | 2.61 % | 2.76 % | 2.64 % | extracted | met |
| noise_pair_share (own, MN1 and MN2's share of BQ_OUT's noise power, 1 to 90 kHz) | 50 % or more | 55.1 % | | | extracted | met |
| supply_step (own, mV) | 10 or less | 5.67 | 6.02 | 5.39 | extracted | met |
| supply_step_wake (own) | 0 | 0 | 0 | 0 | extracted | met |
| gm_headroom (own, mV) | 150 or more | 606 | 262 | 983 | schematic | met |
| pattern_baseband (own, bit errors) | 0 | 0 | 0 | 0 | schematic | met |
| baseband_strong_fall (own, us) | 4.5 or less | 3.76 | 4.46 | 3.21 | schematic | met |
| bq_clamp (own, times the rising tap) | 2 to 3 | 4.64 | 4.15 | 4.72 | schematic | not met, pending |
| idle_margin (own, mV, 4 samples) | 10.8 or more | 42.1 to 51.1 | | | schematic | met |
| offset_sigma (own, mV, 100 samples, tt) | 14.6 or less | 4.30 | | | schematic | met |
| comparator_delay_rise (own, us) | 2 or less | 1.20 | 1.03 | 1.49 | schematic | met |
| comparator_delay_fall (own, us) | 2 or less | 0.48 | 0.52 | 0.44 | schematic | met |

The noise that the comparator sees runs over the whole of BQ_OUT's band:
from 1 Hz to 10 MHz it is 1499 / 1478 / 1443 uV rms, against 1014 / 1066 /
909 uV in the specification's band of 1 to 90 kHz (`sens`, which prints both,
extracted). The sensitivity row keeps the specification's band; every margin
or error rate at the slicer takes the whole band.

In the model's pattern (`model_pattern`) the smallest window margin is 56.7 /
66.4 / 18.6 mV over steps of 0.85, 1 and 1.15 times the -36 dBm step (three
times `step_spread`'s 5 % limit either way), each with offsets of 0 and 3
sigma of either sign (sigma 4.33 / 4.33 / 4.32 mV over 100 mismatch samples
of the bias block, biquad and comparator). The model's conversion gain at
-40 dBm is 30.2 / 30.8 / 27.2 dB against the transistors' 30.2 / 30.4 /
27.4 dB, its WAKE edges lie within 0.037 us of the transistors', and its
noise from 1 Hz to 10 MHz is 1497 / 1477 / 1435 uV against `.noise`'s 1501
/ 1480 / 1446 uV (`model_gain`, detector and OTA extracted). On the whole
pattern (`make pattern-compare`, doc/pattern_compare.rst, at 2ca3f46 and
8fc7d27, before the chain's mirrors changed) the model's BQ_OUT window
margins lay within 3.7 mV of the transistors' and its WAKE edges within
0.09 us at -36 dBm and tt, and its mid-bit BQ_OUT within 3.6 mV at -20 dBm
and ff, where BQ_OUT sits at its clamp.

Own rows of the same run, in detail: `id_spread` (sigma over mean of MN1's
idle current over 40 mismatch samples, at most 3 %) 1.56 / 1.60 / 1.54 %;
`step_spread` (sigma over mean of MN1's idle current times the small-signal
transimpedance from DET_OUT to BQ_OUT at 20 kHz, the same 40 samples, at
most 5 %) 2.61 / 2.76 / 2.64 %; `noise_pair_share` (MN1 and MN2's share of
the noise power at BQ_OUT from 1 to 90 kHz at tt, at least 50 %) 55.1 %;
the model's noise power over that of `.noise` (0.8 to 1.25) 0.98 to 1.00
from 1 to 90 kHz, 0.97 to 1.01 from 90 kHz to 1 MHz and 1.04 to 1.08 from 1
to 10 MHz over the corners; `supply_step` (BQ_OUT's largest excursion when
VDD steps 100 mV with 100 ns edges, at most 10 mV, WAKE low) 5.67 / 6.02 /
5.39 mV; `gm_headroom` (least gm tail voltage with VREF held at 0.75 V,
above the ladder's highest of 0.717 V at any crossing, at least 150 mV) 606
/ 262 / 983 mV; `pattern_baseband` (10011101 through the biquad and
comparator, steps of 60 to 136 mV, which cover 0.85 times the ff step and
1.15 times the ss step, the references at their value and 3 sigma of 4.8 mV
either side) 0 bit errors at every corner; `baseband_strong_fall` (WAKE's
fall after a 0.3 V DET_OUT mark, at most 4.5 us) 3.76 / 4.46 / 3.21 us;
`idle_margin` (falling trip above VREF, at least 10.8 mV, 4 samples a
corner) 42.1 to 51.1 mV; `offset_sigma` (100 samples at tt, at most 14.6
mV) 4.30 mV; `comparator_delay_rise` and `_fall` (at most 2 us) 1.20 / 1.03
/ 1.49 and 0.48 / 0.52 / 0.44 us; `bq_clamp` (2 to 3 times the rising tap)
4.64 / 4.15 / 4.72, not met and pending.

Other figures of the same run: after its bit starts WAKE rises 2.04 / 2.05 /
2.38 us and falls 2.38 / 2.72 / 1.89 us at -36 dBm (1.90 to 2.43 us and 1.77
to 2.86 us over the twelve mismatch samples), and rises 1.40 / 1.38 / 1.50 us and falls
3.02 / 3.46 / 2.57 us at -10 dBm (CI runs of 4ca8da8); the BQ_OUT swing at -36 dBm is 230 /
241 / 169 mV (181 to 277 mV over the samples) and VREF moves by at most
0.77 mV during a decode; `sens` prints a -52 dBm signal of 7.56 / 8.31 /
5.04 mV against the noise above; the detector's lower edge is 0.67 / 1.21 /
0.50 kHz and its upper edge 312 / 259 / 384 kHz (`detector_ac`); the
biquad's edges are 1.19 / 0.90 / 1.26 kHz and 163 / 149 / 178 kHz with a
gain of 8.3 / 8.4 / 7.6 dB (`biquad_stb`); all tt / ss / ff. The recorded
solver check (`make sens-check` on 7e45f59, doc/sens_check.rst) finds the
square law within 0.011 dB per dB, but halving the step moves the -52 dBm
signal by -0.29 / +0.04 / -0.85 dB, so the sensitivity figures may read up
to 0.42 dB optimistic (pending entry `sens_step`). The drawn core passes
DRC, LVS and its phase-margin row (`signoff run signoff/core.toml`, SIGNOFF
PASS, 89.5 to 90.1 deg), with the OTA's mirror drawn common-centroid (ABBA)
and MP1's n-well carried past its last finger, and SRC carries 2.6 fF of
drawn wiring. `make datasheet-runs` on cfdc465 (doc/datasheet_runs.rst,
extracted) gives the breakdown by device group at tt: MN1 and MN2 55.1 %,
gm_in's NMOS mirror 7.8 %, gm_q's 3.8 % and MP1's fingers 3.7 % of the
noise power from 1 to 90 kHz; from 0 to 70 C BQ_OUT's idle level less the
comparator's trip moves -1.30 / -1.29 / -1.82 mV on average over 20 samples
(-2.10 mV at worst), and over the supply range at most 0.37 mV; BQ_OUT over
VDD peaks at -25.6 / -26.6 / -26.2 dB in the band, so 19.3 / 22.7 / 18.6 mV
rms of supply ripple at 89 kHz equals the band's noise. At TRIM[3:2] = 11
and ss gm_q's tail keeps only 144.8 mV (block part of `make crossings` on
cfdc465, schematic), short of the 150 mV that `gm_headroom` asks at code
01 (design notes, "gm_q's tail at code 11").

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | supply | 0 V | substrate |
| RFIN | input | 50 ohm | antenna, 2.45 GHz on-off keying at 100 kb/s |
| IREF | input | 100 nA sunk, about 0.56 V | reference current from a source tied to VDD |
| TRIM[1:0] | input | CMOS | OTA tail current: 0.65, 1, 1.65 or 2 times nominal for codes 00 to 11 (01 nominal), which sets the detector's lower band edge |
| TRIM[3:2] | input | CMOS | biquad currents: 0.5, 1, 1.5 or 2 times nominal for codes 00 to 11 (01 nominal), in equal legs; they move its gain (4.4 dB at 00 to 10.3 dB at 11, tt) and lower edge (0.46 to 1.19 kHz) more than its upper edge (133 to 188 kHz) |
| WAKE | output | CMOS, 50 fF load | high during a mark, low at idle |

WAKE is defined bit by bit. At 100 kb/s a bit lasts 10 us, and WAKE holds the
bit's value from mid-bit (5 us after the bit starts) to the bit's end, where a
decoder samples it. WAKE crosses mid-supply once per change of bit. WAKE is
low through any idle time before the first mark once the start-up time has
passed. During start-up it can pulse high. The decode benches, which start
from the settled operating point, hold exactly this. It is met at -36 and
-10 dBm at every corner, and at -36 dBm over the mismatch samples, with WAKE
rising and falling 1.3 to 3.5 us after each bit edge in the CI run above.

The lowest bit rate that WAKE supports comes from the model at each corner
and the worst offset (`make model-sweep`, doc/model_sweep.rst on cfdc465,
parameters from the extracted core):

| Limit of use (model) | tt | ss | ff |
|---|---|---|---|
| Lowest bit rate tried at which 10011101 decodes | 50 kb/s | 50 kb/s | 50 kb/s |
| First bit rate tried that fails | 20 kb/s | 20 kb/s | 20 kb/s |

A run of marks at a rate below 50 kb/s can let WAKE fall before the mark
ends, and so can a long continuous mark, since both high-pass edges droop the
comparator input through a long mark. The model holds MN1's rectified current
while the loop lowers its bias, so it overstates how long WAKE holds, and a
continuous mark of 0.11 ms fails at ff with 3 sigma of offset (a transistor
run outside CI, extracted, whose conditions the datasheet gives). The
datasheet (doc/datasheet.rst) gives every characteristic with its run.

## Running it

The sign-off tool `signoff` is needed; it is installed on the design machines
and is not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list (`signoff/pending`).

Main job, the decode of one mark and one space at -36 dBm at the typical
corner, with the detector and OTA drawn and extracted and no mismatch samples:

    make && signoff sim signoff/biowur.toml decode_weak --corner tt --samples 0

`make` builds the netlists and the drawn core (about 3 s), and the decode is
one RF transient of about 5 min on one core (292 s at tt in the two-core CI
run of cfdc465). Without `--samples 0` the bench also runs its four mismatch samples,
five transients in all.

Tests, the whole sign-off run and the pending list, as CI runs them:

    .ci/run

The last recorded runs of `.ci/run` were made on clean clones, each with an
empty HOME and a read-only copy of the shared folder beside it, on 8-core
machines of one kind (the runs of f604be2 and c7a276f perhaps on another
host than the rest). The 6-core run of 4ca8da8 ran wholly beside the 2-core
one: it was started 21 minutes after it, since its first start stopped at
once on apt-get's lock, which the 2-core run's apt-get held:

| Run | Cores | Wall time | CPU minutes (time of .ci/run) | Sum of run times under build/signoff/*/spec |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` on cfdc465, beside recorded runs on the other cores | 2 | 74 min 6 s | 147.1 | 148.1 min |
| `taskset -c 0,1 bash .ci/run` on 4ca8da8 | 2 | 62 min 50 s | 124.7 | 125.9 min |
| `taskset -c 2-7 bash .ci/run` on 4ca8da8 | 6 | 21 min 58 s | 126.1 | 126.2 min |
| `bash .ci/run` on 974cfc4 (documents only since 4ca8da8), machine otherwise idle | 8 | 20 min 13 s | 147.5 | 147.6 min |
| `bash .ci/run` on f604be2 (documents only since 4ca8da8), machine otherwise idle | 8 | 24 min 48 s | 178.0 | 175.7 min |
| `taskset -c 0,1 bash .ci/run` on f604be2, machine otherwise idle | 2 | 74 min 24 s | 147.6 | 144.8 min |
| `bash .ci/run` on c7a276f (documents only since 4ca8da8), machine otherwise idle, the last run | 8 | 21 min 5 s | 151.4 | 149.5 min |

All seven ended SIGNOFF OPEN for signoff/biowur.toml (the one row that
failed, `bq_clamp`, is on the pending list) and SIGNOFF PASS for
signoff/core.toml; pytest passed 102 tests on cfdc465 and 105 on the later
commits. The first four printed the same figures but for `decode_strong`,
which the later commits run with a coarser truncation tolerance. The runs
of f604be2 and c7a276f printed the same figures as each other, and each
row's extremes equal those of the datasheet's table. The run of cfdc465 went over the
140-minute budget, because the quieter chain's RF transients took longer.
4ca8da8 runs the -10 dBm decode at trtol 800 and shares the model's block
simulations between its two benches (design notes, "The CI budget after
the quieter chain"), which brings a run on two or six cores to 125 to 126
CPU minutes. On all 8 cores of the same machine every transient ran about
17 % slower, and the run of 974cfc4 took 147.5 CPU minutes, over the
budget (pending entry `ci_budget`). The two runs of f604be2, with the same
decks as 4ca8da8, took 18 % (two cores) and 21 % (eight cores) more CPU
time than the runs of 4ca8da8 and 974cfc4, each of the five costliest
benches slower (`decode_weak` 83.5 and 100.7 minutes), so the host's speed
moves the budget by about a fifth. The 8-core run of c7a276f, started just
after them, took 151.4 CPU minutes, 3 % above that of 974cfc4. The RF
transients carry nearly all of the cost: in the 2-core run of 4ca8da8
`decode_weak` took 70.0 minutes (15 runs), `sens` 14.3, `decode_strong`
13.8, `model_gain` 11.6 and `model_pattern` 8.5; the planted faults rerun
short benches.

Other targets: `make fom DEV=nfet_01v8_lvt L=0.5 W=5` sweeps the kit device
(CORNER, TEMP and DENSITY select a corner and read values at a current per
square) and writes its gm/ID, gms/ID, ID/(W/L) and (d2ID/dVS2)/ID table and
plot into `build/fom`; `make netlists` writes the leaf netlists into
`build/xschem`. Two recorded runs sit outside CI: `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges and at
trim codes 00 and 11 and the whole chain's decode benches at four crossings
into `doc/crossings.rst` (`make crossings-chain` runs the chain's 16 RF
transients alone, `CROSSINGS_PART=blocks` the rest; the block part was last run on cfdc465,
the chain part on dd86e49), `make sens-check` holds the
sensitivity bench's solver settings to a step-halving run and its square law
to a run 6 dB higher, into `doc/sens_check.rst` (on 7e45f59, about 60 CPU
minutes), and `make noise-record` feeds the comparator (schematic), the
model's comparator and an ideal slicer one seeded 4 ms record shaped like
BQ_OUT's whole-band noise at tt, with the rising reference 2, 3 and 4 sigma
above idle, with the ladder's hysteresis and with none, and counts WAKE's
rising edges into `doc/noise_record.rst` (on 7e45f59, about 5 CPU minutes).
Four more recorded runs feed the datasheet (doc/datasheet.rst): `make
datasheet-runs` runs the match, the noise by block and by device group (gm_in's
mirror, gm_q's mirror, MP1), the baseband response, the supply rejection
from 10 Hz to 1 MHz, the drift of BQ_OUT's idle level against the
comparator's trip over temperature and supply (20 mismatch samples a
corner) and the power by block into `doc/datasheet_runs.rst` and three
plots (on cfdc465, 13 min 25 s on two cores); `make model-sweep` runs the Python model over input
power and modulating frequency at the three corners into `doc/model_sweep.rst`
and two plots (on cfdc465); `make pattern-transistors` runs 10011101 through the whole
chain (a 92 us RF transient, about 20 CPU minutes at -36 dBm and tt, 46 at
-20 dBm and ff), at -36 dBm and tt unless `CORNER` and `POWER` say otherwise,
and `make pattern-compare` with the same two compares it with the model bit
by bit into its own section of `doc/pattern_compare.rst`.

The Python model (`biowur/model`) is two command benches of sign-off.
`model_pattern` takes the model's parameters from block simulations at the
corner (`python3 -m biowur.model pattern`) and decodes 10011101 at 100 kb/s and
-36 dBm with the step at BQ_OUT scaled by 0.85, 1 and 1.15 (three times the
5 % limit of `step_spread` either way), each with an offset of 0 and 3 sigma
of either sign; `model_gain` runs the same block simulations, a whole-chain
transient (3.5 us marks at -40 dBm and then -36 dBm, about 6 CPU minutes a
corner) and `.noise` on the whole front end from 1 Hz to 10 MHz, and compares
the model with the transistors on conversion gain, WAKE's timing and the
noise power at BQ_OUT in three bands (1 to 90 kHz, 90 kHz to 1 MHz, 1 to
10 MHz).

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
