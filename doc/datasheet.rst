Biowur datasheet
================

Biowur is a 2.45 GHz on-off-keying wake-up receiver front end in SKY130 at
1.8 V. It turns an on-off-keyed carrier from a 50 ohm antenna into a wake bit,
WAKE, on about 1.9 uW. An L-match drives the source of a cascoded common-gate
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

*The detector's schematic, drawn by* ``make schematic-png`` *from xschem/detector.sch of 0057512, unchanged since.*

.. image:: core_layout.png
   :alt: drawn detector and OTA

*The drawn detector and OTA, rendered by* ``make layout-png`` *from layout/core.tcl of 0057512, unchanged since.*

Ports
-----

=========  =========  ==========================  ==================================================
Port       Direction  Level                       Use
=========  =========  ==========================  ==================================================
VDD        supply     1.62 to 1.98 V
VSS        supply     0 V                         substrate
RFIN       input      50 ohm                      antenna, 2.45 GHz on-off keying at 100 kb/s
IREF       input      100 nA sunk, about 0.56 V   reference current from a source tied to VDD
TRIM[1:0]  input      CMOS                        OTA tail current, 0.65, 1, 1.65 or 2 times nominal
                                                  for codes 00 to 11 (01 nominal)
TRIM[3:2]  input      CMOS                        biquad currents, 0.5, 1, 1.5 or 2 times nominal
                                                  for codes 00 to 11 (01 nominal), in equal legs
WAKE       output     CMOS, 50 fF load            high during a mark, low at idle
=========  =========  ==========================  ==================================================

WAKE is defined bit by bit. At 100 kb/s a bit lasts 10 us, and WAKE holds the
bit's value from mid-bit (5 us after the bit starts) to the bit's end, where a
decoder samples it. WAKE crosses mid-supply once per change of bit. WAKE is
low through any idle time before the first mark once the start-up time has
passed. During start-up it can pulse high.

The lowest bit rate at which 10011101 decodes comes from the model at each
corner and the worst offset (``make model-sweep`` on cfdc465,
doc/model_sweep.rst, parameters from the extracted core):

=======================================  ==========  ==========  ==========
Limit of use (model)                     tt          ss          ff
=======================================  ==========  ==========  ==========
Lowest bit rate tried that decodes       50 kb/s     50 kb/s     50 kb/s
First bit rate tried that fails          20 kb/s     20 kb/s     20 kb/s
=======================================  ==========  ==========  ==========

