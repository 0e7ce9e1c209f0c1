Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked
concrete cases through it by arithmetic and reported the faults below, each with its failing case. A second reading
of the plan added three more cases (C1 to C3). Each case is kept here with its fix and the test or run that covers
it. "Not built yet" marks a covering part that does not exist in this release; every such part is also listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Top-plate sampling puts the input on C + Cp, but each bit moves the top plate by vref Ci/(C + Cp). With Cp at
       5 % of 3.2 pF, +0.8 V reads 20 LSB higher on transistors than on a model built from bit capacitances alone.
     - high
     - The model takes each bit's top-plate step measured in place, with Cp. Cp is held to 2 % of the array. The
       eight DC inputs stay within ±0.9 V.
     - ``adc_dc`` prints the measured gain and ``gain_error_pct`` (row ``top_plate_gain``). The model and
       ``model_agreement`` are not built yet.
   * - R2
     - Decisions 5 to 10 all fall below 0.05 V. An offset that moves 0.8 mV over the locked sweep and 0.5 mV more
       below it gives 0.67 LSB of DNL at codes 511 and 512 before the capacitor error.
     - high
     - Design target of 0.5 mV offset change over all ten decision common modes. The offset bench bisects at all of
       them, and the model takes the offset at each decision.
     - ``comparator_offset`` (``offset_change_mv`` and ``offset_change_all_mv``, row ``offset_all_decisions``). The
       model's DNL row is not built yet.
   * - R3
     - Neither switch distortion nor reference settling was a model parameter, so the SNDR row could pass on the
       model while the transistors miss.
     - medium
     - Every budget line stated, the switch targets -76 dBc, and the model applies the switch's measured sampling
       curve.
     - ``bootstrap_sine`` (row ``switch_distortion``). The model and the transistor sine record are not built yet.
   * - R4
     - The boost capacitor starts empty, so the first conversion after power-up reads about 727 instead of 942 and
       is flagged valid.
     - high
     - Reset forces the hold state so the boost capacitors charge, and valid stays low until the first complete
       conversion after release. No bench discards a conversion.
     - ``adc_dc`` judges every conversion after release, the first included, and fails when valid is low at a code.
       The logic's Icarus reset test is not built yet.
   * - C1
     - At ff and 125 C the off switch on a top plate near 0 V leaks. 20 nA over 250 ns on 3.27 pF is 0.8 LSB at
       codes 511 and 512, which the eight DC inputs and the model cannot see.
     - see below
     - Hold droop budgeted at 0.05 LSB over the 750 ns hold.
     - ``bootstrap_hold`` (row ``hold_droop``). The model's leakage term is not built yet.
   * - C2
     - Comparator noise had no common mode. Near ground the pair integrates faster, so noise measured at 0.5 V
       alone can read low.
     - see below
     - The noise bench runs at 0.5 V and at the last decision's common mode, each with its own integration time,
       and reports the worse.
     - ``comparator_noise``. Noise for each decision common mode in the model is not built yet.
   * - C3
     - The model samples through a static curve, so its SNDR cannot see input-dependent settling of the switch, and
       no test frequency was set.
     - see below
     - The test tone is set near 490 kHz. The switch's sampled error against input value and slope goes into the
       model.
     - ``bootstrap_sine`` at 484.4 kHz (coherent). The model's dynamic switch term is not built yet.
