Design notes
============

These notes record the choices behind Biowur and every design failure met on
the way, with its cause and its fix. Figures name the run that made them. All
figures come from ngspice with the kit's combined models, on the schematic
netlists unless a line names the extracted detector and OTA.

Inversion level of the detector
-------------------------------

MN1 (nfet_01v8_lvt, W 10 um in two fingers, L 0.5 um) carries 187 to 191 nA
at every corner, because the loop sets it to the load current less VREF/Rd.
With 20 squares this is 9.4 to 9.6 nA per square. The currents are read from
the operating point of the power bench (``signoff sim signoff/biowur.toml
power`` with ``--corner tt``, ``ss`` and ``ff``) as the DC current of the
match inductor, which feeds MN1's source alone.

The figures of merit at that density are from the kit's device models, in a
schematic-level sweep of one device at VDS 0.9 V by ``make fom
DEV=nfet_01v8_lvt`` with the options given in each row. The first three rows
sweep one 5 um finger of MN1, and the last two a 1 um wide device at L 0.5 and
1 um for comparison. A plateau is the weak-inversion limit, the largest value
over the sweep, and the share is the value at MN1's density as a fraction of
it.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``make fom`` options
     - ID (nA)
     - ID/(W/L) (nA)
     - gm/ID (1/V)
     - Plateau (1/V)
     - Share
     - (d2ID/dVS2)/ID (1/V^2)
     - Plateau (1/V^2)
     - Share
   * - tt, 27 C
     - ``L=0.5 W=5 DENSITY=9.37e-9``
     - 187.3
     - 9.37
     - 26.1
     - 28.5
     - 92 %
     - 950
     - 1286
     - 74 %
   * - ss, 0 C
     - ``L=0.5 W=5 CORNER=ss TEMP=0 DENSITY=9.57e-9``
     - 191.3
     - 9.57
     - 28.5
     - 31.4
     - 91 %
     - 1115
     - 1545
     - 72 %
   * - ff, 70 C
     - ``L=0.5 W=5 CORNER=ff TEMP=70 DENSITY=9.42e-9``
     - 188.3
     - 9.42
     - 23.0
     - 24.8
     - 93 %
     - 746
     - 967
     - 77 %
   * - tt, 27 C
     - ``L=0.5 DENSITY=9.37e-9``
     - 187.3
     - 9.37
     - 25.7
     - 28.3
     - 91 %
     - 916
     - 1255
     - 73 %
   * - tt, 27 C
     - ``L=1 DENSITY=9.37e-9``
     - 187.3
     - 9.37
     - 26.9
     - 29.6
     - 91 %
     - 1014
     - 1373
     - 74 %

MN1 sits in weak inversion, at about 90 % of the gm/ID plateau at every
corner. The second-derivative figure of merit (d2ID/dVS2)/ID is not near its
plateau, at 72 to 77 % of it. The plateau of 1373 per square volt belongs to a
1 um long, 1 um wide device, not to MN1, and even that device reads only 74 %
of it at MN1's density. A plain ngspice ``.op`` of the power bench's circuit
gives MN1 a gm/ID of 25.9, 28.1 and 22.8 per volt at tt, ss and ff, with VDS
near 0.12 V, within 1.2 % of the 5 um sweeps.

(d2ID/dVS2)/ID falls steadily as the current density rises, so the conversion
gain per unit current is highest at a low density. A higher density would buy
bandwidth that the 100 kb/s keying does not need and lose conversion gain per
nanoampere.

Wire loads
----------

Every signal net of every leaf carries an estimated wire load to VSS of 1 fF
for each device terminal on the net (gate, drain, source, capacitor plate or
resistor end), with at least 2 fF. Bulk connections are not counted and supply
nets carry none. The loads are drawn as capacitors with the note "wire load" in
the schematics. A net made in ``spice/biquad.spice`` or ``spice/biowur.spice``
gets the same rule for the terminals at that level. Loads on cells that are
drawn and extracted are removed when the extraction replaces the schematic.

Reference ladder
----------------

VREF and the comparator's two threshold references come from one ladder of
res_high_po_0p35: seven units of the PM mirror (about 100 nA) run down
RTHR (L 117), RTHF (L 428) and RREF (L 5800) to VSS. VREF is the current
times a poly resistance, so it does not rise at the slow cold corner as the
first cut's two lvt diodes did (0.72, 0.83 and 0.58 V at tt, ss and ff), and
each threshold sits a current times a poly resistance above VREF, which
hardly moves with temperature and scales with the resistor corner. The
operating point that ``pattern_baseband`` reads at its start (schematic)
gives:

==========  ========  ==============  ==============
corner      VREF      VTHR - VREF     VTHF - VREF
==========  ========  ==============  ==============
tt, 27 C    0.593 V   55.9 mV         43.9 mV
ss, 0 C     0.650 V   61.3 mV         48.1 mV
ff, 70 C    0.523 V   49.3 mV         38.7 mV
==========  ========  ==============  ==============

Rd returns to VSS, so the PMOS load supplies MN1's current plus VREF/Rd.
Both VREF and Rd are the same poly, so VREF/Rd is a ratio of resistors times
the ladder current, and MN1 runs at about 188 nA at every corner (187, 191
and 188 nA in the same operating points).

Detector retune
---------------

Rd is 3.5 Mohm (L 3500) and CL a 4 by 4 um MIM. The smaller Rd CL brings the
upper edge to 304, 254 and 373 kHz at tt, ss and ff, the lower edge is 0.67,
1.19 and 0.50 kHz, and the rejection at 100 Hz 16.6, 21.5 and 14.2 dB
(``detector_ac`` in the CI run that the README records, extracted core).
In study decks of the bias, match, detector and OTA with 40 fF in place of
the biquad (schematic, 18 us transients, CL 5 by 5 um) DET_OUT settled within
10 mV about 1.2 us after a -36 dBm mark and 2 us after a -10 dBm mark, with a
step of 94, 99 and 75 mV. In the whole chain with the extracted detector the
-36 dBm step is 102.2, 108.7 and 75.5 mV (the sign-off ``decode_weak`` decks
run as plain ngspice with the step printed).

Cs is 11.2 by 11.2 um. An AC sweep at 2.45 GHz of the match with the
extracted detector and OTA and the schematic bias block (a plain ngspice
study deck) put the largest V(SRC) at 11.0 to 11.2 um at tt (gain 5.0 from
the matched 50 ohm voltage); ss prefers a smaller and ff a larger Cs, by
about 0.3 dB at 11.2 um.

Failures and fixes
------------------

Strong-mark clamp
   The plan clamps DET_OUT about 0.2 V below VREF at -10 dBm. Study runs of
   the detector at -10 dBm (bias, match, detector, OTA, schematic) showed
   that no clamp of sensible size can: on the negative source peaks MN1
   runs in strong inversion and draws tens of microamperes on average, so
   DET_OUT fell to about 0 V with the first cut's clamp (nfet_01v8, W 8,
   gate on VREF) and to 0.01 V with an nfet_01v8_lvt of W 20. The lvt clamp
   stays, because it lifts DET_OUT by 0.3 V within 0.2 us of the mark's end,
   which gains about 0.2 us on the recovery, and it leaks under 1 nA at the
   -36 dBm step. The recovery budget rests on Rd CL instead (see Detector
   retune).

CL too small for its neighbours
   A 4 by 4 um CL at the drawn 7 by 7 um centre broke the MIM spacing rules
   (capm.2b_a and capm.11) against the metal3 beside it. The CL is now placed
   with its right edge where the 7 by 7 um one had it, and its bottom-plate
   strap follows its left edge.

Mirror gate filter
   The first cut filtered the load mirror gate (VBPF) with a PMOS
   pseudo-resistor. Its resistance is set by leakage, so the filter settled in
   seconds and, from a cold start, left MP1 off and DET_OUT at 0.2 V. A PMOS in
   triode with its gate on VSS was tried next, but its channel sits near
   0.74 V, so it is barely on. The fix is a chain of eight nfet_01v8 (W 0.42,
   L 19) with their gates on VDD, about 5 Mohm in all, with 12.8 pF to VDD. The
   corner is near 2.5 kHz rather than the planned 100 Hz, because a 100 Hz
   corner needs over 100 Mohm, which neither the poly nor a defined MOS
   resistor gives in a sensible area. The filter still removes most of the
   reference branch's noise from the 1 to 90 kHz band.

Model bins
   pfet_01v8 has no model above L = 20 um in the kit's combined models, so the
   50 um device of the second attempt could not be simulated. nfet_01v8 with
   W 0.42 and L exactly 20 um returns NaN at the ss corner when its drain and
   source sit at the same voltage, which made every ss operating point fail.
   The triode chain uses L = 19 um, which lies inside one bin.

Unit devices for mirror ratios
   The OTA tail was first mirrored from a 3.78 um wide diode by a 0.42 um wide
   device, a ratio of 1 to 9 by drawing. The narrow device carries relatively
   more current, so the tail ran at 10 nA instead of 1.1 nA and fL came out
   near 7 kHz. The diode is now nine 0.42 um units (mult 9). Note that in a
   hand-written deck a kit device's ``mult`` needs ``m`` as well, or ngspice
   ignores it; xschem writes both.

Load cascode headroom
   With a regular-Vt PMOS cascode (MP2) at 350 nA its VSG was 0.88 V, which
   left MP1 0.11 V of VSD, in triode. MP2 is now pfet_01v8_lvt, which leaves
   MP1 0.57 V at tt.

VREF level
   Two stacked nfet_01v8_lvt diodes of W 1, L 4 at 10 nA gave VREF of 0.85 V at
   tt and 0.95 V at ss, too high for the OTA's PMOS pair at 1.62 V. The upper
   diode is now W 16, L 1, which gives 0.72, 0.83 and 0.58 V at tt, ss and ff.

Lower band edge over corners
   With the OTA tail at L 8, fL reached 1.9 kHz at ss. The tail is now L 12,
   which gives fL of 0.85, 1.5 and 0.66 kHz at tt, ss and ff (``detector_ac``).

Start-up boost
   The first boost stacked a follower and two nfet_01v8 diodes between
   DET_OUT and VG. Their three gate-source drops exceeded DET_OUT minus VG even
   at power-up, so only the OTA tail charged Cf and the loop took 14 ms to
   settle at tt. The level shift is now one nfet_01v8_lvt diode, and
   ``startup`` settles in 2.6 to 2.9 ms over corners.

Comparator delay and thresholds
   The first comparator latched with cross-coupled loads. Its low side
   collapsed to 0 V and had to recharge before it could flip, which gave 2.3 to
   2.6 us of delay at 20 mV overdrive against the 2 us target. Its weak-inversion
   loads also carried their threshold mismatch to the input. It was replaced by
   a mirror-loaded pair whose input width is switched by the output, with a
   long, narrow mirror. The thresholds were first moved to about 46 and 26 mV
   above VREF so that the falling one clears 3 sigma of the biquad's output
   offset together with the comparator's own (see the design review), and
   later to about 80 and 57 mV (see below). A PMOS on the
   output inverter's pull-up limits its crowbar current while the input moves
   slowly through a threshold.

Biquad transconductor
   A poly-degenerated gm cell needs tens of megohms at tens of nanoamperes and
   was dropped. The cell is a multi-tanh doublet (two PMOS pairs offset 4 to 1)
   with diode degeneration. With the output on the input pair's drains, the
   input devices left saturation when IN and OUT moved apart, so the output is
   taken through NMOS and PMOS mirrors. Wide degeneration diodes became
   resistive at ff and 70 C and raised Gm by 40 %, so they are W/L 5. The
   weak-inversion mirrors set an offset sigma of 6 to 8 mV in one cell, so
   gm_a, which sets BQ_OUT's idle level, is four quarter-current copies.

