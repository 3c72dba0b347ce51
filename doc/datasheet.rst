Biowur datasheet
================

Biowur is a 2.45 GHz on-off-keying wake-up receiver front end in SKY130 at
1.8 V. It turns an on-off-keyed carrier from a 50 ohm antenna into a wake bit,
WAKE, on about 1.8 uW. An L-match drives the source of a cascoded common-gate
envelope detector (nfet_01v8_lvt in weak inversion). An OTA integrates the
difference between the detector output and a reference onto the detector's
gate capacitor, which turns the detector's baseband response into a bandpass
and removes flicker noise below the band. A gm-C biquad of three
transconductors shapes the band, and a comparator with hysteresis slices it
against two thresholds above the idle level. Every current is mirrored from
one reference current at the IREF pin, and VREF and both thresholds are taps
of one poly resistor ladder fed from it. The detector and its OTA are drawn
and signed off extracted.

Figures name the run that made them and the netlist kind: *extracted* means
the detector and OTA from their drawn layout (capacitance only) with every
other block from its schematic, *schematic* every block from its schematic
with junction areas and estimated wire loads, and *model* the Python model of
``biowur/model``, whose parameters come from block simulations on the
extracted netlist at the same corner. Noise figures are estimates from
``.noise``.

Block diagram
-------------

::

              200 fF pad (bench)
    RFIN --+---||------+------- SRC                                VDD
           |  Cs (MIM) |         |                                  |
          ===         Lp Q=5    MN1  gate = VG --+---+       MP1/MP2 cascode load
           |           |         |               |   |              |
          VSS         VSS       MN2 (VBNC)      Cf  boost   +-------+-- DET_OUT --> biquad --> BQ_OUT --> comparator --> WAKE
                                 |               |          |       |     |                                   ^
                                 +---------------+----------+    Rd, CL  clamp                                |
                                                 |   OTA: VG = gm_f (DET_OUT - VREF)/(s Cf)                   |
                                                VSS                       VTHR, VTHF ---------------------------+
    IREF --> bias: cascode mirrors, ladder (VREF, VTHF, VTHR), TRIM[3:0] --> every block

.. image:: detector_schematic.png
   :alt: detector schematic (xschem)

.. image:: core_layout.png
   :alt: drawn detector and OTA

Ports
-----

=========  =========  ==========================  ==================================================
Port       Direction  Level                       Use
=========  =========  ==========================  ==================================================
VDD        supply     1.62 to 1.98 V
VSS        supply     0 V                         substrate
RFIN       input      50 ohm                      antenna, 2.45 GHz on-off keying at 100 kb/s
IREF       input      100 nA sunk, about 0.56 V   reference current from a source tied to VDD
TRIM[1:0]  input      CMOS                        OTA tail current, 0.5, 1, 1.5 or 2 times nominal
                                                  for codes 00 to 11 (01 nominal)
TRIM[3:2]  input      CMOS                        biquad currents, scaled the same way (01 nominal)
WAKE       output     CMOS, 50 fF load            high during a mark, low at idle
=========  =========  ==========================  ==================================================

WAKE is defined bit by bit. At 100 kb/s a bit lasts 10 us, and WAKE holds the
bit's value from mid-bit (5 us after the bit starts) to the bit's end, where a
decoder samples it. WAKE crosses mid-supply once per change of bit and is low
through any idle time before the first mark.

The longest continuous mark that WAKE holds and the lowest bit rate at which
10011101 decodes, from the model at the worst corner (ff) and offset (``make
model-sweep``, doc/model_sweep.rst, parameters from the extracted core):

=======================================  ==========  ==========  ==========
Limit of use (model)                     tt          ss          ff
=======================================  ==========  ==========  ==========
Longest continuous mark at -36 dBm       0.152 ms    0.132 ms    0.103 ms
Lowest bit rate tried that decodes       50 kb/s     50 kb/s     50 kb/s
First bit rate tried that fails          20 kb/s     20 kb/s     20 kb/s
=======================================  ==========  ==========  ==========

