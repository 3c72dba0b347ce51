Design review
=============

The plan was reviewed twice by reading, against the specification and its
locked rows, before any circuit was simulated. Each finding below was shown
with a worked case. The table gives the project's answer and the run or test
that now covers it. Severity follows the review: serious findings would have
missed a binding row, moderate ones cost margin.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A 30 kHz biquad with Q 0.7 passes edges, not levels, so in the pattern
       10011101 the third mark of a run sits below the idle level, and
       thresholds centred on idle leave the resting state undefined.
     - serious
     - Detector fL 0.66 to 1.5 kHz, biquad with real poles (Q 0.17 to 0.21,
       edges 1.4 and 50 to 57 kHz, gain 2), comparator thresholds built
       above the idle level.
     - ``loop_stb``, ``detector_ac``, ``biquad_stb``, the lead-in check of
       both decode benches, ``decode_mismatch``; ``pattern_model`` is not
       built yet
   * - 2
     - Rd returned to VREF sinks the in-band signal current from a node that
       the bias block feeds with 10 nA, so VREF sags with every mark.
     - serious
     - Rd returns to VSS and the PMOS load supplies ID plus VREF/Rd. VREF
       drives gates only.
     - ``decode_weak`` and ``decode_strong`` print ``vref_excursion_mv``
   * - 3
     - At -10 dBm DET_OUT falls to about 0 V and re-enters the biquad's
       range after the space is decided.
     - serious
     - Clamp transistor MCL from VDD, gate on VREF, holds DET_OUT about
       0.35 V below VREF. fH is 121 to 214 kHz over corners.
     - ``decode_strong`` at every corner, ``detector_ac`` prints fH
   * - 4
     - Only the OTA tail charges Cf at power-up, 27 to 42 ms against the
       20 ms row.
     - serious
     - Boost follower MB1 with level shift MB2 charges VG while DET_OUT is
       far above VG, and is off over the normal range.
     - ``startup`` at every corner
   * - 5
     - A weak-inversion input pair is linear to about 60 mV, so the biquad
       compresses the -40 dBm step and distorts at 200 mV.
     - serious
     - Multi-tanh doublet with diode degeneration in the gm cell, linear to
       about 150 mV at its input.
     - ``biquad_hd3`` (stretch); ``model_agreement`` is not built yet
   * - 6
     - Rd made as a transconductor clips below the -36 dBm mark current.
     - serious (if chosen)
     - Rd is a kit poly resistor (res_high_po_0p35, 3.48 Mohm at tt, L 3500).
     - ``decode_weak``
   * - 7
     - A 1:3 load mirror multiplies the reference branch's noise by 9.
     - moderate
     - The 1:7 load mirror gate is filtered by an NMOS triode chain of about
       5 Mohm and 12.8 pF, a corner near 2.5 kHz, rather than the planned
       100 Hz (see the design notes). The load runs in strong inversion.
     - ``sens``, whose ``.noise`` includes the bias block
   * - 8
     - Transients near -55 to -61 dBm measure signals below the solver's
       tolerance.
     - moderate
     - A transient at -52 dBm at reltol 1e-5, extrapolated to 12 dB along the
       square law, which ``make sens-check`` shows with a run 6 dB higher
       (2.000 to 2.007 dB per dB). Its step-halving run moves the signal by
       -0.39, -0.06 and -1.16 dB at tt, ss and ff with the trtol of 200 that
       the CI budget needs, above the 0.1 dB aim at tt and ff (pending entry
       ``sens_step``). The decode benches run at reltol 1e-5 too, since 1e-3
       let a solver error build up on VG (design notes).
     - ``make sens-check`` (doc/sens_check.rst)
   * - 9
     - Five mismatch samples at three corners exceed the CPU budget.
     - moderate
     - Four samples at each corner, faults aimed at AC, LVS and baseband rows only.
     - CI wall time in the README
   * - 10
     - Rd of 1.5 Mohm makes noise near 8 % of the detector's.
     - minor
     - Rd is 3.48 Mohm at tt (3.15 to 3.79 Mohm at ff and ss).
     - ``sens``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The decode rule accepts one crossing anywhere in the bit, so a WAKE
       edge nearly a whole bit late passes, and a mid-bit sampler would read
       a late space as a mark. The rule also cannot score repeated bits.
     - serious
     - Each bit has one sampling window, from mid-bit (5 us after the bit
       starts) to its end, in which WAKE must hold the bit's value, and WAKE
       must cross exactly once per change of bit. For a while the benches
       held only a window from 9 us, while a solver error made WAKE fall
       late (design notes); since that was fixed they hold the mid-bit
       window. Where WAKE still falls after mid-bit (at -10 dBm) the decode
       row stands open in the pending list with its fall time.
     - ``decode_weak`` and ``decode_strong`` (windows, lead-in and exactly
       two crossings); the model's pattern rule is not built yet
   * - 2
     - The threshold budget leaves out the offset of the biquad's gm_a cells,
       which sets BQ_OUT's idle level, so with 3 sigma of both offsets WAKE
       can stay high at idle after a faint mark.
     - serious
     - The biquad's output offset was measured (3.45 mV sigma, tt_mm seeds 1
       to 12) and the comparator's thresholds moved to about 80 and 57 mV,
       so that the falling threshold clears 3 sigma of the total
       (sqrt(1.9^2 + 3.45^2) = 3.9 mV sigma, 11.8 mV at 3 sigma).
     - own row ``idle_margin`` (falling threshold of each comparator mismatch
       sample against 3 sigma of the biquad's offset); the pattern with the
       total offset and a faint mark stands in ``pattern_model``, not built
       yet
   * - 3
     - Two high-pass edges in series make a long mark droop back to idle, so
       a slow bit rate or a long run of marks is lost, while the port table
       promises any rate up to 100 kb/s.
     - serious
     - The port table states 100 kb/s and runs of at most three marks as what
       is covered. The longest mark and lowest rate are to be stated from the
       model at the worst corner and offset.
     - ``make model-sweep`` for the lowest rate (50 kb/s at every corner,
       model); the longest mark is not stated, since the model overstates
       it (finding 8 of the margins step's review)

Review of the first cut
-----------------------

The first cut's netlists, benches, design notes and pending list were read
and their budgets worked through again, with a few study runs of the decode
deck, the poly resistor and the device sweep. Ten findings came back.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - CI took 573 CPU minutes; 24 whole-chain RF runs at about 20 ps a
       step during the carrier do not fit the 120-minute stop on a 2-core
       machine.
     - serious
     - A 1 ns step cap and trtol 200 (the carrier-on steps stay near 30 ps),
       one transient in the sensitivity bench, KLU after its noise
       analysis, and a biquad and comparator of 34 transistors instead of
       about 150. A 22 us ``decode_weak`` at tt went from 8.0 to 4.4 CPU
       minutes (plain ngspice runs of the sign-off deck, schematic) and takes
       about 4.4 on the extracted core in the CI run that the README records.
     - the CPU minutes of the last whole CI run in the README;
       ``make sens-check`` (doc/sens_check.rst), whose step check stands
       open as ``sens_step``
   * - 2
     - The -36 dBm swing at BQ_OUT spreads 2.35 times from ff to ss, so no
       ID Rd keeps the ss step inside the biquad's 150 mV input while ff
       stays above 80 mV.
     - serious
     - Most of the spread was the biquad losing its headroom at ss; the
       DET_OUT step itself spreads 1.44 times (102, 109 and 76 mV at tt, ss
       and ff, ``decode_weak`` decks with the extracted core). VREF
       now comes from a poly ladder, Rd is 3.5 Mohm, and the second biquad
       has one source-gate drop fewer and takes the largest step without
       losing a node.
     - ``decode_corners``, ``decode_mismatch``, own rows ``gm_headroom``
       and ``pattern_baseband``
   * - 3
     - In 10011101 the mark after the run of three follows a -62 mV
       undershoot and reaches only 27 mV by 3.3 us at ff, against a PTAT
       rising threshold near 91 mV there.
     - serious
     - Biquad edges 0.59 to 0.74 and 181 to 194 kHz (``biquad_stb``, CI
       run, schematic); both thresholds are
       the ladder current times a poly resistance above VREF, which does
       not rise with temperature.
     - own row ``pattern_baseband`` (steps of 60 to 136 mV, references at
       their value and 3 sigma either side); ``pattern_model`` waits for
       the model
   * - 4
     - After -10 dBm, hold, slew and comparator delay add to 4.3 us at best
       with Rd CL of 1.3 us and a 0.35 V DET_OUT clamp.
     - serious
     - Rd CL is now about 0.5 us and the input gm cell never carries the
       output, so it has nothing to recover. A 0.2 V DET_OUT clamp was
       found not to be possible: MN1 draws tens of microamperes on the
       negative source peaks (design notes, strong-mark clamp).
     - ``decode_strong``; own row ``baseband_strong_fall``
   * - 5
     - A model without the comparator's delay and the BQ_OUT clamp misses
       the timing at ff and the clipping at tt and ss.
     - serious
     - Not built yet; the model is to carry both.
     - ``model_agreement`` and its timing row (pending)
   * - 6
     - Start-up rests on the boost alone, and the bench runs code 01 only.
     - moderate
     - ``startup`` runs at code 00 in the crossings run.
     - doc/crossings.rst
   * - 7
     - The biquad's offset sigma came from 12 seeds.
     - moderate
     - Sigma from 120 seeds of the ``offset`` bench (4.2 mV for the
       falling trip above BQ_OUT's idle level), and the falling tap set
       from it.
     - own rows ``offset_sigma`` (100 samples) and ``idle_margin``
   * - 8
     - 60 fF on SRC costs 2.8 dB on the mark step.
     - moderate
     - The drawn SRC carries 2.6 fF of wiring (``signoff extract``), and
       Cs was tuned again against the extracted SRC (11.2 um, an AC study
       deck with the extracted detector).
     - ``sens`` on the extracted core
   * - 9
     - The notes put MN1 near the plateau of (d2ID/dVS2)/ID, and quote Rd at
       3.9 Mohm.
     - minor
     - The inversion level is stated at L 0.5 and at each corner (72 to 77
       % of that plateau); Rd is now 3.48 Mohm at tt in the kit's model.
     - design notes, inversion level
   * - 10
     - The xschem leaves are grids of devices joined by labels, so the
       topology cannot be read from the drawing.
     - moderate
     - Not done yet; the redraw keeps each netlist and is planned with the
       datasheet.
     - none yet

Review of the built front end
-----------------------------

The front end as it first met every row (detector and OTA extracted, model
and datasheet built) was run again from a clean clone, and every recorded
figure came out the same. The netlists were then read with their operating
points and with short runs of their own, and the model was run on cases it
had not been run on before. The table gives each finding, the project's
answer and the run that now covers it. Figures name their commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - MN1's current had a mismatch sigma of 9 % at ff, because it is the
       load's current less VREF/Rd, each from its own mismatched mirror.
       The weak-mark step scales with it, and four samples a corner could
       not show the low tail (a 55 mV step rose 4.44 us into the mark in
       ``pattern_baseband``, and a 50 mV step made a bit error).
     - serious
     - The mirrors were enlarged to W 4 L 16 and L 20, the load to W 2 L 20
       fingers with MPD on two fingers (ee418e6). VBNC was raised so that
       every mirror leg sits out of weak-inversion triode (047479b). Sigma
       is 2.79, 2.87 and 2.69 % at tt, ss and ff in the CI run of 0e8418c,
       detector and OTA extracted. ``pattern_baseband`` steps DET_OUT by 60 to 136 mV, each
       step with the references at 0 and 3 sigma of offset of either sign.
       That range covers the 3-sigma-low ff step and the 3-sigma-high ss
       step.
     - own row ``id_spread`` (40 samples at every corner);
       ``pattern_baseband``; ``pattern_model``
   * - 2
     - C1 was a MIM beside a pfet_01v8 gate referred to VDD, and a 100 mV
       VDD step lifted BQ_OUT 29 mV above idle at ff, against a rising tap
       49 mV above VREF.
     - serious
     - C1 is a MIM to VSS alone. The step then still moved BQ_OUT by 24.5
       to 28.4 mV. The cause was MP1's gate filter, whose NMOS chain drew
       depletion charge from the substrate, and the bias nodes of the gm
       cells and the VREF leg. The filter is now a poly resistor in an
       n-well on VDD with a MOS gate under CPF. Each gm cell's IB node has
       2 pF to VDD, and MNS has a cascode. The step moves BQ_OUT 3.81,
       4.39 and 3.65 mV at tt, ss and ff (CI run of 0e8418c, extracted),
       and WAKE stays low.
     - own rows ``supply_step`` and ``supply_step_wake`` at every corner
   * - 3
     - MN1 and MN2 made 19 to 20 % of BQ_OUT's noise power. MP1 ran at a
       gm/ID of 12.6 against its note's strong inversion, its gate filter
       sat near 2.5 kHz, and the bias block made 29 to 37 %.
     - moderate
     - Partly mended. With the larger mirrors, the filter's MOS gate (corner
       near 0.9 kHz) and the bias legs out of triode, the pair makes 31.9 %
       at tt and the bias block 4.1 % (047479b, extracted). The biquad's
       mirrors (37.9 %) and the load (24.1 %) remain. MP1's note now gives
       its gm/ID of 12.7. Three attempts are recorded in the design notes.
       Met in the next step (55.1 %, finding 3 of the review of the margins
       step).
     - noise breakdown in ``make datasheet-runs``; ``sens`` at every
       corner; own row ``noise_pair_share``
   * - 4
     - On a pattern at -30 dBm at ff the model's BQ_OUT at mid-bit read up
       to 37 mV high. The transistor biquad compresses about 200 mV above
       VREF, while the model's gm cells were characterised with their
       outputs held at VREF.
     - moderate
     - The cells are characterised in place against their output, and the
       residual conductance term, fitted near idle, stops growing beyond
       one 50 mV step of its grid. At -20 dBm with 10011101 at ff the
       model's mid-bit BQ_OUT lies 3.6 mV below to 1.4 mV above the
       transistors', whose BQ_OUT sits 212 to 233 mV above VREF at
       mid-mark (8fc7d27).
     - ``make pattern-compare CORNER=ff POWER=-20`` (doc/pattern_compare.rst)
   * - 5
     - The fixed taps sit about 28 times the noise rms above idle, so WAKE
       decodes one mark at tt only from between -42 and -40 dBm, 12 to
       15 dB above the 12 dB SNR point.
     - moderate, beyond the specification
     - The calibrated threshold and the address correlator are the next
       step. Meanwhile the datasheet states the decode threshold of one
       mark and of the pattern at each corner, with and without offset.
     - ``make model-sweep`` (doc/model_sweep.rst, "Decode threshold"); the
       datasheet, "Decode threshold"
   * - 6
     - The biquad's HD3 missed its stretch row at tt and ff, and was the gm
       cells' own, since a linear C1 left it unchanged.
     - minor
     - gm_in's pair has 0.12 Mohm of poly in each leg, and gm_q's tail is
       5 times IB2. HD3 is -36.9 to -35.9 dBc over the corners (schematic,
       with gm_q's pair later widened for code 11).
     - ``biquad_hd3``; ``baseband_strong_fall``
   * - 7
     - ``comparator_dc`` read the falling trip as the first fall after
       60 us, while the design notes said it was read after the ramp turns.
     - minor
     - The bench now reads the falling trip after the ramp turns at
       1060 us, and ``offset`` likewise after 110 us, as the notes say.
     - ``idle_margin``; ``offset_sigma``
   * - 8
     - The model's WAKE edges came 0.22 to 0.35 us before the transistors'
       at -36 dBm and above, so on a 100 kHz square wave at tt the model
       decoded where the transistors made a bit error.
     - moderate
     - The cause was gm_q's mirror node, whose 0.5 pF gives a pole near
       1.1 us that moves with the diode current in weak inversion. The model
       held it at its small-signal value, overshot and fell early. Each
       mirror pole now follows its diode current (cb797b0). In the
       agreement run of the CI run of 0e8418c the edges differ by -0.063
       and -0.080 us at tt, -0.092 and -0.055 us at ss and +0.022 and
       -0.090 us at ff (rise and fall), all within 0.1 us. On the pattern at
       -36 dBm and tt the edges come 0.03 to 0.09 us early (2ca3f46). The
       square wave was not run again on the transistors.
     - ``model_timing``; ``make pattern-compare``

Review of the margins step
--------------------------

The margins step as landed was run again from a clean clone of cc6f402,
where every recorded figure came out the same. The changed netlists were
read with their operating points and short runs of their own, and the model
was run on cases it had not been run on before. Two findings bear on the
address step, which sets its threshold in sigmas of the slicer's noise and
its address sensitivity at three sigma of gain. The table gives each
finding, the project's answer and the run that now covers it. Figures name
their commit; the CI run is that of cfdc465 recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The weak mark's step at BQ_OUT (MN1's idle current times the
       transimpedance from DET_OUT to BQ_OUT at 20 kHz) spread by 11.8,
       12.3 and 11.5 % (sigma over mean, 40 samples, tt, ss and ff), the
       biquad's gain alone by 11.1 to 11.6 %, while ``id_spread``,
       ``pattern_baseband`` and the model's step scales (0.91 to 1.09)
       assumed that the step scales with MN1's current alone. gm_in's
       mirror was W 1 L 2 in weak inversion and gm_q's W 1 L 4.
     - serious
     - gm_in's mirror keeps W 1 L 2 with 3.0 Mohm of poly at each source
       (gm R about 2.3, 6.9 degrees at 200 kHz where W 4 L 8 gave 31.5),
       gm_q's mirror is W 4 L 16 with 4.35 Mohm at each source, and the
       biquad's bias pair MPQ/MPQO and the cells' diodes and tails are at
       L 16 (0057512; design notes, "The step's spread and a quieter
       chain"). The step spreads by 2.61, 2.76 and 2.64 % in the
       CI run of cfdc465, detector and OTA extracted. ``pattern_baseband``
       covers 0.85 times the ff step to 1.15 times the ss step, and the
       model's pattern takes step scales 0.85, 1 and 1.15, each with 0 and
       3 sigma of offset of either sign.
     - own row ``step_spread`` (40 samples at every corner);
       ``pattern_baseband``; ``pattern_model``
   * - 2
     - The comparator sees 1.81, 1.80 and 1.75 mV rms of noise from 1 Hz to
       10 MHz, against the 1.20, 1.26 and 1.07 mV of the specification's
       band that the documents and the plan's margin used.
     - serious
     - The whole band is printed beside the band at every corner:
       1499, 1478 and 1443 uV rms from 1 Hz to 10 MHz against
       1014, 1066 and 909 uV from 1 to 90 kHz (``sens``, CI run
       of cfdc465). The model's noise is fitted from 1 Hz to 10 MHz at
       three sources (b9f296e) and held to ``.noise`` in three bands: its
       power is 0.98 to 1.00, 0.97 to 1.01 and 1.04 to 1.08 times that of
       ``.noise`` from 1 to 90 kHz, 90 kHz to 1 MHz and 1 to 10 MHz over the
       corners (CI run of cfdc465).
       ``make noise-record`` (doc/noise_record.rst, 7e45f59) feeds the
       comparator a seeded record of the whole band: the model's comparator
       woke 0 times where the transistors woke 24 (rising reference 2 sigma
       above idle, no hysteresis), so it is optimistic on noise, and a
       candidate with a first-stage state (21 wakes) is named for the
       address step. The design notes recommend a pole near 150 kHz that
       only the calibrated mode switches in (1.1 to 2.1 dB).
     - ``sens`` (``noise_wide_uv``) at every corner; own rows
       ``model_noise_band``, ``model_noise_mid`` and ``model_noise_high``;
       ``make noise-record``
   * - 3
     - MN1 and MN2 made 32 % of the in-band noise power; gm_in's mirror
       23.6 %, gm_q's 9.5 % and MP1's channel 24 %.
     - moderate
     - The mirrors of finding 1, then 0.44 Mohm of poly at MP1's source
       and 3.5 times as much at MPD's (VSD at ss still 0.33 V), and gm_q's
       mirror degenerated (0057512). The pair makes 55.1 % at tt
       (``noise_breakdown``, CI run of cfdc465, extracted); gm_in's mirror
       7.8 %, gm_q's 3.8 % and MP1's fingers 3.7 % (``make
       datasheet-runs`` on cfdc465). The power is 1.918 uW. The detector
       is drawn again with the two resistors.
     - own row ``noise_pair_share``; breakdown by device group in ``make
       datasheet-runs``; ``sens``
   * - 4
     - BQ_OUT's idle level less the comparator's trip moved about 1.4 mV
       from 0 to 70 C at tt, which a calibrated code must hold.
     - moderate
     - Recorded at every corner over mismatch seeds 1 to 20: from 0 to
       70 C the difference moves -1.30, -1.29 and -1.82 mV on average
       (-2.10 mV in the worst sample, ff), and from 1.62 to 1.98 V at most
       0.37 mV (``make datasheet-runs`` on cfdc465, extracted). The
       address step's margin takes it.
     - ``drift`` in ``make datasheet-runs``; datasheet, "Drift after
       calibration"
   * - 5
     - BQ_OUT over VDD peaked at -27.9, -27.2 and -29.5 dB in the band, and
       no document stated it.
     - moderate
     - The datasheet plots BQ_OUT over VDD from 10 Hz to 1 MHz at each
       corner and states the ripple that equals the band's noise: 19.3,
       22.7 and 18.6 mV rms at 89 kHz. The degenerated gm_q mirror made it
       worse, to -25.6, -26.6 and -26.2 dB (``make datasheet-runs`` on
       cfdc465; design notes, "The supply's path after the mirrors"), and
       ``supply_step`` rose to 5.67, 6.02 and 5.39 mV against
       its 10 mV limit; the mirror was kept for its noise and spread.
     - ``supply_rejection`` in ``make datasheet-runs``; ``supply_step``
   * - 6
     - The OTA's mirror was drawn ABAB, and the n-well strip under MP1's
       gate line ended under its last finger.
     - moderate
     - The mirror is drawn common-centroid, ABBA, and the well runs past
       MP1's last finger (0057512, doc/core_layout.png). The core passes
       DRC, LVS and its phase-margin row, and SRC carries 2.6 fF of drawn
       wiring (CI run of cfdc465).
     - ``signoff run signoff/core.toml``
   * - 7
     - ``id_spread`` read 2.79 % against 3 % over 40 samples, within its
       own sampling uncertainty of the limit.
     - minor
     - The degenerated load mirror brings it to 1.56, 1.60 and
       1.54 % (CI run of cfdc465), and ``step_spread`` holds the step
       that MN1's current enters.
     - ``id_spread``; ``step_spread``
   * - 8
     - Transistor runs contradicted the documents on the biquad's trim
       scaling, the longest mark at ff, WAKE during start-up and paired
       trim codes.
     - moderate
     - README and datasheet corrected, longest mark withdrawn.
     - runs outside CI, repeated by no bench