Simulation time of the RF benches
   A 22 us run of the whole front end with a 20 ps step took about 25 minutes
   of one core, against the plan's 3 to 6.5 minutes. The step is now 40 ps,
   about ten points a carrier period, which moved the detector's mark step by
   0.3 % against 20 ps on the detector alone. The mirrors of the gm cell were
   each two devices in series, which doubled their device count; they are now
   single devices of the same total length.

   Since the solver fix (below) the RF benches run at reltol 1e-5, and the
   CI run of commit 9589af0 (schematic) took 85 min on 8 cores: ``sens``
   67 minutes a corner, each decode 20 to 25 minutes. ``sens`` also ran out
   of memory once (below). Its step-halving change is -0.12, -0.06 and
   -0.14 dB at tt, ss and ff, just above the plan's 0.1 dB, and stands in
   the pending list.

Simulation budget
   CI must fit 200 CPU minutes, and about 21 whole-chain RF transients
   carry most of it. While the carrier is on, the truncation control at
   reltol 1e-5 holds the step near 30 ps whatever the cap, so the RF
   benches now cap the step at 1 ns (the carrier-off time runs fast) with
   trtol 200. A study of the detector alone at -36 dBm and tt (bias,
   match, detector and OTA, schematic, 18 us) gave DET_OUT's step and the
   run time for five settings:

   ==================  ============  ========
   reltol, trtol       DET_OUT step  run time
   ==================  ============  ========
   1e-5, 50            100.6 mV      4.1 min
   1e-5, 200           102.5 mV      2.1 min
   1e-5, 400           102.0 mV      1.7 min
   1e-4, 100           94.2 mV       1.3 min
   1e-4, 200           29.1 mV       0.6 min
   ==================  ============  ========

   reltol 1e-4 is not safe at any trtol that saves time, so every RF bench
   stays at 1e-5 with trtol 200, which ``make sens-check`` holds to the
   step-halving check. The second cut of the biquad and comparator (34
   transistors against about 150) took the 22 us ``decode_weak`` at tt from
   8.0 to 4.4 CPU minutes on the schematic; the extracted core adds its
   fingers and dummies (43 transistors against 22) and 4.5 minutes is the
   figure on it. ``sens`` runs one transient after its noise analysis and
   turns KLU on in between, which was 9 % faster on a 4 us cut with the same
   figures. ``decode_strong`` costs about 7.5 minutes, since the -10 dBm
   carrier needs more Newton iterations.

Solver check of the sensitivity bench
   ``make sens-check`` (doc/sens_check.rst) ran the sign-off transient,
   the same 6 dB higher and the same with every step at most half of the
   32.4 ps mean step that the sign-off setting takes while the carrier is
   on. The square law holds (2.005, 2.000 and 2.007 dB per dB at tt, ss
   and ff), but the halved step moves the -52 dBm signal by -0.39, -0.06
   and -1.16 dB, against 0.1 dB. With trtol 50 and a 40 ps cap the first
   cut moved by -0.12, -0.06 and -0.14 dB, so the looser trtol that brings
   CI inside its budget reads the weak signal high by up to 1.2 dB, which
   is up to 0.6 dB of sensitivity. It stays open in the pending list
   (``sens_step``).

Late WAKE fall after a mark
   In the first full decode at -36 dBm and tt, BQ_OUT rose to about +500 mV
   during the mark and WAKE stayed high through the whole space. A mark step
   above the gm cells' linear range drives BQ_OUT far beyond 300 mV, where the
   cells that sense BQ_OUT lose their tail headroom and the output recovers
   over tens of microseconds. A baseband run of the biquad and comparator
   (120 and 300 mV steps at DET_OUT, tt) showed the fall 6.4 and 12 us after
   the mark. The fix has two parts: a PMOS clamp at the comparator's input
   (gate on VREF) holds BQ_OUT below about +300 mV, and C1 is 9 by 9 um, which
   moves the biquad's upper edge from 53 to about 75 kHz. The same runs then
   fall 4.8 and 5.7 us after the mark.

WAKE still high after the mark in the whole chain
   With the clamp in place, the whole-chain decode at -36 dBm and tt still
   kept WAKE high through the space, with BQ_OUT about 45 mV above VREF. The
   RF transient showed VG creeping up by about 0.3 mV per microsecond while
   the carrier was on, which left DET_OUT tens of millivolts low after the
   mark for the loop's 200 us. As a first step the comparator's thresholds
   were raised to about 80 and 57 mV (M1 38 and M1X 20 fingers) and the
   decode benches held their sampling window from 9 us into each bit.

   Cause: the solver, not the circuit. The decode benches ran at ngspice's
   default reltol of 1e-3. Each Newton solve then stops with an error that
   the next carrier period does not cancel, and over tens of thousands of
   periods it adds up on VG's 50 pF. Short whole-chain runs of the schematic
   at tt (the decode deck cut to 6 us with a 4 us mark at -36 dBm; VG's rise
   over the mark and DET_OUT's level at its end) show it plainly:

   ==========================  ============  ==============
   solver                      VG over mark  DET_OUT in mark
   ==========================  ============  ==============
   reltol 1e-3, 40 ps          +1.14 mV      0.551 V
   reltol 1e-3, 20 ps          +2.67 mV      0.468 V
   reltol 1e-3, 40 ps, Gear 2  +0.95 mV      0.595 V
   reltol 1e-4, 40 ps          +0.01 mV      0.603 V
   reltol 1e-4, 20 ps          +0.05 mV      0.601 V
   reltol 1e-5, 40 or 20 ps    -0.04 mV      0.606 V
   ==========================  ============  ==============

   The error grows as the step shrinks (more solves), which is why the 20 ps
   runs were worse, and a zero-volt source in series with a node's elements
   changed it, which is why those runs seemed to contradict each other. At
   reltol 1e-5 the two steps agree to seven digits and VG falls slightly
   during the mark, as the loop should make it. With the fix, VG moves in the
   right direction and DET_OUT's mark step is 114.7 mV, not 170 mV.

   Fix: every RF bench sets reltol 1e-5. At that setting the truncation
   control alone picks steps below 20 ps and a run costs about twice as
   much, so the benches also set trtol 50, which lets the 40 ps cap set the
   step: DET_OUT's step then lands within 0.1 % of the default-trtol figure,
   a 20 ps cap moves it by 0.04 dB, and the run costs about what reltol 1e-4
   did (6 us runs: 370 s against 341 s). The decode benches use KLU, which
   gives the same figures as Sparse in less time; ``sens`` stays on Sparse,
   since ngspice's ``.noise`` does not run with KLU. The whole decode at
   -36 dBm and tt (``signoff sim ... decode_weak --corner tt``, schematic,
   reltol 1e-5) now lets WAKE rise 3.49 us and fall 4.22 us into its bits,
   and fall 4.29 to 4.52 us over the four mismatch samples, so the decode
   benches sample from mid-bit again. The comparator's thresholds are still
   at about 80 and 57 mV, where the creep first pushed them. The offset
   budget of the second review needs only that the falling one clear
   11.8 mV, so they are a workaround left at the wrong depth: they are to
   be set again, from the offset budget and the window at both ends, with
   the corner fixes below.

Cascode gate filter in the detector
   While the creep above was chased, MN2's gate was given its own filter
   (about 100 kohm of poly and 0.8 pF) so that the carrier on MN1's drain does
   not reach the bias block's VBNC. The creep turned out to be the solver's
   (above); the filter stays because it costs nothing at baseband and keeps
   the carrier off a bias line that feeds every block.

Operating points of diagnostic runs
   Reduced decks (the detector and bias without the biquad, or with the boost
   removed) converged to a dead operating point, with VREF near 0.1 V and VG
   near 0 V, even with node sets. Their results were discarded. The whole
   front end and every sign-off bench start from the live point.

Sensitivity bench lost its figures
   In the first whole CI run ``sens`` printed no sensitivity, because a vector
   made in one analysis is gone after the next one. The bench now keeps each
   result as a string variable between analyses. The corrected flow was run
   on a shortened transient only.

Fault patch out of date
   The planted fault's patch was made before the detector gained the
   cascode gate filter, so it no longer applied in CI. It was made again
   against the current schematic and checked on a copy (``loop_stb`` at tt,
   5.4 deg).

Circuit fault lost with the drawn detector
   The planted circuit fault left Rd's far end open in the detector's
   schematic. Once the detector is simulated from its extracted layout, a
   schematic slip there no longer reaches any bench, and the patch no
   longer applied either. The circuit fault is now in the bias block,
   which stays schematic: the two threshold resistors of the ladder have
   their lengths swapped, so the falling threshold sits about 12 mV above
   VREF. On a copy, ``pattern_baseband`` then missed 1 and 5 bits at tt and
   ss (0 at ff), and the row fails. The drawn core has its own fault, a
   missing via on MN2's source that LVS catches.

Solver check without its figures
   The first ``make sens-check`` stopped after its first transient at
   every corner, because ngspice's control language has no ``sum``
   function and the half step came out empty ("TSTOP is invalid"). The
   mark's point count is now the mean of the in-mark flags times their
   number, checked on a small deck before the run was made again. The
   second run then timed out at the sensitivity entry's 30 minutes, since
   its halved-step transient alone takes over 20 minutes, and the recording
   script took signoff's time-out message for a figure. The entry now
   allows 60 minutes (the sign-off deck takes about 6), and a figure must
   be a name, an equals sign and a value without spaces.

Crossings recorded as not run
   The first ``make crossings`` wrote "did not run" for three cases that
   had run and missed a row, since signoff sim exits 1 on a missed row.
   A case that prints its figures now counts as run, and the row lines
   that signoff prints carry the miss.

Sign-off run on the limits file
   ``make test`` first ran ``signoff run`` on every file in signoff/,
   including the included limits file, which is not a configuration. It now
   skips files named ``*.limits.toml``.

Crossing count off by rounding
   In the first decode at reltol 1e-5 (``signoff sim ... decode_weak
   --corner tt``, schematic) one tt mismatch sample printed
   ``decoded = 0`` with every window held and ``crossings = 2`` printed.
   The count was a mean times a length, a whole number only up to rounding,
   and the bench compared it exactly with 2. It is now rounded to the
   nearest whole number before the comparison.

Sensitivity bench out of memory
   The CI run before commit 9589af0 ended with ngspice killed (exit code
   -9) in ``sens`` at ff. The report gives only the exit code; the likeliest
   cause is memory. After ``reset`` the bench's transients saved every node
   again: a 3 us cut of the bench (schematic, tt, run as a plain ngspice
   deck) reached 1.6 GB, so the full 22 us runs at three corners at once
   would need far more than the 24 GB that a machine of this kind has. Each
   transient now saves BQ_OUT alone and its plot is destroyed once measured;
   the same cut peaks at 0.16 GB.

Slow corner: no headroom in the gm cells
   With the solver fixed, the decode at -36 dBm and ss (1.62 V, 0 C)
   still keeps WAKE high through the whole space, while tt meets the
   mid-bit window. Baseband runs of the schematic netlists of the bias
   block, biquad and comparator, as plain ngspice decks,
   with a 100 mV, 10 us step at DET_OUT (an ideal source below VREF with a
   1 us edge, in place of the detector; the tt rows kept the ss deck's
   high resistor and capacitor parameter files) show where it comes from:

   =========================  ============  ==============
   process, supply, temp      BQ_OUT peak   WAKE falls after
   =========================  ============  ==============
   tt, 1.8 V, 27 C            209 mV        4.3 us
   tt, 1.62 V, 27 C           211 mV        4.4 us
   tt, 1.8 V, 0 C             224 mV        4.3 us
   ss, 1.8 V, 0 C             242 mV        4.5 us
   ss, 1.62 V, 27 C           238 mV        4.7 us
   ss, 1.62 V, 0 C            383 mV        9.8 us
   =========================  ============  ==============

   Only the three together fail. The operating point of the same schematic
   deck at ss, 1.62 V and 0 C
   shows why: VREF rises from 0.72 to 0.83 V (two lvt diodes), and each gm
   cell's tail node sits one pair source-gate drop (0.36 V) and one diode
   degeneration drop (0.38 V) above it, at 1.57 V, so the pfet tails have
   50 mV across them against 0.6 V at tt and run in triode. The biquad's
   small-signal loop (``biquad_stb``) barely moves, but its large-signal
   range collapses, BQ_OUT runs up to the comparator's input clamp and
   recovers slowly. The fix needs about 0.15 V more headroom at ss: a VREF
   that does not rise at the slow cold corner, a gm cell with one source-gate
   drop fewer in its stack, or both. Holding VREF at 0.65 V in the same ss
   run (an ideal source on VREF, as a diagnostic only) brings the fall for
   the 100 mV step back to 4.5 us, but a 150 mV step, near the mark's step
   at ss, still falls 6.1 us after it ends, and a 300 mV step 7.1 us: a
   large BQ_OUT swing also recovers slowly, which is what holds
   ``decode_strong`` at tt as well. In the baseband run at tt with a 300 mV
   step, BQ_OUT sits at the comparator's input clamp (about +330 mV) to the
   end of the mark and then falls at about 80 mV/us, near a gm cell's output
   current into C1, so the time to reach the falling threshold is set by
   how high the clamp lets BQ_OUT go (about +500 mV at ss, 0 C).

   The fast corner misses the other end of the window: there the mark step
   is smallest, BQ_OUT swings about 159 mV, and WAKE rises 5.07 us into the
   mark (5.1 to 5.7 us over the mismatch samples; ``decode_weak`` at ff in
   the CI run of commit 9589af0), after mid-bit, against the 80 mV rising
   threshold. The offset budget asks only that the falling
   threshold clear 11.8 mV, so lower thresholds are open to the design, but
   they speed the rise at ff at the cost of a later fall at tt and ss.

   Fix: the reference ladder keeps VREF at 0.65 V at ss, 0 C, and the
   second cut of the biquad has one source-gate drop fewer in every cell,
   so the least gm tail voltage at ss, 0 C and 1.62 V is 242 mV with VREF
   held at 0.70 V (own row ``gm_headroom``). The thresholds come from the
   ladder, and the smaller Rd CL and the biquad's faster upper edge move
   both ends of the window (see the sections on the ladder, the detector
   retune and the second cut).


Biquad and comparator, second cut
---------------------------------

The second cut replaces the eight doublet cells and the width-ratio
comparator. The biquad has three transconductors of one lvt source-gate drop
each, so every tail keeps at least 150 mV at ss, 0 C and 1.62 V with VREF at
0.70 V, and the comparator takes both thresholds from the reference ladder.
The biquad and comparator hold 33 transistors (7 in gm_in, 6 each in gm_q and
gm and 14 in the comparator), against about 150 in the first cut.

==========  ==================================  =================================
cell        role                                sizing
==========  ==================================  =================================
gm_in       input, REF side mirrored into OUT,  tail 8 x IB1, a 4 x IB1 source
            DET_OUT side drained to VSS         into OUT, pair W 8 L 2, 0.12 Mohm
                                                of poly in each leg
gm_q        damping of OUT against V2, which    tail 5 x IB2, pair of three W 2
            closes the integrator loop too      L 1 units, 4.35 Mohm of poly in
                                                each leg, 0.5 pF MIM on its
                                                mirror node
gm          integrator from OUT into C2         tail IB3 / 3, pair W 1 L 16
C1, C2      OUT and V2 capacitance              MIM 4.6 by 4.6 um, MIM 50 by 50
comparator  NMOS lvt pair on a PMOS mirror,     tail 8 x IB, second stage 2 x IB,
            lvt PMOS second stage, inverter,    pair W 2 L 8, switches of
            INX switched between INR and INF    minimum size, 0.1 pF on INX
==========  ==================================  =================================

The transfer is -(gm_in/C1) s / (s^2 + s gm_q/C1 + gm_q gm_a/(C1 C2)), so
the upper edge is gm_q/C1, the lower edge gm_a/C2 and the midband gain
gm_in/gm_q. Only gm's offset reaches BQ_OUT at DC, since the other cells'
offsets only move V2. gm_in is degenerated lightly for its third harmonic
(see "Supply steps and the biquad's linearity"). Its saturated current over
gm_q is the BQ_OUT clamp, and its input devices never carry the output, so a
strong mark leaves no node to recover. gm_q is degenerated by poly because it
must stay linear to the clamp, which is about twice gm_in's linear range. The 0.5 pF on
gm_q's mirror node delays the mirrored half of its current, which gives the
upper edge a slight peak and makes BQ_OUT settle faster for the same edge.

The comparator's input pair and mirror are the only sources of its offset,
and both thresholds use the same pair. A PMOS switch passes INR to INX while
OUT is low and an NMOS switch passes INF while OUT is high. Both gates are on
OUT, so INX is never left floating. The second stage is an lvt PMOS, which
trips with Y close to VDD, so WAKE falls within 0.5 us of BQ_OUT crossing the
falling threshold. The rising delay is longer, 1.0 to 1.5 us, and the pattern
leaves room for it.

Thresholds and offsets
   ``offset`` at tt, plain ngspice with seeds 1 to 120, gives a sigma of
   3.58 mV for BQ_OUT's idle offset (mean -1.3 mV) and 2.40 mV for the
   comparator's error at its falling trip (mean +3.6 mV; +6.6 mV at the
   rising one), and 4.22 mV for the falling trip above BQ_OUT's idle level,
   both together. The falling tap is 44 mV above VREF at tt (RTHF L 428),
   three times that sigma plus 31 mV, because a higher falling threshold
   shortens the fall after a strong mark. The rising tap is 56 mV (RTHR
   L 117), so the 62 mV step at ff peaks at 2.1 times it. The comparator's
   mean error comes from its second stage tripping far from the first
   stage's balance point, and the taps are chosen with it in place.

