Design notes
============

These notes record the choices behind the first cut of Biowur and every design
failure met on the way, with its cause and its fix. Figures name the run that
made them. All figures here come from schematic simulations in ngspice with the
kit's combined models unless a line says otherwise.

Inversion level of the detector
-------------------------------

``make fom DEV=nfet_01v8_lvt L=1`` sweeps the kit device at tt, 27 C and
VDS 0.9 V. Normalised to one square, it gives gm/ID of 26.8, 25.3 and 23.2 per
volt at 10, 30 and 100 nA, against a weak-inversion plateau of 29.6 per volt,
and gm/ID falls to 70 % of the plateau at about 300 nA per square.

MN1 (W 10 um in two fingers, L 0.5 um) carries about 190 nA at tt, which is
9.5 nA per square. That sits at about 90 % of the plateau, in weak inversion,
where the second-derivative figure of merit (d2ID/dVS2)/ID is near its
plateau of 1373 per square volt and the detector's conversion gain per unit
current is highest. The operating point of MN1 in the loop (``loop_stb``
circuit, tt) gives gm 4.9 uS at 190 nA, a gm/ID of 25.9 per volt. A higher
current density would buy bandwidth that the 100 kb/s keying does not need and
lose conversion gain per nanoampere.

Wire loads
----------

Every signal net of every leaf carries an estimated wire load to VSS of 1 fF
for each device terminal on the net (gate, drain, source, capacitor plate or
resistor end), with at least 2 fF. Bulk connections are not counted and supply
nets carry none. The loads are drawn as capacitors with the note "wire load" in
the schematics. A net made in ``spice/biquad.spice`` or ``spice/biowur.spice``
gets the same rule for the terminals at that level. Loads on cells that are
drawn and extracted are removed when the extraction replaces the schematic.

Failures and fixes
------------------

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
   RF transient shows VG creeping up by about 0.3 mV per microsecond while the
   carrier is on (tt, 40 ps step, more with 20 ps), which leaves DET_OUT tens
   of millivolts low after the mark, and the loop takes about 200 us to pull it
   back. The same detector with ideal bias sources and no biquad shows no such
   creep. Runs with the boost devices changed, with the OTA output removed and
   with zero-volt sources in series with every element on VG did not isolate
   the cause, so it is open. As a first step the comparator's thresholds were
   raised to about 80 and 57 mV (M1 38 and M1X 20 fingers), which lets WAKE
   fall 8.3 us after the mark at tt. The decode benches therefore hold the
   sampling window from 9 us after each bit starts, and the mid-bit target
   stands in the pending list.

Cascode gate filter in the detector
   While the creep above was chased, MN2's gate was given its own filter
   (about 100 kohm of poly and 0.8 pF) so that the carrier on MN1's drain does
   not reach the bias block's VBNC. It did not remove the creep in the runs
   that checked it, and it stays because it costs nothing at baseband.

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

Sign-off run on the limits file
   ``make test`` first ran ``signoff run`` on every file in signoff/,
   including the included limits file, which is not a configuration. It now
   skips files named ``*.limits.toml``.
