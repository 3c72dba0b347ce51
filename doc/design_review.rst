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
     - Rd is a kit poly resistor (res_high_po_0p35, 3.9 Mohm at tt).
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
     - Transients at -52 and -46 dBm with reltol 1e-5 (1e-4 still moved
       the signal by 0.19 dB when the step was halved), the square-law slope
       printed, and the step-halving change printed: 0.06 to 0.14 dB over
       the corners (CI run of commit 9589af0, schematic), above the 0.1 dB aim at tt and ff (pending entry
       ``sens_step``). The decode benches run at reltol 1e-5 too, since 1e-3
       let a solver error build up on VG (design notes).
     - ``sens`` prints ``slope`` and ``step_change_db``
   * - 9
     - Five mismatch samples at three corners exceed the CPU budget.
     - moderate
     - Four samples at each corner, faults aimed at AC rows only.
     - CI wall time in the README
   * - 10
     - Rd of 1.5 Mohm makes noise near 8 % of the detector's.
     - minor
     - Rd is 3.9 Mohm at tt (3.4 to 4.5 Mohm over the resistor corners).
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
     - not built yet (pending entry ``long_marks``)