The figures below come from ``biquad_stb``, ``biquad_hd3``, ``headroom``,
``comparator_delay`` and ``comparator_dc``, and from ``mark_baseband`` and
``pattern_baseband`` (``signoff sim`` at each corner, schematic, the bias
block with the 7 and 10 nA legs and the L 428 and 117 taps).

========================================  ================  ================  ================
figure                                    tt                ss                ff
========================================  ================  ================  ================
midband gain                              6.6 dB            7.2 dB            5.8 dB
lower and upper edge                      0.66, 182 kHz     0.59, 181 kHz     0.75, 194 kHz
integrator loop phase margin              89.6 deg          89.7 deg          89.7 deg
HD3 at 188 mV peak to peak                -35.4 dBc         -35.7 dBc         -35.0 dBc
least tail voltage, VREF 0.70 V           585 mV            242 mV            960 mV
comparator delay at 20 mV, rise and fall  1.20, 0.48 us     1.03, 0.52 us     1.49, 0.44 us
comparator supply, WAKE low and high      121, 98 nA        126, 104 nA       117, 95 nA
WAKE after a 62 mV mark, rise and fall    2.86, 2.51 us     2.81, 2.71 us     2.96, 2.16 us
WAKE falls after a 116 mV mark            3.16 us           3.46 us           2.76 us
WAKE falls after the 0.3 V mark           4.01 us           4.46 us           3.46 us
BQ_OUT peak at 62 mV over the rising tap  2.06              2.01              2.11
BQ_OUT clamp over the rising tap          3.79              3.54              4.08
pattern: errors, latest rise and fall     0, 3.82, 3.64 us  0, 3.70, 4.00 us  0, 4.04, 3.20 us
========================================  ================  ================  ================

The pattern row sweeps the step from 60 to 136 mV, 0.8 times the smallest
and 1.25 times the largest -36 dBm step at DET_OUT in the whole chain with the
extracted detector (102.2, 108.7 and 75.5 mV at tt, ss and ff, the sign-off
``decode_weak`` decks run as plain ngspice with the step printed). Its
smallest window margin is 41, 44 and 34 mV.

V2 moves by 2 to 4 mV during a 10 us strong mark, the normal droop of the
lower edge, and BQ_OUT leaves the clamp as soon as DET_OUT comes back within
about 80 mV of VREF.

The whole chain (``decode_weak`` and ``decode_strong``, extracted detector and
OTA, the bias block as committed, nominal devices) decodes at every corner.
After its bit starts, WAKE rises 1.45, 1.35 and 1.72 us and falls 3.03, 3.23
and 2.50 us at -36 dBm, and rises 0.95, 0.86 and 1.08 us and falls 3.65, 3.88
and 3.19 us at -10 dBm (tt, ss, ff). The four mismatch samples of
``decode_weak`` at each corner (signoff's decks run as plain ngspice with the
mismatch switch on and seeds 1 to 4) all decode, with WAKE rising 1.24 to
2.02 us and falling 2.40 to 3.42 us after its bit starts. ``decode_weak`` at
tt took 4.4 CPU minutes, a mismatch sample 4.6 to 5.1, and ``decode_strong``
at tt 7.5.

Recovery after a strong mark
   WAKE's fall after a -10 dBm mark is the sum of three terms: the hold,
   until DET_OUT is back within 80 mV of VREF and gm_in leaves
   saturation; BQ_OUT's fall from its clamp to the falling reference; and
   the comparator's delay. From ``decode_strong`` at each corner (the
   sign-off decks with the extracted detector and OTA, run as plain ngspice
   with DET_OUT, BQ_OUT, VTHF and WAKE written out):

   ======  ============  ======  ===============  ==========  =====
   corner  BQ_OUT clamp  hold    BQ_OUT to VTHF   comparator  total
   ======  ============  ======  ===============  ==========  =====
   tt      215 mV        0.70    2.03             0.43        3.15
   ss      219 mV        0.93    1.97             0.44        3.34
   ff      205 mV        0.45    1.98             0.38        2.81
   ======  ============  ======  ===============  ==========  =====

   Times are in us after the mark's end, against 4.5 us at mid-bit. The
   hold scales with Rd CL, and the fall from the clamp with the upper edge
   of the biquad and the clamp's height over VTHF.