A run of marks at a rate below 50 kb/s can let WAKE fall before the mark ends,
and so can a long continuous mark, because both high-pass edges (the
detector's loop near 0.5 to 1.2 kHz and the biquad's near 0.9 to 1.3 kHz in
the CI run of cfdc465) droop the comparator input through a long mark. The
model holds MN1's rectified current while the loop lowers its bias, so it
overstates how long WAKE holds (the longest mark in doc/model_sweep.rst is
the model's), and a continuous mark of 0.11 ms fails at ff with 3 sigma of
offset. In that transistor run, outside CI and repeated by no bench, the
whole front end runs at ff with the detector and OTA extracted, 100 nA into
IREF, TRIM 01 on both halves, WAKE into 50 fF and both comparator references
raised by 13 mV. The carrier is replaced by the current that it draws from
DET_OUT, fitted from a 40 ns carrier burst through 50 ohm and the pad, and
follows MN1's weak-inversion current as the loop moves its gate. WAKE falls
0.103 ms into the mark. Eight bits at 100 kb/s make a mark of at most 80 us.
At 200 kb/s (a 100 kHz square wave) WAKE's delay of 1.3 to 2.5 us after a bit
edge no longer fits in half a bit.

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
its figure at each corner. Figures come from the CI run of ``.ci/run`` on a
clean clone of commit cfdc465 on two cores (recorded in the README), but
``decode_strong``, whose figures come from the CI runs of 4ca8da8, which
repeated every other figure. The model rows use the model's parameters from block simulations of
the same run at each corner.

=========================================  =================  ============  ==========  ==========  ==========  ==========
Row (figure)                               Limit              tt            ss          ff          Netlist     Status
=========================================  =================  ============  ==========  ==========  ==========  ==========
sensitivity (sens.sens_dbm)                -38 dBm or better  -54.7         -54.9       -53.4       extracted   met
sensitivity_stretch (tt)                   -44 dBm or better  -54.7                                 extracted   met
decode_tt, decode_corners                  1                  1             1           1           extracted   met
decode_mismatch (4 samples a corner)       1                  4 of 4        4 of 4      4 of 4      extracted   met
decode_strong (-10 dBm)                    1                  1             1           1           extracted   met
pattern_model (bit errors)                 0                  0             0           0           model       met
baseband_rejection (dB)                    10 or more         16.6          21.6        14.1        extracted   met
loop_phase_margin (deg)                    55 or more         89.6          89.5        90.1        extracted   met
supply_power (uW)                          4 or less          1.92                                  extracted   met
startup (ms)                               20 or less         5.88          6.67        3.97        extracted   met
biquad_stability (deg)                     45 or more         89.5          89.6        89.9        schematic   met
model_agreement (dB)                       1.5 or less        0.01          0.43        0.15        model       met
biquad_hd3 (stretch, dBc)                  -35 or less        -37.9         -38.0       -36.8       schematic   met
model_timing (own, us)                     0.5 or less        0.037         0.035       0.030       model       met
model_noise_band (own, 1 to 90 kHz)        0.8 to 1.25        0.99          0.98        1.00        model       met
model_noise_mid (own, 90 kHz to 1 MHz)     0.8 to 1.25        0.99          1.01        0.97        model       met
model_noise_high (own, 1 to 10 MHz)        0.8 to 1.25        1.07          1.04        1.08        model       met
id_spread (own, 40 samples)                3 % or less        1.56 %        1.60 %      1.54 %      extracted   met
step_spread (own, 40 samples)              5 % or less        2.61 %        2.76 %      2.64 %      extracted   met
noise_pair_share (own, tt)                 50 % or more       55.1 %                                extracted   met
supply_step (own, mV)                      10 or less         5.67          6.02        5.39        extracted   met
supply_step_wake (own)                     0                  0             0           0           extracted   met
gm_headroom (own, mV)                      150 or more        606           262         983         schematic   met
pattern_baseband (own, bit errors)         0                  0             0           0           schematic   met
baseband_strong_fall (own, us)             4.5 or less        3.76          4.46        3.21        schematic   met
bq_clamp (own, times the rising tap)       2 to 3             4.64          4.15        4.72        schematic   not met
idle_margin (own, mV, 4 samples)           10.8 or more       42.1 to 51.1                          schematic   met
offset_sigma (own, mV, 100 samples, tt)    14.6 or less       4.30                                  schematic   met
comparator_delay_rise (own, us)            2 or less          1.20          1.03        1.49        schematic   met
comparator_delay_fall (own, us)            2 or less          0.48          0.52        0.44        schematic   met
=========================================  =================  ============  ==========  ==========  ==========  ==========

*Extracted* rows simulate the detector and OTA from their layout; signoff's
own tables label such a mixed netlist schematic. ``bq_clamp`` is on the
pending list with three recorded attempts (design notes), and the stretch row
``biquad_hd3`` gates nothing. The drawn core alone passes DRC, LVS and its
loop phase margin (``signoff run signoff/core.toml``, SIGNOFF PASS).

Trim codes
----------

TRIM[1:0] sets the OTA's tail current and so the detector's lower band edge,
which moves with the loop's gain. TRIM[3:2] scales the three biquad currents
together to 0.5, 1, 1.5 or 2 times nominal for codes 00 to 11, because the
bias block builds them from equal 14 nA legs. Because gm_q is set mostly by
its poly legs, the biquad's gain and lower edge move more than its upper
edge: 4.4 dB at code 00 to 10.3 dB at code 11, the lower edge 0.46 to 1.19
kHz and the upper edge 133 to 188 kHz (tt, schematic, from the second cut
recorded in the design notes). Code 01 is nominal and every figure on this
page outside this section is at code 01.

The trim crossings are recorded by ``make crossings`` in doc/crossings.rst.
Each half's codes 00 and 11 were run with the other half at 01 on the block
benches, at the four crossings and, for the headroom, at the sign-off
corners. They meet every row run there except the headroom at code 11 and ss
below (code 10 is not run). Start-up runs with both halves at 00 at the
sign-off corners and the crossings, and meets its row.
The OTA's trim units are weighted 1.3, 0.7 and 2, so that at code 00 the
detector still rejects 100 Hz by 10.80 dB at ff, 70 C and 1.62 V, the least
of the crossings (``detector_ac``, detector and OTA extracted, block part of
``make crossings`` on cfdc465). At code 11 on the biquad, gm_q's tail keeps
only 144.8 mV at ss with the ladder's VREF (0.645 V) while BQ_OUT sits at
its clamp 435 mV above VREF, against the 150 mV that the headroom row asks
at code 01 (``headroom``, schematic, same run; 160.0 mV on dd86e49, before
gm_q's mirror was degenerated). The tail's PMOS, in weak inversion, stays
saturated above about four thermal voltages (94 mV at 0 C), but the row's
margin is not kept at that code and corner (design notes, "gm_q's tail at
code 11").

The whole chain's decode benches run at code 01 alone. TRIM[1:0] = 11 with
TRIM[3:2] = 00 fails the eight-bit pattern at ff with 3 sigma of offset. At
-36 dBm and 100 kb/s, with both comparator references 3 sigma high, 10011101
loses the third mark of its run of three and its last mark, which are not
held from mid-bit (a run of the chain on transistors outside CI, repeated by
no bench, with the carrier replaced by the current that it draws at that
code).

Detector
--------

MN1 is nfet_01v8_lvt, W 10 um in two fingers and L 0.5 um, and carries the
current that the loop sets. Its inversion level was chosen from the gm/ID and
(d2ID/dVS2)/ID sweep of the kit device at L 0.5 um (``make fom``): at 9.6 nA
per square it sits at 91 to 93 % of its gm/ID plateau and 72 to 77 % of
its second-order plateau, the region where the square-law gain per unit
current is near its weak-inversion limit.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
MN1 current                              192.1 nA     192.1 nA     192.0 nA
gm/ID, share of plateau                  26.1, 92 %   28.5, 91 %   23.0, 93 %
(d2ID/dVS2)/ID, share of plateau         948, 74 %    1115, 72 %   745, 77 %
U = sqrt(ID / gm2) at the carrier        32.6 mV      30.1 mV      36.8 mV
Output resistance at DET_OUT             3.48 Mohm    3.78 Mohm    3.14 Mohm
DET_OUT with 1 uA drawn                  0.173 V      0.172 V      0.181 V
DET_OUT during a -10 dBm mark            0.010 V      0.023 V      0.004 V
=======================================  ===========  ===========  ===========

The first three rows come from ``make datasheet-runs`` on cfdc465 (doc/datasheet_runs.rst,
MN1's current from its idle transient, extracted) and ``make fom``. The output
resistance and DET_OUT with 1 uA drawn come from the load sweep of the
model's block simulations in ``make model-sweep`` on cfdc465 (extracted), U
and DET_OUT during a -10 dBm mark from those of 6beeff2, whose detector had
the same MN1, MN2 and clamp but not yet the poly at MP1's and MPD's sources. The
DET_OUT clamp (an nfet_01v8_lvt from VDD with its gate on VREF) holds DET_OUT
near 0.17 V for a microampere drawn, but at -10 dBm MN1 draws tens of
microamperes on the source's negative peaks and DET_OUT falls near ground. The
recovery after such a mark is budgeted in the design notes.

.. image:: detector_inversion.png
   :alt: gm/ID and (d2ID/dVS2)/ID of nfet_01v8_lvt against current per square, MN1 marked

*Drawn by* ``make datasheet-runs`` *on cfdc465.*

Input match
-----------

The coil is a lumped 16 nH with a loss resistance for a Q of 5 at 2.45 GHz,
because the kit has no inductor model. At resonance MN1's source conductance
(about 190 kohm) is far above the coil's parallel loss (about 1.3 kohm), so
the match works by its resonant voltage gain, and nearly all of the available
power is lost in the coil.

From ``match_ac`` (``make datasheet-runs`` on cfdc465, an AC run of the whole front end
through 50 ohm and the pad, extracted):

==============================================  ======  ======  ======
Figure                                          tt      ss      ff
==============================================  ======  ======  ======
Voltage gain, matched amplitude to SRC (dB)     13.99   13.51   13.70
Voltage gain (ratio)                            5.01    4.74    4.84
\|S11\| at 2.45 GHz (dB)                        -18.9   -9.4    -11.1
Available power lost in the coil (%)            98.0    87.7    91.6
Available power reaching the detector (%)       0.76    0.74    0.63
Frequency of peak gain (GHz)                    2.508   2.377   2.656
==============================================  ======  ======  ======

The match is detuned at ss and ff because Cs and the pad-side capacitance
move with the passive corner, and the gain at 2.45 GHz still stays within
0.5 dB of tt.

Baseband and thresholds
-----------------------

Band edges from ``baseband_response`` (``make datasheet-runs`` on cfdc465, extracted),
thresholds from the ladder's operating point and the comparator's slow-ramp
trip points (``model_pattern`` block simulations in the CI run of cfdc465,
extracted; the falling tap from the ladder's ratio), the comparator's delay
from ``comparator_delay`` and the BQ_OUT clamp from ``mark_baseband`` (a
0.3 V DET_OUT step, same run, schematic):

==============================================  ==========  ==========  ==========
Figure                                          tt          ss          ff
==============================================  ==========  ==========  ==========
DET_OUT lower and upper edge (kHz)              0.67, 312   1.21, 259   0.50, 384
BQ_OUT lower and upper edge (kHz)               1.60, 147   1.92, 131   1.53, 164
Peak gain, coil return to BQ_OUT (dB)           34.4        35.9        31.8
VREF (V)                                        0.594       0.645       0.538
Rising tap VTHR - VREF (mV)                     56.0        60.8        50.7
Falling tap VTHF - VREF (mV)                    44.0        47.8        39.8
Rising trip above VREF (mV)                     61.5        65.5        57.4
Falling trip above VREF (mV)                    48.4        51.5        45.4
Hysteresis (mV)                                 13.1        14.0        12.0
Comparator delay at 20 mV, rise and fall (us)   1.20, 0.48  1.03, 0.52  1.49, 0.44
BQ_OUT clamp above VREF (mV)                    260         252         239
Offset sigma, biquad, comparator and ladder     4.33        4.33        4.32
(mV, 100 samples)
==============================================  ==========  ==========  ==========

The thresholds are taps of the reference ladder, so they follow VREF and do
not rise with temperature. The comparator's own trip points sit 4 to 7 mV
above its taps. The offset sigma is of the falling trip above BQ_OUT's idle
level, over mismatch seeds 1 to 100 of the bias block, the biquad and the
comparator at each corner.

.. image:: baseband_response.png
   :alt: baseband response to DET_OUT and BQ_OUT at tt, ss and ff

*Drawn by* ``make datasheet-runs`` *on cfdc465 (extracted).*

Noise at BQ_OUT
---------------

An estimate from ``.noise`` (``noise_breakdown``, ``make datasheet-runs`` on
cfdc465, extracted), integrated from 1 to 90 kHz with no carrier, with each device
assigned to its block:

=====================================  ==============  ==============  ==============
Block                                  tt              ss              ff
=====================================  ==============  ==============  ==============
MN1 and MN2                            752 uV, 55 %    824 uV, 60 %    631 uV, 48 %
Rd                                     168 uV, 3 %     170 uV, 3 %     156 uV, 3 %
Detector load, clamp and filters       397 uV, 15 %    412 uV, 15 %    356 uV, 15 %
OTA                                    88 uV, 0.8 %    117 uV, 1.2 %   71 uV, 0.6 %
Bias block                             238 uV, 6 %     221 uV, 4 %     234 uV, 7 %
Biquad                                 460 uV, 21 %    442 uV, 17 %    467 uV, 26 %
Comparator input                       20 uV           20 uV           20 uV
Total at BQ_OUT                        1014 uV         1066 uV         909 uV
=====================================  ==============  ==============  ==============

Percentages are shares of the noise power. The biquad's largest devices are
the NMOS mirrors of gm_in and gm_q (next table). The model fits BQ_OUT's
density from 1 Hz to 10 MHz with a white and a flicker part of each of three
sources: a current at DET_OUT shaped by the whole chain, a current at BQ_OUT
shaped by the biquad's output impedance, and a voltage at the integrator's
reference; its own rows hold its noise power to that of ``.noise`` in three
bands (``model_noise_band``, ``_mid`` and ``_high``, below).

The comparator sees the whole of BQ_OUT's band, not only the
specification's. From 1 Hz to 10 MHz the noise at BQ_OUT is 1499, 1478 and
1443 uV rms at tt, ss and ff, against 1014, 1066 and 909 uV from 1 to 90 kHz
(``sens``, ``noise_wide_uv`` and ``noise_uv``, CI run of cfdc465,
extracted). How much of the band above 90 kHz the comparator's own speed
filters is recorded by ``make noise-record`` (doc/noise_record.rst, on
7e45f59, schematic comparator on a seeded record of the whole band at tt):
with the rising reference 2 sigma of the whole band above idle and no
hysteresis, an ideal slicer crosses 157 times in 4 ms and the comparator
wakes 24 times; with the ladder's hysteresis it wakes at most once.

Noise by device group
---------------------

Three device groups inside those blocks are given on their own: the NMOS
mirror of gm_in and that of gm_q, each with the resistors in series with its
sources, and MP1 with all its fingers. The post script of
``noise_breakdown`` finds the mirrors by instance path inside each cell's
subcircuit and MP1 by connectivity in the extracted detector, and stops on
any noise device that it cannot place. From ``make datasheet-runs`` on
cfdc465 (doc/datasheet_runs.rst, extracted), as shares of the
noise power at BQ_OUT from 1 to 90 kHz:

=====================================  ============  ============  ============
Device group                           tt            ss            ff
=====================================  ============  ============  ============
MN1 and MN2                            752 uV, 55 %  824 uV, 60 %  631 uV, 48 %
gm_in's NMOS mirror                    282 uV, 8 %   268 uV, 6 %   293 uV, 10 %
gm_q's NMOS mirror                     199 uV, 4 %   189 uV, 3 %   199 uV, 5 %
MP1, all fingers                       195 uV, 4 %   192 uV, 3 %   186 uV, 4 %
Total at BQ_OUT                        1014 uV       1066 uV       909 uV
=====================================  ============  ============  ============

MN1 and MN2 make 55, 60 and 48 % of the noise power in this run, against the
50 % aimed at. The resistors in series with MP1's sources count in the
detector load's block and not in MP1's group. The sensitivity bench reads
-54.7, -54.9 and -53.4 dBm in the same run.

Supply rejection
----------------

The gain from VDD to BQ_OUT comes from ``supply_rejection``
(``make datasheet-runs`` on cfdc465, extracted), an AC run of
the whole front end idle as the supply step bench builds it, with 1 V on VDD
and the TRIM pins following it:

==========================================  ==========  ==========  ==========
Figure                                      tt          ss          ff
==========================================  ==========  ==========  ==========
Gain at 100 Hz                              -46.9 dB    -44.9 dB    -48.7 dB
Gain at 10 kHz                              -45.4 dB    -44.3 dB    -48.3 dB
Peak gain from 1 to 90 kHz (at 89 kHz)      -25.6 dB    -26.6 dB    -26.2 dB
Gain at 1 MHz                               -26.7 dB    -25.8 dB    -27.0 dB
BQ_OUT noise from 1 to 90 kHz (``sens``)    1014 uV     1066 uV     909 uV
Ripple on VDD that equals it, rms           19.3 mV     22.7 mV     18.6 mV
==========================================  ==========  ==========  ==========

The gain stays below -44 dB up to 10 kHz and rises toward the biquad's upper
edge, where it peaks near 150 kHz at about -25 dB, so the largest gain in
the band is at its top. The ripple in the last row is a sine at 89 kHz, so
19.3 mV rms (27.3 mV peak) at tt adds as much at BQ_OUT as the noise of the
whole band. Below 10 kHz a ripple about ten times larger is needed to reach
the noise.

.. image:: supply_rejection.png
   :alt: gain from VDD to BQ_OUT against frequency at tt, ss and ff

*Drawn by* ``make datasheet-runs`` *on cfdc465 (extracted).*

Drift after calibration
-----------------------

A calibrated threshold is a code set against BQ_OUT's idle level, so it
holds only as long as the idle level keeps its place against the
comparator's trip. The ``drift`` bench (``make datasheet-runs`` on cfdc465,
extracted, mismatch seeds 1 to 20 at every corner) reads
BQ_OUT's idle level against VREF with the front end idle and no carrier, and
the comparator's static rising trip against VTHR, at the corner's own
temperature and supply and at 0 C, 70 C, 1.62 V and 1.98 V. The figure is
the change of the idle level minus the trip from its value in the same
sample at the corner's own condition, given as the mean over the samples and
the worst sample:

==========================================  ============  ============  ============
Change of idle level minus trip (mV)        tt            ss            ff
==========================================  ============  ============  ============
To 0 C                                      +0.44, +0.55  0             +1.82, +2.10
To 70 C                                     -0.86, -0.97  -1.29, -1.48  0
From 0 to 70 C                              -1.30, -1.51  -1.29, -1.48  -1.82, -2.10
To 1.62 V                                   -0.14, -0.19  0             -0.26, -0.28
To 1.98 V                                   +0.09, +0.14  +0.18, +0.37  0
From 1.62 to 1.98 V                         +0.23, +0.30  +0.18, +0.37  +0.26, +0.28
==========================================  ============  ============  ============

At ss the corner's own condition is 0 C and 1.62 V, and at ff 70 C and 1.98
V, so those changes are zero. From 0 to 70 C the idle level falls 0.86 to
1.25 mV on average (1.55 mV in the worst sample, at ff) while the trip rises
0.33 to 0.58 mV, so the two move apart by up to 2.1 mV. Over the supply
range the idle level moves under 0.05 mV and the trip 0.17 to 0.23 mV on
average (0.35 mV at worst). A code calibrated at the part's temperature
therefore holds within 0.4 mV over the supply range, and a change of
temperature across the whole range costs up to 2.1 mV of its margin. The
run's full table, idle level and trip apart, is in doc/datasheet_runs.rst.

Power and start-up
------------------

Idle supply current by block (``block_power``, ``make datasheet-runs`` on
cfdc465, an idle transient, extracted). The bias block's figure includes the mirrored currents
that it sinks from the other blocks.

=========================  ============  ============  ============
Block                      tt            ss            ff
=========================  ============  ============  ============
Reference current (IREF)   100.0 nA      100.0 nA      100.0 nA
Bias block                 223.8 nA      222.9 nA      224.2 nA
Detector with its load     479.0 nA      478.6 nA      479.2 nA
OTA                        1.1 nA        1.8 nA        1.0 nA
Biquad                     139.8 nA      136.6 nA      142.6 nA
Comparator                 122.0 nA      128.5 nA      117.2 nA
Total                      1066 nA       1068 nA       1064 nA
Power                      1.92 uW       1.73 uW       2.11 uW
=========================  ============  ============  ============

From a supply ramp the detector loop holds its output and WAKE is low and
stays low after 5.88, 6.67 and 3.97 ms at tt, ss and ff (``startup``, CI run
of cfdc465, extracted). Before that time WAKE can be high, so a host should
not act on WAKE until the start-up time has passed.

Decode threshold
----------------

WAKE decodes from well above the sensitivity, because the comparator slices
at fixed taps 44 and 56 mV above VREF (tt), which must clear 3 sigma of
offset. The lowest input power from which one mark and a space, and the
pattern 10011101, decode at every power up to -30 dBm, from the model in
1 dB steps (``make model-sweep`` on cfdc465, doc/model_sweep.rst):

=======================================  ==========  ==========  ==========
Case (model)                             tt          ss          ff
=======================================  ==========  ==========  ==========
One mark, no offset                      -41 dBm     -41 dBm     -39 dBm
One mark, worst of 0 and 3 sigma         -40 dBm     -40 dBm     -38 dBm
Pattern, no offset                       -40 dBm     -40 dBm     -38 dBm
Pattern, worst of 0 and 3 sigma          -39 dBm     -39 dBm     -37 dBm
=======================================  ==========  ==========  ==========

On the transistors at tt (``decode_weak`` with nominal devices, detector and
OTA extracted, 2131175), one mark decodes at -40 dBm, where BQ_OUT swings
95.5 mV and WAKE rises 3.36 us into the mark, and does not decode at -42 or
-44 dBm (swings of 61.7 and 39.5 mV). The model's conversion gain at tt is
0.27 and 0.19 dB below the transistors' at -40 and -42 dBm. The calibrated
threshold of the next step is what brings the decode near the sensitivity.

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

*Drawn by* ``make model-sweep`` *on cfdc465 (model, with transistor points of its agreement run, extracted).*

.. image:: model_frequency.png
   :alt: smallest window margin against modulating frequency from the model

*Drawn by* ``make model-sweep`` *on cfdc465 (model).*
