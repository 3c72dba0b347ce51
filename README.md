# Biowur

Biowur is a 2.45 GHz on-off-keying wake-up receiver front end for an always-on
IoT radio, in SKY130 at 1.8 V. It turns an on-off-keyed carrier from a 50 ohm
antenna into a wake bit (WAKE) on about 2.2 uW. An L-match drives the source of
a cascoded common-gate envelope detector on nfet_01v8_lvt in weak inversion. A
five-transistor OTA integrates the difference between the detector output and
a reference onto the detector's gate capacitor, which turns the detector's
baseband response into a bandpass and removes flicker noise below the band. A
gm-C biquad shapes the band, and a comparator with hysteresis, whose thresholds
sit above the idle level, slices it. Every current is mirrored from one
reference current taken at a pin.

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
                                              VSS                            VREF (gates only) -----------+
IREF --> bias: cascode mirrors, VREF, TRIM[3:0] --> every block
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | supply | 0 V | substrate |
| RFIN | input | 50 ohm | antenna, 2.45 GHz on-off keying at 100 kb/s |
| IREF | input | 100 nA sunk, about 0.56 V | reference current from a source tied to VDD |
| TRIM[1:0] | input | CMOS | OTA tail current: 0.5, 1, 1.5 or 2 times nominal for codes 00 to 11 (01 nominal), which sets the detector's lower band edge |
| TRIM[3:2] | input | CMOS | biquad currents, scaled the same way (01 nominal), which set its band |
| WAKE | output | CMOS, 50 fF load | high during a mark, low at idle |

WAKE is defined bit by bit. At 100 kb/s a bit lasts 10 us, and WAKE holds the
bit's value from 9 us after the bit starts to the bit's end. A decoder must
sample WAKE inside that window, near the end of each bit. WAKE is low through
any idle time before the first mark. The target is a window from 5 us (mid-bit
sampling); it is not met yet, because WAKE falls about 8.3 us after a -36 dBm
mark ends at tt (see `signoff/pending`).

The longest continuous mark and the lowest bit rate that WAKE supports are set
by the two high-pass edges (the detector's lower edge near 0.7 to 1.5 kHz and
the biquad's near 1.4 to 2.3 kHz). They are to be stated from the Python model
at the worst corner and offset, which is not built yet. Until then only runs of
at most three marks at 100 kb/s are covered.

## Running it

The sign-off tool `signoff` is needed; it is installed on the design machines
and is not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list (`signoff/pending`).

Main job, the decode of one mark and one space at -36 dBm at the typical corner:

    make && signoff sim signoff/biowur.toml decode_weak --corner tt

Tests, the whole sign-off run and the pending list, as CI runs them:

    .ci/run

CI_TIME

Other targets: `make fom DEV=nfet_01v8_lvt L=1` sweeps the kit device and
writes its gm/ID, gms/ID, ID/(W/L) and (d2ID/dVS2)/ID table and plot into
`build/fom`; `make netlists` writes the leaf netlists into `build/xschem`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: lmatch, detector, ota, bias, gm, comparator |
| spice/ | biquad.spice, biowur.spice (levels above the leaves) |
| benches/ | one ngspice deck per bench |
| biowur/ | Python package: inversion-level sweep |
| signoff/ | biowur.toml, the specification's limits, pending |
| tests/ | unit tests and planted faults |
| doc/ | design notes and design review |

The design notes (doc/design_notes.rst) give the reasons for the sizes and every
design failure met. The design review table (doc/design_review.rst) lists each
review finding with its fix and the run that covers it.