Failures met in the second cut
   With L 1 input devices, gm_in's two drains at different voltages (VSS and
   the mirror diode) left a 12 % current imbalance, which parked V2 25 mV
   below VREF. L 2 (W 8) brought V2 within 16 mV.

   The BQ_OUT clamp of 2 to 3 times the rising threshold cannot be met together
   with the smallest ff mark peaking at twice the threshold. The lvt pair's
   slope factor is about 1.7, so its tanh reaches only 0.55 of its saturated
   current at a 62 mV step at 70 C, while the two limits need 0.67. A clamp
   pair referred to a ladder tap was tried in a static model and pulled the
   62 mV peak down by 20 to 30 %, so none is used: the clamp is gm_in's
   saturated current and stands at 3.5 to 4.1 times the rising tap.

   Two more attempts at the clamp were run on the committed design with one
   change each (``mark_baseband`` and ``pattern_baseband``, ``signoff sim``
   at tt, ss and ff, schematic, neither kept):

   =================================  ==================  ====================  ====================
   attempt                            clamp over VTHR     62 mV peak over VTHR  strong fall, pattern
   =================================  ==================  ====================  ====================
   as committed                       3.79, 3.54, 4.08    2.06, 2.01, 2.11      4.01, 4.46, 3.46 us
   gm_in tail and source 0.8 times    4.01, 4.05, 4.06    2.16, 2.25, 2.10      4.01, 4.61, 3.46 us
   rising tap 69 mV (RTHR L 250)      3.05, 2.85, 3.28    1.65, 1.62, 1.70      latest rise 4.48,
                                                                                4.34, 4.76 us
   =================================  ==================  ====================  ====================

   A smaller gm_in lowers gm_q's share of the swing as well and raises the
   ratio, and a higher rising tap brings the clamp near 3 times only by
   giving up the ff mark's margin and WAKE's rise within 4.5 us. With the
   static model of a tap-referred clamp these are three recorded attempts,
   and the clamp row stays open with the committed design.

   The poly legs of gm_q carry capacitance that makes its current lead, which
   acts as 27 to 55 fF at OUT from ff to ss and spread the upper edge over
   1.5 times. Their bodies on TAIL and a smaller pair narrow the spread. C1
   was at first partly a PMOS gate near threshold, whose capacitance fell
   where the poly's rose and held the edge at 181 to 194 kHz, but that gate
   referred BQ_OUT to VDD, and C1 is now a MIM alone (see "Supply steps and
   the biquad's linearity").

   With both hysteresis switches driven so that INX floated for a moment, the
   NMOS switch's channel charge pulled INX down by about 15 mV as WAKE fell,
   and WAKE toggled three times at the falling threshold. Both switch gates
   are now on OUT, complementary, with 0.1 pF on INX. The PMOS switch first
   had its bulk on VDD and barely conducted at low VREF, so INX sat 8 mV
   above INR; its bulk is now on INR.

   pfet_01v8_lvt pairs match about half as well as nfet_01v8_lvt pairs of the
   same area (5.4 against 2.5 mV sigma of the gate-voltage difference at
   8 um2 and 10 nA, 40 seeds) and level off near 2 mV above about 30 um2, so
   the comparator's pair is NMOS. A symmetric output stage with three
   mirrors was either slow (0.8 to 1 us at 3 mV sigma) or offset (6 to 9 mV)
   and gave way to the single mirror and lvt second stage.

   The bias block on main sinks 9.9 nA at IBQ1 to IBQ5 and 13.8 nA at IBC at
   code 01 (operating point, tt), 1.4 times the interface's 7 and 10 nA,
   since its L 20 legs are mirrored from an L 4 master. The biquad's gain
   grows with its currents, because gm_q is set mostly by the poly, so with
   those currents and the chosen taps the clamp reaches 4.5 to 5.1 times the
   rising tap. With the committed ladder taps of 37 and 21 mV as well, the
   strong mark falls 4.71, 5.46 and 3.96 us after its end at tt, ss and ff
   (``mark_baseband``), and ``pattern_baseband`` misses one bit at ss. The
   output legs are now five units (QO1 to QO3) and the comparator's leg
   W 0.72 (MNO3), the taps L 428 and 117, and the unused IBQ4 and IBQ5 legs
   are gone; ``mark_baseband`` and ``pattern_baseband`` on the committed
   bias block then give the figures of the table above. For the same reason TRIM[3:2]
   now moves the gain (4.4 dB at code 00, 10.3 dB at code 11, tt) and the
   lower edge (0.46 to 1.19 kHz) more than the upper edge (133 to 188 kHz).

The Python model
----------------

``biowur/model`` carries the records that an RF transient cannot: the
eight-bit pattern at every offset, every input power and modulating
frequency. Its stages are the equations of the blocks, and every parameter is
read at the corner from block simulations on the corner's header and cell
netlist (``characterise.py``, the detector and OTA extracted):

==================  ==============================================  =========================================
stage               equation                                        block simulation
==================  ==============================================  =========================================
match               A = G Vm - abs(Z) I1(A)                         AC of the whole front end at the carrier
                                                                    (G), AC impedance at SRC (Z)
detector            ID (I0(A/U) - 1), U from the rectified current  carrier transients of MN1 with its gate
                    of the smallest carrier run, the larger runs    and drain held, 10 to 320 mV; DC law of
                    between their amplitudes                        MN1 against its source voltage
DET_OUT             CL dV/dt = load(V) - (rectified - loop)         DET_OUT held and swept (Rd, load, clamp),
                                                                    AC band edges for CL and the loop's pole
loop                d(loop)/dt = -k f_ota(DET_OUT - VREF)           OTA's DC transfer, k from the lower edge
biquad              C1 dBQ/dt = f_in + f_q - g_o (BQ - idle),       DC transfers of gm_in, gm_q and gm; AC of
                    C2 dV2/dt = f_a                                 the biquad loaded by the comparator
comparator          trips, delay against overdrive integrated as    slow ramp; steps of 5 to 200 mV
                    1/delay from the crossing                       overdrive
offset              3 sigma of the falling trip above BQ_OUT's      100 mismatch samples (seeds 1 to 100) of
                    idle level, either sign                         the bias block, biquad and comparator
noise               (S_w + S_f / f) abs(Z(f))^2 at BQ_OUT           ``.noise`` of the chain from its blocks
==================  ==============================================  =========================================

The clamps are not separate elements: DET_OUT's is the load curve, which runs
to 400 uA drawn, and BQ_OUT's is gm_in's saturated current against gm_q.

Failures met while building the model, each with its fix:

False operating points of the block decks
   With RFIN left floating the bias block settled with VREF at 0.34 V
   instead of 0.59 V (tt), and with DET_OUT free and VG held the first point
   of a current sweep settled with DET_OUT near 20 mV. Every deck that
   builds the chain from its blocks now ends RFIN in 50 ohm, DET_OUT's load
   is measured with DET_OUT held by a source and swept, and each deck prints
   VREF, which must agree with the loop's operating point within 1 mV.

The DC law misses part of the rectification
   The cycle average of MN1's DC law gave a -40 dBm DET_OUT step 8 to 12 %
   under the transistors'. Carrier transients of MN1 alone, gate and drain
   held, rectify 2 % more than the DC law at 10 mV and 18 % more at 320 mV,
   because N1 carries a carrier swing of its own. The detector stage now
   takes the carrier runs.

A strong mark broke the first DET_OUT step
   The first model stepped DET_OUT by one linearised implicit step per
   10 ns, which at a -10 dBm keying edge overshot to about -2.3 V, and it
   let MN1's rectified current grow without bound, since the match's gain
   was a small-signal figure. DET_OUT now takes four Newton iterations of
   backward Euler a step, and the match's gain is reduced by the drop that
   MN1's own carrier current makes across the impedance at SRC (671 ohm at
   tt). At -10 dBm the model's WAKE falls 2.83 us after the mark against
   3.15 us on transistors (tt, study run against ``decode_strong``).

The comparator loads BQ_OUT
   Fitted to the biquad's AC response without the comparator, the model's
   BQ_OUT rose and fell ahead of the transistors'. The comparator's input
   adds to C1, so the biquad's AC run now has the comparator on BQ_OUT (its
   upper edge moves from 210 to 181 kHz at tt).

A slow ramp makes the comparator chatter at ss
   On a 0.12 mV/us ramp the comparator's output toggled three times within
   1.2 us as it rose at ss (the rising edge of INX's switch settles slower
   than the output), so the first falling crossing read as the rising trip.
   The model's comparator deck, ``comparator_dc`` and ``offset`` read the
   falling trip only after the ramp has turned. BQ_OUT moves at tens
   of mV/us through a threshold in every mark, where no chatter was seen in
   the decode benches.

Offset samples need their own VREF
   The ladder's mismatch moves VREF by up to 50 mV between samples, so a
   ramp from the nominal VREF started above the rising trip of some samples.
   The offset deck's ramp now rides on the sample's VREF.

Agreement
   In the CI run of 86ea931 (``model_gain``, detector and OTA extracted) the
   model reads 0.70, 0.11 and 1.45 dB under the transistors on conversion
   gain at -40 dBm, and WAKE 0.13 to 0.27 us early after the -36 dBm mark
   (tt, ss, ff). At ff the transient's SRC swings 16.1 mV against the
   15.3 mV that the AC gain gives (a 3 us study cut at -40 dBm with the
   sign-off solver settings), and ``make sens-check`` found those settings
   reading the ff signal 1.16 dB high against a halved step
   (doc/sens_check.rst). Most of the ff difference is therefore the
   transistor run's time step rather than the model.

Pattern on transistors against the model
   At 5ff8e79 ``make pattern-transistors`` ran 10011101 at -36 dBm through
   the whole chain at tt (92 us, 20.5 CPU minutes, detector and OTA
   extracted), and ``make pattern-compare`` ran the model on the parameters
   of ``model_pattern`` at tt and compared the two. Both now take ``CORNER``
   and ``POWER``, and doc/pattern_compare.rst keeps a section for each.
   In that run model and transistors decoded every bit and the trailing
   space. The model's window margins on BQ_OUT lay 3.8 mV below to 0.1 mV
   above the transistors' (the smallest, 68.2 mV against 67.4 mV in the
   space after the first mark, bit 1), and its WAKE edges came 0.22 to
   0.27 us early. Through the run of three marks the
   margin falls about 7 mV a bit (112.6, 105.5 and 98.2 mV on transistors),
   which is the high-pass droop, and BQ_OUT undershoots its idle level
   afterwards, so the space that follows has 97 mV of margin.

Agreement run within its budget
   The agreement transient held two 10 us marks, -40 dBm for the gain and
   -36 dBm for WAKE's timing, and took 11.3 to 13.5 CPU minutes a corner in
   CI (8 cores loaded) against the plan's 8 minutes for a whole-chain RF run.
   The carrier's 20 ps steps cost nearly all of it, while a space runs at
   the 1 ns cap. BQ_OUT peaks 3.4 to 4.1 us into a -40 dBm mark and is within
   2 % of that 3.5 us in, and WAKE rises 1.9 to 2.3 us into a -36 dBm mark,
   so both marks now last 3.5 us with 5 us spaces (19 us in all). The gain
   stays at -40 dBm, where ``model_agreement`` reads it, rather than moving
   both figures to one mark at -38 dBm. Each corner was timed with one
   worker, alone on its core
   (``/usr/bin/time taskset -c N signoff sim signoff/biowur.toml model_gain``,
   detector and OTA extracted):

   ======  ==========  =================================  =========  ========
   corner  marks (us)  run                                CPU (min)  wall
   ======  ==========  =================================  =========  ========
   tt      5           ba06537                            6.92       6 min 56
   ff      5           ba06537                            8.01       8 min 1
   tt      3.5         cb797b0                            6.04       6 min 3
   ff      3.5         cb797b0's marks, ba06537's model   6.24       6 min 14
   ss      3.5         f7c4b14                            6.51       6 min 31
   tt      3.5         f7c4b14                            5.55       5 min 33
   ff      3.5         371b7d3                            5.69       5 min 41
   ======  ==========  =================================  =========  ========

   The model's block decks take 2.2 minutes of each. ba06537 is the merge of
   main before these changes, whose 5 us marks had already halved the CI
   figure. ``model_agreement`` and ``model_timing`` stay met (next note).