A mark longer than 0.10 ms, or a run of marks at a rate below 50 kb/s, can let
WAKE fall before the mark ends, because both high-pass edges (the detector's
loop near 0.5 to 1.2 kHz and the biquad's near 0.6 to 0.76 kHz) droop the
comparator input through a long mark. At 200 kb/s (a 100 kHz square wave)
WAKE's delay of 1.3 to 2.5 us after a bit edge no longer fits in half a bit.

Operating conditions
--------------------

==========================  ==========================================
Condition                   Range
==========================  ==========================================
Supply                      1.62 to 1.98 V
Temperature                 0 to 70 C
Reference current           100 nA into IREF
Carrier                     2.45 GHz, on-off keyed at 100 kb/s
Source                      50 ohm, through a 200 fF pad and ESD estimate
Process corners signed off  tt (1.8 V, 27 C), ss (1.62 V, 0 C, high
                            resistors and capacitors), ff (1.98 V,
                            70 C, low resistors and capacitors)
==========================  ==========================================

Results
-------

Every row of the specification and the project's own rows, with its limit and
its figure at each corner. Figures come from the CI runs of ``signoff run
signoff/biowur.toml`` on clean clones of commits 86ea931, f99c45a and
f9e0220, which printed the same figures (recorded in the README). The model rows use the model's parameters from block simulations of
the same run at each corner.

=========================================  =================  ==========  ==========  ==========  ==========  ==========
Row (figure)                               Limit              tt          ss          ff          Netlist     Status
=========================================  =================  ==========  ==========  ==========  ==========  ==========
sensitivity (sens.sens_dbm)                -38 dBm or better  -51.9       -52.1       -51.1       extracted   met
sensitivity_stretch (tt)                   -44 dBm or better  -51.9                               extracted   met
decode_tt, decode_corners                  1                  1           1           1           extracted   met
decode_mismatch (4 samples a corner)       1                  4 of 4      4 of 4      4 of 4      extracted   met
decode_strong (-10 dBm)                    1                  1           1           1           extracted   met
pattern_model (bit errors)                 0                  0           0           0           model       met
baseband_rejection (dB)                    10 or more         16.6        21.5        14.2        extracted   met
loop_phase_margin (deg)                    55 or more         89.6        89.6        90.0        extracted   met
supply_power (uW)                          4 or less          1.84                                extracted   met
startup (ms)                               20 or less         5.30        5.79        3.81        extracted   met
biquad_stability (deg)                     45 or more         89.6        89.7        89.7        schematic   met
model_agreement (dB)                       1.5 or less        0.70        0.11        1.45        model       met
biquad_hd3 (stretch, dBc)                  -35 or less        -34.7       -35.1       -34.2       schematic   missed at tt, ff
model_timing (own, us)                     0.5 or less        0.26        0.26        0.27        model       met
gm_headroom (own, mV)                      150 or more        585         242         960         schematic   met
pattern_baseband (own, bit errors)         0                  0           0           0           schematic   met
baseband_strong_fall (own, us)             4.5 or less        4.01        4.46        3.46        schematic   met
bq_clamp (own, times the rising tap)       2 to 3             3.79        3.54        4.08        schematic   not met
idle_margin (own, mV, 4 samples)           10.8 or more       42.1 to 51.1                        schematic   met
offset_sigma (own, mV, 100 samples, tt)    14.6 or less       4.31                                schematic   met
comparator_delay_rise (own, us)            2 or less          1.20        1.03        1.49        schematic   met
comparator_delay_fall (own, us)            2 or less          0.48        0.52        0.44        schematic   met
=========================================  =================  ==========  ==========  ==========  ==========  ==========

*Extracted* rows simulate the detector and OTA from their layout; signoff's
own tables label such a mixed netlist schematic. ``bq_clamp`` is on the
pending list with three recorded attempts (design notes), and the stretch row
``biquad_hd3`` gates nothing. The drawn core alone passes DRC, LVS and its
loop phase margin (``signoff run signoff/core.toml``, SIGNOFF PASS).

Trim codes
----------

TRIM[1:0] sets the OTA's tail current and so the detector's lower band edge,
which moves with the loop's gain. TRIM[3:2] scales the three biquad currents
together. Because gm_q is set mostly by its poly legs, the biquad's gain and
lower edge move more than its upper edge: 4.4 dB at code 00 to 10.3 dB at code
11, the lower edge 0.46 to 1.19 kHz and the upper edge 133 to 188 kHz (tt,
schematic, from the second cut recorded in the design notes). Code 01 is
nominal and every figure on this page is at code 01. The trim crossings are
recorded by ``make crossings`` in doc/crossings.rst. At code 00 the detector's
rejection falls to 9.0 dB at ff, 70 C and 1.62 V, below the 10 dB of the
specification, so code 00 is not a supported setting (pending entry
``crossing_rejection_code00``). On the biquad, code 11 leaves gm_q's tail
73.7 mV at ss with the ladder's VREF, against the 150 mV of the headroom row,
so code 11 is not supported at the slow corner (``headroom``, schematic,
branch crossings, pending entry ``crossing_headroom_code11``).

Detector
--------

MN1 is nfet_01v8_lvt, W 10 um in two fingers and L 0.5 um, and carries the
current that the loop sets. Its inversion level was chosen from the gm/ID and
(d2ID/dVS2)/ID sweep of the kit device at L 0.5 um (``make fom``): at 9.3 to
9.9 nA per square it sits at 91 to 93 % of its gm/ID plateau and 72 to 77 % of
its second-order plateau, the region where the square-law gain per unit
current is near its weak-inversion limit.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
MN1 current                              189.1 nA     185.1 nA     196.9 nA
gm/ID, share of plateau                  26.1, 92 %   28.5, 91 %   23.0, 93 %
(d2ID/dVS2)/ID, share of plateau         949, 74 %    1119, 72 %   744, 77 %
U = sqrt(ID / gm2) at the carrier        32.6 mV      30.1 mV      36.8 mV
Output resistance at DET_OUT             3.49 Mohm    3.80 Mohm    3.15 Mohm
DET_OUT with 1 uA drawn                  0.172 V      0.177 V      0.168 V
DET_OUT during a -10 dBm mark            0.010 V      0.023 V      0.004 V
=======================================  ===========  ===========  ===========

The first three rows come from ``make datasheet-runs`` (doc/datasheet_runs.rst,
MN1's current from its idle transient, extracted) and ``make fom``, the others
from the model's block simulations of ``make model-sweep`` (extracted). The
DET_OUT clamp (an nfet_01v8_lvt from VDD with its gate on VREF) holds DET_OUT
near 0.17 V for a microampere drawn, but at -10 dBm MN1 draws tens of
microamperes on the source's negative peaks and DET_OUT falls near ground. The
recovery after such a mark is budgeted in the design notes.

.. image:: detector_inversion.png
   :alt: gm/ID and (d2ID/dVS2)/ID of nfet_01v8_lvt against current per square, MN1 marked

Input match
-----------

The coil is a lumped 16 nH with a loss resistance for a Q of 5 at 2.45 GHz,
because the kit has no inductor model. At resonance MN1's source conductance
(about 190 kohm) is far above the coil's parallel loss (about 1.3 kohm), so
the match works by its resonant voltage gain, and nearly all of the available
power is lost in the coil.

From ``match_ac`` (``make datasheet-runs``, an AC run of the whole front end
through 50 ohm and the pad, extracted):

==============================================  ======  ======  ======
Figure                                          tt      ss      ff
==============================================  ======  ======  ======
Voltage gain, matched amplitude to SRC (dB)     13.99   13.52   13.69
Voltage gain (ratio)                            5.01    4.74    4.84
\|S11\| at 2.45 GHz (dB)                        -19.0   -9.4    -11.0
Available power lost in the coil (%)            98.0    87.8    91.5
Available power reaching the detector (%)       0.76    0.73    0.66
Frequency of peak gain (GHz)                    2.508   2.378   2.656
==============================================  ======  ======  ======

The match is detuned at ss and ff because Cs and the pad-side capacitance
move with the passive corner, and the gain at 2.45 GHz still stays within
0.5 dB of tt.

Baseband and thresholds
-----------------------

Band edges from ``baseband_response`` (``make datasheet-runs``, extracted),
thresholds from the ladder's operating point and the comparator's slow-ramp
trip points (``model_pattern`` block simulations of ``make model-sweep``,
extracted), the BQ_OUT clamp from ``mark_baseband`` (a 0.3 V DET_OUT step,
CI run of f9e0220, schematic):

==============================================  ==========  ==========  ==========
Figure                                          tt          ss          ff
==============================================  ==========  ==========  ==========
DET_OUT lower and upper edge (kHz)              0.67, 304   1.19, 254   0.50, 373
BQ_OUT lower and upper edge (kHz)               1.05, 154   1.43, 145   0.97, 173
Peak gain, coil return to BQ_OUT (dB)           33.0        34.9        30.4
VREF (V)                                        0.593       0.650       0.523
Rising tap VTHR - VREF (mV)                     55.9        61.3        49.3
Falling tap VTHF - VREF (mV)                    43.9        48.1        38.7
Rising trip above VREF (mV)                     61.4        66.0        56.0
Falling trip above VREF (mV)                    48.4        52.0        44.3
Hysteresis (mV)                                 13.0        14.0        11.7
Comparator delay at 20 mV, rise and fall (us)   1.17, 0.46  0.99, 0.49  1.51, 0.43
BQ_OUT clamp above VREF (mV)                    212         217         201
Offset sigma, biquad, comparator and ladder     5.34        5.66        5.07
(mV, 100 samples)
==============================================  ==========  ==========  ==========

The thresholds are taps of the reference ladder, so they follow VREF and do
not rise with temperature. The comparator's own trip points sit 4 to 7 mV
above its taps. The offset sigma is of the falling trip above BQ_OUT's idle
level, over mismatch seeds 1 to 100 of the bias block, the biquad and the
comparator at each corner.

.. image:: baseband_response.png
   :alt: baseband response to DET_OUT and BQ_OUT at tt, ss and ff

Noise at BQ_OUT
---------------

An estimate from ``.noise`` (``noise_breakdown``, ``make datasheet-runs``,
extracted), integrated from 1 to 90 kHz with no carrier, with each device
assigned to its block:

=====================================  ============  ============  ============
Block                                  tt            ss            ff
=====================================  ============  ============  ============
MN1 and MN2                            669 uV, 19 %  760 uV, 20 %  562 uV, 19 %
Rd                                     152 uV, 1 %   162 uV, 1 %   139 uV, 1 %
Detector load, clamp and filters       725 uV, 22 %  806 uV, 22 %  600 uV, 22 %
OTA                                    89 uV, 0.3 %  120 uV, 0.5 % 71 uV, 0.3 %
Bias block                             933 uV, 36 %  1045 uV, 37 % 697 uV, 29 %
Biquad                                 719 uV, 22 %  748 uV, 19 %  687 uV, 28 %
Comparator input                       15 uV         15 uV         15 uV
Total at BQ_OUT                        1546 uV       1708 uV       1287 uV
=====================================  ============  ============  ============

Percentages are shares of the noise power. The bias block's largest device is
the IBD output mirror, whose noise the detector's load mirror carries to
DET_OUT. The model splits the total into a white and a flicker part of one
current at MN1's drain: about 0.43 pA/sqrt(Hz) white (tt), against 0.25
pA/sqrt(Hz) of MN1's own shot noise, with a flicker corner near 30 kHz.

Power and start-up
------------------

Idle supply current by block (``block_power``, ``make datasheet-runs``, an idle
transient, extracted). The bias block's figure includes the mirrored currents
that it sinks from the other blocks.

=========================  ============  ============  ============
Block                      tt            ss            ff
=========================  ============  ============  ============
Reference current (IREF)   100.0 nA      100.0 nA      100.0 nA
Bias block                 219.9 nA      222.5 nA      213.9 nA
Detector with its load     422.8 nA      420.2 nA      426.6 nA
OTA                        1.1 nA        1.8 nA        1.0 nA
Biquad                     152.2 nA      152.7 nA      149.6 nA
Comparator                 124.3 nA      131.2 nA      116.6 nA
Total                      1020 nA       1029 nA       1008 nA
Power                      1.84 uW       1.67 uW       2.00 uW
=========================  ============  ============  ============

From a supply ramp the detector loop holds its output and WAKE is low and
stays low after 5.30, 5.79 and 3.81 ms at tt, ss and ff (``startup``, CI run
of f9e0220, extracted).

Conversion gain
---------------

Conversion gain is the mark-minus-space swing at BQ_OUT over the matched 50
ohm amplitude. The model's curve (``make model-sweep``) rises 2 dB per dB in
the square-law region and falls once gm_in saturates and BQ_OUT reaches its
clamp, near -34 dBm. The points are the transistors' at -40 and -36 dBm from
the agreement transient of ``model_gain`` (extracted). The window margin
against modulating frequency shows the two limits of use: the high-pass droop
below about 10 kHz and the comparator's delay at 100 kHz.

.. image:: model_gain.png
   :alt: conversion gain against input power from the model, with transistor points

.. image:: model_frequency.png
   :alt: smallest window margin against modulating frequency from the model