WAKE ahead of the transistors after a strong mark
   In the agreement runs of ba06537 the model's WAKE rose 0.11 us and fell
   0.15 us before the transistors' at tt, and fell 0.14 us early at ff, and
   on the pattern at tt (5ff8e79) every edge came 0.22 to 0.27 us early.
   Driving the schematic biquad with the transistors' own DET_OUT from the
   tt agreement run gave their BQ_OUT within 2.0 mV, and driving the
   comparator alone with their BQ_OUT gave their WAKE within 2 ns. The
   model's biquad on the same DET_OUT peaked 192 mV above VREF against
   178 mV and crossed the falling trip 0.15 us early, so most of the lead
   was the biquad.

   gm_q's mirror node carries a 0.5 pF MIM, which puts its pole near 1.1 us,
   and both mirrors run in weak inversion, where a pole moves inversely with
   the diode's current. A -36 dBm mark raises gm_q's diode current by about
   60 % and drops gm_in's to about a quarter, so gm_q damps the rise sooner
   and gm_in's output lags longer after the mark. The model held both poles
   at the values fitted to the small-signal response. Each pole now scales
   with its diode's current, which follows from the cell's output current
   and the current of gm_in's fixed source or gm_q's tail (35.5 nA at tt),
   read in the cells deck. On the same DET_OUT this alone brings the
   model's peak to 184 mV and its falling-trip crossing to 0.08 us early.

   The comparator stage accounts for the rest. Integrating the step delays
   over a 75 mV/us ramp rises 0.07 us early and falls 0.06 us late against
   the comparator alone at tt. It is left as it is.

   The agreement runs, model against the extracted core, before and after
   (92c70d3 holds both model changes, this one and the next note's):

   ======  ========================  ==========  ==========  =========
   corner  run                       error (dB)  rise (us)   fall (us)
   ======  ========================  ==========  ==========  =========
   tt      ba06537                   0.08        -0.114      -0.146
   ff      ba06537                   0.59        -0.019      -0.137
   tt      f7c4b14 (92c70d3 model)   0.09        -0.056      -0.083
   ff      371b7d3 (92c70d3 model)   0.78        +0.027      -0.102
   ss      f7c4b14 (92c70d3 model)   0.19        -0.090      -0.052
   ======  ========================  ==========  ==========  =========

   At ff the model's step is smaller than the transient's (BQ_OUT swings
   141 mV against 150 mV after the -36 dBm mark), which is the transient's
   time step reading ff high (``sens_step``). Rerun on the same record with
   the model's input 0.5 dB higher, which brings its peak to 138 mV against
   134 mV, the ff fall reads 0.03 us early and the rise 0.09 us early. The
   ff fall of 0.102 us, just over the 0.1 us aimed at, is therefore the
   input rather than the biquad or the comparator.

   On the whole pattern at -36 dBm and tt, run again on transistors after
   the merge (``make pattern-transistors``, about 28 CPU minutes) and
   compared at 2ca3f46 (``make pattern-compare``, doc/pattern_compare.rst),
   the model's WAKE edges come 0.03 to 0.09 us early, against 0.22 to
   0.27 us before, and its fall after the first mark 0.09 us early (2.21 us
   against 2.30 us). Its mid-bit levels lie 2.8 mV below to 1.1 mV above the
   transistors'.

BQ_OUT at the clamp
   The cells deck of 9e1957d measures gm_in's and gm_q's currents against
   their own output as well as their input, so the model has the cells'
   compression near the clamp, but it still read BQ_OUT high in strong
   marks at ff. Driving the schematic biquad and the model's biquad
   with the same DET_OUT (the model's own at -20 dBm, ff, 380 mV below VREF
   in a mark) showed why: the residual conductance g_o, the fitted
   small-signal conductance less the cells' own slopes, is -3.8 nS at ff,
   and carried on linearly over a 230 mV excursion it added about 0.9 nA at
   BQ_OUT. g_o mends only the chord slope of the cells' 50 mV output grid
   near idle, so it is now held beyond one grid step. On that drive the
   model's mid-bit levels in the marks moved from 4.9 to 7.4 mV above the
   schematic's to within 1.9 mV (both on the cells deck of the ff agreement
   run with 3.5 us marks), and at -36 dBm and tt its peak from 184 mV to 181 mV
   against the transistors' 177 mV. On the whole chain,
   10011101 at -20 dBm and ff on transistors (``make pattern-transistors
   CORNER=ff POWER=-20``, 46 CPU minutes, detector and OTA extracted) holds
   BQ_OUT 212 to 233 mV above VREF at mid-mark, and the model at 8fc7d27
   (``make pattern-compare CORNER=ff POWER=-20``,
   doc/pattern_compare.rst) lies 3.6 mV below to 1.4 mV above it at every
   mid-bit, with WAKE's edges 0.03 us early to 0.07 us late.

Three-sigma step and offset together
   ``id_spread`` now holds MN1's current to a sigma of at most 3 % (2.47 to
   2.63 % extracted), so the -36 dBm step lies within 0.91 to 1.09 of its
   nominal at 3 sigma. ``model_pattern`` decodes the pattern with each of
   the three step factors (0.91, 1 and 1.09) against each offset (0 and 3
   sigma of either sign), nine runs a corner. After the merge of main and
   both model changes it decodes all nine at ss and ff (f7c4b14 and
   8fc7d27). The smallest window margin is 67.2 mV at ss and 20.3 mV at ff,
   the ff one with the small step and the offset low (sigma 4.20 and
   4.28 mV).
   ``pattern_baseband`` steps DET_OUT by 60 to 136 mV against the
   3-sigma-low ff step of 68.7 mV and the 3-sigma-high ss step of 118.5 mV
   (the extracted chain's steps at 6ea118f, scaled by 0.91 and 1.09).
   Its offset sigma was 4.2 mV, under the 4.314 mV of the offset bench's
   100 samples at tt, so it is now 4.4 mV (shifts of 13.2 mV). At 8fc7d27 it
   decodes every run with margins of 40.8, 44.6 and 34.1 mV (tt, ss, ff,
   schematic), and with the C1 fault applied by hand it still reads 90 bit
   errors at tt. ``model_pattern`` at tt (2ca3f46, the run of ``make
   pattern-compare``) decodes all nine with a smallest margin of 60.1 mV.

Datasheet runs
   ``make datasheet-runs`` (doc/datasheet_runs.rst, extracted) found the
   match detuned at ss and ff: \|S11| at 2.45 GHz is -19.0, -9.4 and
   -11.0 dB, with peak gain at 2.508, 2.378 and 2.656 GHz, since Cs and the
   pad-side capacitance move with the passive corner. The gain at 2.45 GHz
   stays within 0.5 dB of tt, so nothing was changed; centring tt at
   2.45 GHz would recover about 0.5 dB at the corners. The coil's loss takes
   88 to 98 % of the available power and 0.66 to 0.76 % reaches the
   detector, as a match that works by its resonant voltage gain must. MN1's
   idle current from that run's transient is 189.1, 185.1 and 196.9 nA,
   against 187 to 191 nA from the earlier operating points quoted above; the
   figures of merit at those densities are unchanged (91 to 93 % and 72 to
   77 % of their plateaus). The bias block is the largest noise source at
   BQ_OUT (29 to 37 % of the noise power), its IBD output mirror ahead of
   MN1, so that mirror is the first lever on sensitivity. While building the
   runs, ngspice refused ``meas`` on a noise plot, so spot densities are read
   from a data file, and the per-device noise summary is written to a file,
   because signoff would read each of its lines as a figure.

Margins at three sigma: MN1's current
   MN1's idle current is the load less VREF/Rd, so it carried the relative
   error of both chains about twice over: 40 mismatch samples of the front
   end's operating point (``id_spread``, schematic, ff) gave 195.8 nA with a
   sigma of 15.8 nA (8.1 %), VREF 26.8 mV sigma and the OTA offset 8.5 mV.
   The cause was device area in the mirrors, in weak and moderate inversion
   (gm/ID 21 in the IREF mirror, 12.6 in the load): MNM and MNO1 were W 1
   L 4, MNS was W 1 L 20 mirrored off the L 4 master, so that its ratio moved
   with the corner, and MPD was a single W 1 L 10 finger. Three cuts were
   run, each over the same 40 seeds:

   1. IREF mirror, MNS and the VREF pair at W 4 L 16 (bias only): 4.3 % at
      ff, VREF sigma 8.9 mV. The L 16 master moved every L 20 leg to 0.57
      of its current, so those legs were widened to W 5 (W 3.97 for the
      comparator leg) and MPB trimmed, which holds every bias output within
      1 % of its old value at tt.
   2. MPD and MP1 fingers at W 2 L 20 as well, redrawn: 3.0 % on the
      schematic but 3.24 to 3.34 % with the detector extracted, where MP1 is
      seven separately mismatched fingers. Lifting only the load fingers'
      multiplier to 4 in that netlist took the figure to 2.6 %, so MPD's one
      finger was the largest remaining term.
   3. The master at eight units and MNO1 at eight (IBD 100 nA), MPD at two
      fingers on either side of MP1's middle one, MNO1 W 4.12 to bring the
      mean back to the old operating point: 2.56, 2.63 and 2.47 % at tt, ss
      and ff with the detector and OTA extracted (means 193.1, 195.6 and
      191.5 nA). What remains is the OTA offset (about 2.2 nA through Rd),
      the load fingers and, in smaller part, VREF.
   4. The cascode in the VREF leg (see "Supply steps and the biquad's
      linearity") raised the figure to 3.06, 3.17 and 2.95 %. A fit of each
      sample's current on its VREF and OTA offset left 2.2 to 2.3 %
      unexplained. The operating point showed the cause. VBNC was 0.55 V,
      so every cascoded leg's mirror device (MNM, MNO1 to MNO3, the biquad
      legs) sat at only 82 mV of drain voltage, and MNS at 70 mV. In weak
      inversion that is the edge of triode, where the current changes by
      about 2.8 % per mV of the cascode's gate-source mismatch. VBNC now
      comes from two L 19 diodes in series (MNB, MNB1), with MPB halved to
      13 nA. It sits at 0.61 V and puts every leg at about 140 mV, where
      the sensitivity is about 0.2 % per mV. MNSC is W 8 so that MNS sits
      at the same 140 mV, and MNS is W 4.09 to hold VREF at 593 mV at tt.
      L 20 for the diodes failed the operating point at ss, where it lies
      on a model bin's edge. The figure is 2.69, 2.74 and 2.65 % at tt, ss
      and ff, with means of 192.6, 192.5 and 192.7 nA (047479b, detector
      and OTA extracted). The fit attributes 1.0 to 1.2 % to VREF (sigma
      6.0 to 8.7 mV) and 1.5 to 1.8 % to the OTA offset (sigma 10.7 to
      11.0 mV, or 3 nA through Rd), and leaves 1.5 to 1.8 %. The OTA's
      input pair is now the largest single term. VREF runs 536, 593 and
      643 mV at ff, tt and ss, where it was 545, 591 and 628 mV, because
      MNS no longer gains current from its drain voltage at the fast corner.

   The supply power rose from 1.84 to 1.96 uW at tt (``power``, extracted),
   mostly the second 50 nA of IBD. VREF no longer moves with the corner's
   L 4 to L 20 mismatch, so it sits 29 mV higher at ff (545 against 516 mV)
   and within 2 mV of its old value at tt. The detector stays DRC and LVS
   clean with SRC unchanged (``signoff run signoff/core.toml``).

A quieter chain
   The larger mirrors cut the bias block's share of the noise power at
   BQ_OUT from 36.4 to 10.9 % at tt (``noise_breakdown``, extracted,
   ee418e6), and the total from 1546 to 1305 uV rms. MN1 and MN2 then made
   26.6 % of it, against the 50 % that the plan asks. The load (30.3 %) and
   the biquad (30.3 %) made most of the rest. The load carries 1.9 times ID
   because Rd returns to VSS, and its fingers sit at gm/ID 12.7, so their
   channel noise alone is close to MN1's.

   The gate filter's MOS gate (see "Supply steps and the biquad's
   linearity") lowered the filter's corner from about 2.5 to 0.9 kHz. With
   the bias legs deeper in saturation, the figures at tt became 1219 uV in
   all, with the pair at 31.9 %, the load at 24.1 %, the bias block at
   4.1 % and the biquad at 37.9 % (``noise_breakdown``, 047479b,
   extracted). Most of the biquad's share comes from the NMOS mirrors M3
   and M4 of gm_in and gm_q, from channel and flicker noise alike. A third
   attempt, on the schematic only and not kept, lengthened those mirrors
   four times (gm_in's to L 8, gm_q's to L 16). The pair's share rose to
   36.1 % and the biquad's fell to 30.2 %. The total stayed at 1221 uV,
   because the mirrors' slower pole raised the gain of the noise ahead of
   them. The fall after a -10 dBm mark became 4.61 us at ss, against
   4.5 us, and HD3 -35.3 dBc at ff. The next levers are source
   degeneration of MP1 and MPD, and a biquad mirror whose gm falls without
   a pole near the band. Both need the detector or the biquad redesigned,
   which is not done yet (pending entry ``noise_pair_share``).

Supply steps and the biquad's linearity
---------------------------------------

C1 is a MIM of 4.6 by 4.6 um from BQ_OUT to VSS, about 46 fF at tt, 54 fF
with high passives and 38 fF with low ones. It replaces a 4 by 4 um MIM in
parallel with a pfet_01v8 gate (W 3.5, L 2) whose other side was VDD, so
that no capacitor on a signal node refers to VDD any more. The MIM's value
follows the passive corner while the gate's followed the transistors', so
the upper edge now spreads from 191 kHz at ss to 226 kHz at ff (210 kHz at
tt; biquad_stb, branch supply, schematic) where it was 181 to 194 kHz. The
size is set by the slow corner. A MIM of 6.3 by 6.3 um kept the tt edge at
180 kHz but put ss at 153 kHz, and the fall after a -10 dBm mark became
4.81 us against 4.5 us (mark_baseband, ss, schematic); 4.6 um gives 4.41 us.
Every other capacitor to VDD is on a bias node: the detector's MP1 gate
filter (CPF) and MP2 cascode gate (CPC), and the OTA tail's gate in the bias
block (CVBPO). The drains of PMOS devices on signal nodes (gm_in's MS on
BQ_OUT, MP2 on DET_OUT) still have their junctions in wells on VDD, which
are small and unavoidable.

Supply step
   The ``supply_step`` bench steps VDD by 100 mV with 100 ns edges on the
   idle front end (bias block, match, detector, OTA, biquad and comparator,
   no carrier), and back down after 1 ms. BQ_OUT's largest excursion from
   idle is 24.5, 28.4 and 19.5 mV at tt, ss and ff (branch supply, detector
   and OTA extracted), against at most 10 mV, and WAKE stays low. It is
   not met. With C1 on VSS the biquad alone, driven at IN by an ideal VREF
   with ideal bias currents, moves 2.6 mV at tt, so nearly all of the
   excursion enters at DET_OUT: VDD up by 100 mV lifts DET_OUT 8.6 mV above
   VREF for tens of microseconds and the biquad inverts and amplifies it.
   Splitting the supplies of the blocks in a probe deck (tt, schematic
   detector, 14.6 mV there) traced it to the load mirror. MP1's gate filter
   is a chain of eight NMOS devices with their gates on VDD, and as VDD
   rises their channels' depletion charge to the substrate is drawn partly
   through CPF, so MP1's source-gate voltage grows by about 0.4 mV and its
   current by about 0.5 %. The probes changed the schematic detector only
   and are not committed:

   =======================================================  ==================
   probe (tt, schematic detector)                           BQ_OUT excursion
   =======================================================  ==================
   as built                                                 14.6 mV
   chain replaced by an ideal 3 Mohm resistor               0.8 mV
   chain replaced by res_high_po_0p35, L 4400, body on VDD   0.8 mV
   CPF doubled in area (113 by 113 um)                      7.6 mV
   CPF split in two, half at the chain's midpoint            13.9 mV
   a PMOS gate of 27 pF (W 160, L 20) beside CPF            6.7 mV
   2 pF to VDD at the chain's first node                    12.4 mV
   =======================================================  ==================

   None of these brought the extracted detector under 10 mV at every
   corner at an area near the old one. The chain measured 4.35 Mohm at tt.

   The mend went in four steps, each run on ``supply_step`` with the
   detector and OTA extracted. A further probe deck gave every block its own
   supply and stepped one at a time, which showed how much each block
   contributes.

   1. The chain is now a res_high_po_0p35 of L 4400 um (RPF, 4.0 Mohm) in
      an n-well on VDD, drawn with the kit's n-well guard ring. The well
      is its third terminal, so the resistor's charge follows the supply.
      The result was 17.4 mV at tt. Extraction left 43.8 fF from VBPF to
      the substrate, mostly MP1's 214 um gate line and the metal4 bars to
      CPF's top plates. With that capacitance moved to VDD in the netlist,
      the probe read 8.1 mV.
   2. The row's n-well was carried under MP1's gate line, and CPF's VDD
      plate was carried under the metal4 bars (29 fF left). A MOS gate
      (MCF, pfet_01v8 W 288 L 19 in three rows) was drawn under CPF. It
      adds 31 pF to VDD at tt, so VBPF's 29 fF to the substrate now moves
      MP1's gate by about 0.07 mV on a 100 mV step. The filter's corner
      moved from about 2.5 kHz to about 0.9 kHz. The three rows keep every
      p-diffusion within the kit's 15 um latch-up reach of its n-tap ring.
      One row 75 um tall failed LU.3.
   3. The split supplies, run before MCF went in, gave 8.6 mV from the
      detector, 7.2 mV from the biquad and 5.8 mV from the bias block. In each gm cell the IB diode's
      node has a few fF to VSS against its gates to VDD, so the tail and
      MS, the source into OUT, follow the step late. The mirror from M1 to
      OUT does not cancel this as fast as MS acts directly. A 2 pF MIM from
      IB to VDD in each cell (CIB, 32 by 32 um) brought the biquad's share
      to 1.9 mV. Removing MS's drain junction to its well changed it by
      only 0.4 mV.
   4. The bias block's share was VREF. MNS had no cascode, so its drain
      sat on MPM's diode and took the step, and VREF moved 5.3 mV at tt.
      MNS now has a cascode (MNSC, nfet_01v8_lvt W 8 L 1). Its gate is on
      IREF and not on VBNC, because MNS is the path that starts VBNC at
      power-up. A first version with MNSC at W 1 left MNS at 70 mV of drain
      voltage, in weak-inversion triode, which raised id_spread to 3.06,
      3.17 and 2.95 %. "Margins at three sigma: MN1's current" says how
      that was mended.

   Failures on the way. RPF's first placement put its IBD riser across the
   IBDC bar to CPC, which LVS reported as IBD and IBDC shorted, and its VDD
   via beside CPC's top plate broke the MIM's via2 spacing (capm.8). RPF
   moved 20 um east and its VDD tie above CPC. A version of MNSC with its
   gate on VBNC closes a loop with no start-up path of its own (VBNC comes
   from MPM's current, which MNS carries), so it needed a start-up device
   from VDD to VBNC, gated by IREF. It was dropped for a gate on IREF,
   which is high until the master conducts and needs no such device. That
   version was not judged on its own, because the L 20 diodes tried at the
   same time failed the operating point at ss.

   ``supply_step`` now reads 3.86, 3.97 and 3.76 mV at tt, ss and ff, and
   WAKE stays low. Startup takes 5.63, 6.30 and 3.74 ms. These figures come
   from 047479b with the detector and OTA extracted. ``signoff run
   signoff/core.toml`` passes DRC, LVS, SRC and the fault with the redrawn
   detector.

Third harmonic
   gm_in made nearly all of the biquad's HD3: with gm_in replaced by a
   linear transconductance the rest of the biquad gives -45.6 dBc at tt.
   Each leg of gm_in's pair now has 0.12 Mohm of poly (res_high_po_0p35,
   L 120), and gm_q's tail is 5 x IB2 instead of 6, which gives back the gain
   that the degeneration takes and 7 nA of supply current. HD3 is -37.2,
   -37.2 and -36.9 dBc at tt, ss and ff (biquad_hd3, branch supply,
   schematic), where it was -34.8, -35.1 and -34.2 dBc with a 5.1 um MIM C1
and the cells unchanged.
   A wider linear range raises BQ_OUT's clamp against the taps, so the
   clamp ratio of ``bq_clamp`` moves from 3.54, 3.80 and 4.15 to 3.91, 4.27
   and 4.66 at ss, tt and ff, and the fall after a -10 dBm mark is 4.41,
   3.71 and 3.11 us (mark_baseband, schematic). The attempts on the way, all
   on the schematic:

   ==========================================  ==============  ===========  ==========
   gm_in and gm_q                              HD3 tt, ff      fall ss      gain tt
   ==========================================  ==============  ===========  ==========
   pair W 4 L 4                                -34.6, -34.3    4.36 us      5.85 dB
   0.3 Mohm legs                               -36.2, -35.6    4.26 us      5.11 dB
   0.2 Mohm legs, gm_q 4 x IB2, C1 4.8 um      -40.9, -41.4    4.76 us      7.52 dB
   0.2 Mohm legs, gm_q 5 x IB2, C1 5 um        -37.6, -37.3    4.46 us      6.43 dB
   0.12 Mohm legs, gm_q 5 x IB2, C1 5 um       -37.1, -36.8    4.51 us      6.88 dB
   0.12 Mohm legs, gm_q 5 x IB2, C1 4.6 um     -37.2, -36.9    4.41 us      7.00 dB
   ==========================================  ==============  ===========  ==========

   The 0.3 Mohm legs lost 1.7 dB of gain and the weakest mark peaked at only
   1.70 times the rising tap at ss. The committed design is the last row.

Fall after a mark that never rose
   ``mark_baseband`` read the fall as the first low WAKE after the mark, so a
   WAKE that never rose gave a fall of zero and met ``baseband_strong_fall``.
   The bench now prints a fall of 1e6 us when WAKE has not risen.

The C1 fault
   The planted fault draws C1 46 um square, which moves the upper edge to
   5.3 kHz. Of the short benches, ``pattern_baseband`` fails with it (91 bit
   errors at tt; in ``mark_baseband`` BQ_OUT peaks at most 1.04 times the
   rising tap and WAKE never rises), and ``baseband_strong_fall`` fails too since the
   bench change above. ``biquad_stability`` (82 degrees), ``biquad_hd3`` and
   ``gm_headroom`` stay met. The fault is aimed at ``pattern_baseband``,
   about 25 CPU seconds a corner, where it was aimed at ``pattern_model``.

Resistor segments and the RF run time
   Each straight segment of a drawn poly resistor is extracted as its own
   device, with its own heads and parasitic capacitances. RPF first went in
   as 45 segments of 98 um. With Rd's 38 segments of 92 um, one
   ``decode_weak`` transient at tt took 316 s on one core (6beeff2),
   against 276 s for b62c97e on the same machine, with the same 306
   thousand time points. RPF is now 23 segments of 191 um and Rd 20
   segments of 175 um. The run takes 280 s (0e8418c), each run alone on its
   core. The detector's bounding
   box grew from 78,900 to 106,100 um2, because both resistors are taller.
   VBPF's wiring to the substrate rose from 29 to 55 fF with the longer
   metal bars along RPF, and ``supply_step`` reads 3.65 to 4.39 mV (ss the
   highest). ``id_spread`` reads 2.69 to 2.87 %, the change coming from the
   new draw of Rd's segment mismatch. ``signoff run signoff/core.toml``
   passes.

VREF for the headroom row
   ``headroom`` held VREF at 0.70 V as the highest value that the ladder
   gives. That stopped being true once the crossings were run with the
   ladder's own VREF: on 333e7b7 the ladder gives 537, 594 and 645 mV at
   ff, tt and ss, 647 mV at ss with cold and high supply, and 717 mV at ff
   with high passives (``id_spread``, nominal devices, on the crossings
   configuration). The bench now holds VREF at 0.75 V, and the row reads
   614, 269 and 992 mV at tt, ss and ff (schematic), against 150 mV.
   The crossings run again on dd86e49 met every row. The ladder's higher
   VREF at ss (645 against 630 mV) leaves code 11 on the biquad 160.0 mV
   of gm_q tail at ss, where a7b50de gave 174.0 mV, and code 00 rejects
   100 Hz by 10.86 dB at ff, 70 C and 1.62 V, where it gave 11.07 dB. All 16
   whole-chain runs decode (doc/crossings.rst).

Crossings of the chain and the trim codes
-----------------------------------------

The study figures below come from scratch copies of the netlists of branch
crossings, edited one change at a time and run with ``signoff sim``. Two of
the changes were kept: the OTA trim weights in the bias block and the wider
gm_q pair with longer legs, both in commit a7b50de. Their figures come from
that commit. ``detector_ac`` runs with the detector and OTA extracted from
their layout and the other blocks schematic; the biquad benches are
schematic.

Falling trip read on the rising ramp
   ``comparator_dc`` took the first falling crossing after 60 us, which lies
   on the rising ramp whenever the output chatters there. At ff, 70 C and
   1.62 V its second mismatch sample chattered, and the bench read a falling
   trip of 56.41 mV and 0.03 mV of hysteresis. The bench now reads the
   falling trip after the ramp turns at 1060 us (45.07 mV and 11.37 mV for
   that sample, schematic, branch crossings). At tt, ss and ff the four
   samples read the same as before (at least 45.10, 48.20 and 42.14 mV).
   ``offset`` reads its falling trip after its ramp turns at 110 us in the
   same way, and its 100 samples at tt give the same 4.314 mV sigma.

Headroom at code 11 and the ladder's VREF
   ``headroom`` holds VREF at 0.70 V for its sign-off row at code 01. With
   ``vref_ladder=1`` the bench takes VREF from the bias block's ladder at the
   corner, and the crossings run sets it. At ss with low passives, code 11,
   that alone raised the least gm tail from 111 to 308 mV in the first
   crossings run. The worst case at code 11 is the ss corner (1.62 V, 0 C,
   high passives), where gm_q's tail carries 5 x IB2, 70 nA at code 11, all
   of it through one poly leg when BQ_OUT sits at the clamp. On commit
   e29d47f the ladder gives 0.630 V there and gm_q's tail keeps 126.0 mV
   (71.2 mV with VREF at 0.70 V), against 150 mV. Earlier, with the tail at
   6 x IB2, legs 3000 um long had given 175 mV but raised gm_q about 1.4
   times, and a tail device twice as wide had doubled the tail current
   through its mirror.

   The tail's voltage is BQ_OUT's other input (V2, near VREF) plus M1's VSG
   plus the leg's drop, so three changes that lower VSG were tried. The
   table gives code 11 at ss with the ladder's VREF and, at code 01, the
   rows that come nearest their limits:

   ====================================  ==========  ==========  ==========  ===========
   gm_q pair and legs                    code 11     HD3 at ff   strong      pattern
                                         at ss                   fall at ss  margin at ff
   ====================================  ==========  ==========  ==========  ===========
   one 2 um unit, 4300 um (e29d47f)      126.0 mV    -34.67 dBc  4.41 us     34.7 mV
   1. four units, 4300 um                191.1 mV    -33.67 dBc  4.46 us     28.9 mV
   2. one unit, body on the source       193.5 mV    -35.47 dBc              23.6 mV
   2. two units, body on the source      228.3 mV    -34.80 dBc              21.1 mV
   3. four units, 4600 um                167.5 mV    -35.99 dBc  4.66 us     32.8 mV
   3. three units, 4500 um               162.3 mV    -36.17 dBc  4.56 us     33.1 mV
   3. three units, 4400 um               170.1 mV    -36.01 dBc  4.51 us     31.8 mV
   3. three units, 4350 um               174.0 mV    -35.92 dBc  4.46 us     31.1 mV
   ====================================  ==========  ==========  ==========  ===========

   A wider pair lowers VSG by about n Vt ln(m) in weak inversion, but it also
   moves the pair deeper into weak inversion, so gm_q rises a few percent and
   its linear range narrows (attempt 1, on the schematic). With the body on
   its own source (attempt 2, study copy) the reverse body bias that the leg
   drop puts on the conducting device is gone, but so is the factor n that
   the body lends to the legs' degeneration. gm_q then rises about 1.1 to
   1.2 times (gain at fc 1.68 and 1.63 at ff, against 1.90), and the
   smallest ff mark peaks at 1.98 and 1.92 times the rising tap. Attempt 3
   (study copies) gives gm_q back with slightly longer legs. Every 100 um
   of leg costs 0.05 to 0.07 us of the fall after a strong mark at ss, whose
   row allows 4.5 us, so the pair is three units and the legs 4350 um long.
   The bench reads the fall on a 0.05 us grid. Attempt 2 was stopped after
   its ff run, so it has no fall at ss.

   On commit a7b50de the code-11 tail keeps 174.0 mV at ss, 110.5 mV with
   VREF held at 0.70 V, and at least 412.1 mV at tt, ff and the four
   crossings. Note that the ladder now gives 0.729 V at ff with high
   passives (e29d47f and a7b50de alike), above the 0.70 V that the sign-off
   row holds; the tail keeps 733.7 mV there at code 11. The short biquad
   benches at code 01 (schematic, gm_q as on e29d47f in a study copy of
   a7b50de's netlists, then a7b50de):

   =====================  ==============================  ==============================
   figure                 before, tt, ss, ff              a7b50de, tt, ss, ff
   =====================  ==============================  ==============================
   biquad_stb pm_deg      89.61, 89.74, 89.79             89.62, 89.74, 89.86
   biquad_hd3 hd3_dbc     -37.19, -37.26, -34.67          -36.89, -36.97, -35.92
   biquad gain at fc      2.07, 2.20, 1.90                2.05, 2.17, 1.84
   biquad upper edge      209.9, 190.5, 226.8 kHz         204.4, 185.2, 223.7 kHz
   headroom tail_mv       609.4, 267.6, 982.3             661.8, 317.1, 1039.6
   pattern_baseband       0 errors, 41.4, 45.2, 34.7 mV   0 errors, 40.1, 43.0, 31.1 mV
   mark fall_us_300       3.71, 4.41, 3.06 us             3.76, 4.46, 3.06 us
   mark peak_ratio_300    4.27, 3.96, 4.57                4.17, 3.88, 4.22
   =====================  ==============================  ==============================

   ``biquad_hd3`` at ff missed its stretch limit of -35 dBc on e29d47f and
   meets it now. ``bq_clamp`` stays on the pending list with the ratios
   above. ``supply_step`` at tt moves from 26.2 to 25.7 mV (detector and
   OTA extracted). Code 11 is a supported setting at every corner and
   crossing run.

Rejection at code 00
   With trim units of 1, 1 and 2 the OTA ran at code 00 on one unit, half its
   nominal current, and the loop's lower edge fell to 264 Hz at ff, 70 C and
   1.62 V, so the 100 Hz response was only 9.0 dB below 20 kHz. Three changes
   were tried on a study copy (rejection at ff, 70 C, 1.62 V and at ff with
   high passives, code 00, on the bias block before the mirrors were
   widened):

   ========================================  ===============  ==============================
   change                                    code 00          effect at codes 01 and 11
   ========================================  ===============  ==============================
   none                                      8.99, 10.01 dB
   OTA tail 0.52 um wide (0.42 um)           9.39, 10.37 dB   crosses a model bin, fL at ss,
                                                              0 C, 1.98 V halves
   OTA tail 10 um long (12 um)               10.45, 11.43 dB  fL 12 to 20 % higher at 01,
                                                              11 % at 11
   trim units 1.3, 0.7, 2 (1, 1, 2)          11.20, 12.16 dB  at most 0.54 dB at 01, 0.26 dB
                                                              at 11 (still 4 units)
   ========================================  ===============  ==============================

   The trim weights raise code 00 alone, so they are the mend. In the bias
   block MNT0 is now W 6.5 um and MNT1 W 3.5 um (both L 20 um) beside MNT2A
   and MNT2B at W 5 um. Code 00 gives 0.65 of the nominal current, code 10
   gives 1.65 and codes 01 and 11 keep theirs. The OTA's tail and its layout
   are unchanged. Note that W 6.5, 3.5 and 5 um lie in three different width
   bins of the model, so the currents follow the widths only roughly.

   ==========================  ======================  ======================
   detector_ac reject_db       e29d47f                 a7b50de
   ==========================  ======================  ======================
   tt, ss, ff, code 01         16.77, 21.71, 14.32 dB  16.86, 21.93, 14.27 dB
   ff, 70 C, 1.62 V, code 00   9.05 dB                 11.07 dB
   ff, high passives, code 00  10.31 dB                12.25 dB
   ss, cold and low RC, 00     16.25, 15.48 dB         19.09, 18.33 dB
   four crossings, code 11     19.53 to 27.46 dB       19.51 to 27.55 dB
   ==========================  ======================  ======================

   At code 00 the loop keeps 90.3 and 94.1 degrees of phase margin at the two
   ff crossings, and start-up at code 00 on both trims settles in 6.2, 7.0
   and 4.2 ms at tt, ss and ff and in 13.0 ms at ss with low passives
   (a7b50de's trim weights, gm_q as on e29d47f). The supply takes 1.944 uW
   at tt. doc/crossings.rst holds the whole block part on a7b50de.

The step's spread and a quieter chain
-------------------------------------

The study figures below come from scratch copies of the netlists of cc6f402
(detector and OTA extracted, the rest schematic), edited one change at a
time and run with ``signoff sim`` over the same 40 mismatch seeds at tt.

The weak mark's step at BQ_OUT
   ``id_spread`` held MN1's current within 2.8 % (sigma over mean), but the
   step that the comparator sees is MN1's current times the biquad's
   transimpedance, and the biquad's gain spread by 11.1 %, so the step spread
   by 11.8 %. The midband gain is gm_in over gm_q. gm_q is set by its poly
   legs, but gm_in runs in weak inversion, so its gm follows its tail current
   and its single-ended mirror M3/M4. Reading each sample's operating point
   showed where the spread came from: the mirror's output current spread by
   15.5 % (correlation 0.81 with the gain), the biquad group's bias current
   IBQ1 by 6.4 %, almost all from the W 1 L 4 PMOS pair MPQ/MPQO that turns
   the group's current around, gm_in's tail by 7.4 % and gm_q's by 9.6 %.
   The cuts, each on top of the one before:

   ================================================  =========  =========
   change                                            gain       step
   ================================================  =========  =========
   none                                              11.09 %    11.76 %
   MPQ/MPQO W 4 L 16, gm_in's diode, tail and        5.32 %     5.47 %
   source at L 16, gm_in's mirror W 4 L 8
   gm_q's diode and tail at L 16                     4.42 %     4.75 %
   gm_q's mirror W 4 L 16                            3.47 %     4.03 %
   gm_in's mirror back at W 1 L 2 with 3.0 Mohm      2.64 %     3.67 %
   of poly at each source
   ================================================  =========  =========

   The larger QN mirror (MNQD and its outputs) made no difference, since
   its spread was already under 2 %. Shifting gm_in's input by 10 mV moved
   the gain by under 1 %, so the OTA's offset, which moves gm_in's split,
   does not matter.

gm_in's mirror pole
   gm_in's mirror carries about 26 nA. At W 4 L 8 its gate capacitance put
   the pole near 400 kHz: in an AC run of gm_in alone at tt its
   transconductance at 200 kHz was 0.90 of its low-frequency value with
   31.5 degrees of phase, against 3.6 degrees as drawn. Poly degeneration
   keeps the small gate instead. With 3.0 Mohm (res_high_po_0p35, L 3000)
   at each source, gm R is about 2.3, the mirror's mismatch falls about
   3.3 times, and the phase at 200 kHz is 6.9 degrees (0.98 of the
   magnitude). 4.5 Mohm gained little more (gain 2.38 %).

The fall after a strong mark
   With gm_q's mirror at W 4 L 16 and its 0.5 pF MIM removed, the gates
   alone gave the old small-signal pole at tt, but the fall after a -10 dBm
   mark (``mark_baseband``, schematic, ss) took 4.66 us against 4.5 us. Each
   of the three groups of changes cost about 0.1 us. A smaller gm_q mirror
   (W 3 L 12) made it 4.86 us, and a 12 by 12 um MIM put back on the mirror
   node brought it to 4.46 us, so the delayed half of gm_q is what speeds
   the fall. C1 at 4.4 um gave 4.61 us and was not kept.

A quieter chain, second round
   After the mirrors above, MN1 and MN2 made 40.4 % of the noise power at
   BQ_OUT from 1 to 90 kHz at tt (``noise_breakdown``, detector and OTA
   extracted, 1123 uV in all). MP1's channel made 28.1 %, gm_q's mirror
   9.4 %, gm_in's mirror 5.7 % and the bias block 4.7 %. Poly at MP1's
   source, with 3.5 times as much at MPD's so that the mirror keeps its
   ratio, gave on the schematic at tt:

   =====================================  ==========  ===========
   MP1's source resistor (MPD 3.5 times)  pair share  1 to 90 kHz
   =====================================  ==========  ===========
   none                                   40.1 %      1118 uV
   300 um (0.33 Mohm)                     48.6 %      1015 uV
   400 um (0.44 Mohm)                     49.9 %      1002 uV
   500 um (0.55 Mohm)                     50.9 %      992 uV
   =====================================  ==========  ===========

   The resistor's own noise limits the gain, and each 100 um costs another
   36 mV of MP1's VSD, which is 0.33 V at ss with 400 um. gm_q's mirror then
   took the rest: 4.35 Mohm at each of its sources (gm R about 2) halves
   the mirror's noise, and with the gates' 0.5 pF it delays the mirrored
   half as the MIM did, so the MIM was removed again. Together with 400 um
   at MP1 the pair makes about 55 % at tt on the schematic (1008 uV). The
   fall after a -10 dBm mark stays at 4.46 us at ss. The peak of BQ_OUT in
   that mark rose to 4.15 times the rising tap at ss and 4.72 at ff
   (``bq_clamp``, from 3.75 and 4.21), because the slower mirror lets
   BQ_OUT overshoot further before gm_q catches up. MN1's current spread
   fell to 1.65 % (``id_spread``, schematic), because the degenerated load
   mirror matches better.

The supply's path after the mirrors
   With the chain above (7e45f59) ``supply_step`` moves BQ_OUT 5.76, 6.00
   and 5.39 mV at tt, ss and ff, against 3.81, 4.39 and 3.65 mV on
   0e8418c, and BQ_OUT over VDD peaks at -25.6, -26.6 and -26.2 dB from 1
   to 90 kHz (``supply_rejection``), against the -27.9, -27.2 and -29.5 dB
   of the review's runs on cc6f402. A scratch copy of 7e45f59 with gm_q's
   schematic of cc6f402 put back, run with ``signoff sim`` at tt (detector
   and OTA extracted), gave -27.8 dB and 4.57 mV against -25.6 dB and
   5.67 mV for 7e45f59 in the same setup, so gm_q's degenerated mirror is
   most of the change; the path inside gm_q was not traced further. The
   row keeps 4 mV to its limit at the worst corner
   and WAKE stays low, and the datasheet states the ripple that equals the
   noise, so the mirror was kept for its noise and its spread.

The drift bench's start
   In its first runs one sample at ss read BQ_OUT's idle level 1 mV off.
   The operating point had left the comparator's latch halfway, with WAKE
   near 0.7 V, and its fall a few microseconds into the run kicked VREF by
   almost 1 mV, which took a millisecond to settle. The bench now holds
   WAKE low through the operating point (``.ic``) and reads the idle level before the ramp starts.

The sensitivity check's build
   ``make sens-check`` first failed at once on 7e45f59 with no layout of
   the detector, because its target asked for the netlists alone while
   the sensitivity bench reads the extracted core; a run of ``make
   noise-record`` beside it was rebuilding the layout at that moment. The
   target now asks for the layout too.

The comparator on noise
   ``make noise-record`` (doc/noise_record.rst, 7e45f59) feeds the
   comparator a 4 ms record shaped like BQ_OUT's whole band at tt (1501 uV
   rms). With the rising reference 2 sigma above idle and no hysteresis the
   ideal slicer crosses 157 times, the transistors wake 24 times and the
   model's comparator not once, since it restarts its delay at every
   crossing back and the noise rarely stays above the trip for a whole
   delay. A candidate comparator with a first-stage state (a rise with tau
   1.00 us, the table's delays within 6 %) wakes 21 times on the same
   record. With the ladder's hysteresis all three wake at most once. The
   model's comparator is therefore optimistic for noise that hovers about
   a trip, and a false-wake rate taken from it would be too low; the
   candidate is the one to carry a calibrated threshold's error rates. It
   is not yet the model's comparator, since the pattern rows were signed
   off with the present one.

A pole ahead of the slicer in the calibrated mode
   The same document weighs a first-order pole between BQ_OUT and the
   comparator, switched in by MODE 1 alone, in the model at tt. A 100 kHz
   pole takes the whole band's noise from 1501 to 1095 uV and the band's
   from 1014 to 914 uV, and with the rising trip 3 sigma of the slicer's
   noise above idle the SNR of a -48 dBm mark rises 3.10 dB. It costs
   WAKE's delay: at -48 dBm WAKE rises 4.44 us after the mark starts (3.31
   without the pole) and falls 5.52 us after it ends (3.04 us), which is
   beyond the half bit of 5 us at which the decoder reads the next space.
   A 150 kHz pole gains 2.10 dB with a rise of 4.14 us and a fall of 4.61
   us, inside the half bit. The comparator's own first stage (159 kHz in
   the candidate) already filters part of the band: through it the noise
   is 1229 uV without a pole, and the pole's gain there is 1.80 dB at
   100 kHz and 1.10 dB at 150 kHz. So the calibrated mode should limit the
   band, with a pole near 150 kHz that only MODE 1 switches in (worth 1.1
   to 2.1 dB, against about 1.6 us more fall), and the address step
   should build it with the candidate comparator and check the fall at
   ss, where the chain is slowest. The specification's mode keeps no pole,
   so every row of the specification stands as signed off.

gm_q's tail at code 11
   The block part of ``make crossings`` on cfdc465 (doc/crossings.rst) found
   gm_q's tail at 144.8 mV at ss with TRIM[3:2] at 11 and the ladder's
   VREF, against the 150 mV that ``gm_headroom`` asks at code 01 (160.0 mV
   on dd86e49). The tail node follows BQ_OUT's highest level plus the
   pair's source-gate voltage, and BQ_OUT's DC clamp at that code now sits
   435 mV above VREF, against 403 mV on dd86e49. It rose with the biquad's
   changes of 0057512 (the degenerated mirrors and the longer diodes and
   tails), as ``bq_clamp`` did; which of them moved it was not traced. Every other
   corner and crossing keeps at least 392 mV at code 11. The tail's PMOS
   is in weak inversion and stays saturated above about four thermal
   voltages, 94 mV at 0 C, so the biquad still works at its clamp, but the
   row's margin is not kept at that code and corner. Not mended in this
   step: a lower clamp, which ``bq_clamp`` also asks for, is the fix, and
   a wider gm_q pair (a smaller source-gate voltage) the other lever. The
   sign-off row covers code 01 and stays met; the datasheet states the
   code-11 figure.

The CI budget after the quieter chain
   The two-core run of ``.ci/run`` on cfdc465 took 74 min 6 s and 147.1 CPU
   minutes (time(1)), 148.1 minutes of run times under build/signoff,
   against 139.8 CPU minutes on 0e8418c and the 140 of the plan. The RF
   transients grew: ``decode_weak`` from 67.6 to 74.5 minutes for its 15
   runs, ``decode_strong`` from 22.4 to 23.2 and ``sens`` from 16.9 to 17.8,
   since the chain has more devices (the poly at MP1's and MPD's sources in
   18 segments, the degenerated mirrors). Two savings followed, neither of
   which changes a deck that a figure of the weak decode or the sensitivity
   comes from.

The strong decode's truncation tolerance
   At -10 dBm BQ_OUT sits at its clamp through the mark, and the decode
   reads only WAKE's level in its windows. The ``decode_strong`` decks of
   the CI run of cfdc465 were run again outside signoff with trtol 800 and
   2000 in place of 200, reltol 1e-5 and the 1 ns cap kept:

   =====  =======================  =======================  ======================
   trtol  WAKE rise tt/ss/ff (us)  WAKE fall tt/ss/ff (us)  swing tt/ss/ff (mV)
   =====  =======================  =======================  ======================
   200    1.395 1.382 1.496        3.055 3.478 2.580        308.9 310.7 282.3
   800    1.395 1.383 1.495        3.021 3.463 2.567        312.4 312.0 283.5
   2000   1.402 1.391 1.498        3.017 3.464 2.562        312.9 312.3 284.2
   =====  =======================  =======================  ======================

   trtol 800 moves the rise by about 0.001 us, the fall by at most 0.034
   us (earlier) and the swing by at most 1.2 %, while the fall keeps 1.5 us
   to the mid-bit at which the space is read. Run side by side on an idle
   machine at tt, trtol 200 took 7 min 42 s and trtol 800 4 min 11 s. The
   strong decode now runs at trtol 800; the weak decode and the sensitivity
   bench, whose figures rest on the small step, stay at 200.

Shared block simulations of the model
   ``model_pattern`` and ``model_gain`` ran the same block simulations at
   each corner, about 2 CPU minutes each. Within one signoff run the first
   of the two to take a lock keyed by a hash of the corner's header, the
   cell netlist and the model's deck templates now runs them into the run's
   own folder (build/signoff/NAME/model_blocks, emptied by signoff at every
   run), and the other reads the result; the offset samples run only for
   ``model_pattern``, and ``model_gain`` never sees them, so its figures do
   not depend on which ran first. ``signoff sim`` of both at tt gave the
   same parameters and the same figures as the CI run of cfdc465.

   With both savings the CI runs of 4ca8da8 took 124.7 CPU minutes on two
   cores (62 min 50 s wall, 125.9 minutes of run times) and 126.1 on six
   (21 min 58 s), and printed the figures of cfdc465 for every row but
   ``decode_strong``, whose figures are those of the trtol 800 column
   above. ``decode_strong`` fell from 23.2 to 13.8 minutes of run times and
   the two model benches from 25.1 to 20.1.
   The documents-only commit after it (974cfc4), run on all 8 cores with
   nothing else on the machine, printed the same figures but took 147.5
   CPU minutes (147.6 minutes of run times, 20 min 13 s wall): with every
   core busy each transient ran about 17 % slower (``decode_weak`` 85.1
   minutes against 70.0). So the budget holds on two and six cores and not
   on eight; the entry ``ci_budget`` stays open with its three attempts.
