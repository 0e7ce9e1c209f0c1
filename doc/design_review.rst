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
     - ``adc_dc`` prints the measured gain and ``gain_error_pct`` (row ``top_plate_gain``). Each bit's step
       shrinks by C/(C + Cp), so the codes per volt rise by 1 + Cp/C. The model's bench measures every step in
       place at its own corner and sample, and ``model_agreement`` compares it with the transistors at every
       corner. A pytest case moves +0.8 V from code 921 to 942 with a 5 % parasitic, as computed.
   * - R2
     - Decisions 5 to 10 all fall below 0.05 V. An offset that moves 0.8 mV over the locked sweep and 0.5 mV more
       below it gives 0.67 LSB of DNL at codes 511 and 512 before the capacitor error.
     - high
     - Design target of 0.5 mV offset change over all ten decision common modes. The offset bench bisects at all of
       them, and the model takes the offset at each decision.
     - ``comparator_offset`` (``offset_change_mv`` and ``offset_change_all_mv``, row ``offset_all_decisions``). The
       model takes the offset at each of the ten decision common modes, and its ``dnl`` row misses with it (case
       M4). A pytest case gives the computed DNL at codes 511 and 512 for a known offset step.
   * - R3
     - Neither switch distortion nor reference settling was a model parameter, so the SNDR row could pass on the
       model while the transistors miss.
     - medium
     - Every budget line stated, the switch targets -76 dBc, and the model applies the switch's measured sampling
       curve.
     - ``bootstrap_sine`` (row ``switch_distortion``), the model's ``sndr`` and ``sfdr`` rows with the switch's
       measured sampled error, and ``make sine``, a 64-conversion transistor record at tt whose SNDR the datasheet
       gives beside the model's.
   * - R4
     - The boost capacitor starts empty, so the first conversion after power-up reads about 727 instead of 942 and
       is flagged valid.
     - high
     - Reset forces the hold state so the boost capacitors charge, and valid stays low until the first complete
       conversion after release. No bench discards a conversion.
     - ``adc_dc`` judges every conversion after release, the first included, and fails when valid is low at a code.
       The Icarus reset test (row ``logic_reset``) and the self-checking bench, which asserts reset in both halves
       of every cycle of a conversion and judges the first conversion after each release (row ``logic_bench``).
   * - C1
     - At ff and 125 C the off switch on a top plate near 0 V leaks. 20 nA over 250 ns on 3.27 pF is 0.8 LSB at
       codes 511 and 512, which the eight DC inputs and the model cannot see. The case held: a single 8 um switch
       drooped 5.2 LSB over the hold at ff.
     - high
     - Hold droop budgeted at 0.05 LSB over the 750 ns hold. A series pair with its middle node grounded in hold
       brought it to 0.36 LSB. Lower needs the gate below its source in hold, which was not tried.
     - ``bootstrap_hold`` (row ``hold_droop``, unmet at ff, now with a sixth top at 0.25 V, case M2). The model
       integrates each side's measured leakage against its top plate and input along every hold.
   * - C2
     - Comparator noise had no common mode. Near ground the pair integrates faster, so noise measured at 0.5 V
       alone can read low. The case held: the estimate is 2 to 3 times worse at the last decision's common mode.
     - high
     - The noise bench runs at 0.5 V and at the last decision's common mode, each with its own integration time,
       and reports the worse.
     - ``comparator_noise`` (row ``noise``, met on the extracted layout). The model draws its noise from the
       estimate at each of the ten decision common modes, taken by the model's bench at its own corner.
   * - C3
     - The model samples through a static curve, so its SNDR cannot see input-dependent settling of the switch, and
       no test frequency was set.
     - medium
     - The test tone is set near 490 kHz. The switch's sampled error against input value and slope goes into the
       model.
     - ``bootstrap_sine`` at 484.4 kHz, coherent (row ``switch_distortion``, met). The model samples through a fit
       of the held error against input value and slope, from transistor runs with the 1 kohm source.
   * - D1
     - Found in design. Near 0 V common mode the PMOS StrongARM's input pair leaves saturation at about
       Vcm + abs(Vt) = 0.47 V on the integration nodes, where the latch PMOS only begin to conduct. A 5 mV
       threshold shift on one latch PMOS reads 0.5 mV at the input at 0.5 V but 6.3 mV at 10.8 mV.
     - high
     - None found in three sizing passes (pair and latch lengths, bulk connections, cancelling devices). A
       double-tail comparator, or a switching scheme that keeps the common mode away from ground, would change the
       plan and needs this review first.
     - ``comparator_offset`` (rows ``offset_vs_cm`` and ``offset_all_decisions``, unmet at every corner).
   * - D2
     - Found in design. The boosted gate, up to 2.1 V at ff, faced the substrate bulk of the switch devices for the
       whole track phase, 0.84 V over vdda, and the single protection device carried 1.57 V on the falling edge.
     - high
     - Devices on boosted nodes sit in isolated p-wells with their bulks on moving nodes, and the gate discharges
       through a stack of three devices. 124 to 135 mV over vdda remain, from the boost capacitor's bottom plate
       dipping below vss at turn-off.
     - ``bootstrap_stress`` (row ``device_stress``, unmet).

Changes to the plan
-------------------

Two changes were made during design. An independent review of both is reported below.

- The logic drives ``clkc_en`` instead of ``clkc``. The core makes ``clkc`` from the inverted clock with a kit
  clock gate (``sg13g2_lgcp_1``), whose latch is open while the clock is high, so the enable only moves on rising
  edges and the gated clock has no glitch.
- The sampling switch's devices on boosted nodes moved into isolated p-wells (case D2).

The review had the specification, the plan, the first review and a description of both changes. It worked the
clock gate by arithmetic and ran four short decks on the switch and its array (ff and ss, empty boost capacitor at
start, hold with a fixed bit pattern at 125 C against 27 C). It did not run the whole converter, the crossing corners
or any layout check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Clock gate. ``clkc_en`` settles about 0.3 ns after the rising edge while the gate's output is low and is
       stable for 31 ns before its latch closes, so exactly ten ``clkc`` pulses fall in cycles 4 to 13. No fault.
     - none
     - None needed. A release of reset in the high clock half is as deterministic as in the low half.
     - ``adc_dc`` at tt, ss and ff, and the logic's cosimulation test.
   * - V2
     - Hold along a real conversion at ff and 125 C. The grounded middle node puts the whole top-plate voltage on
       the off device, which leaks 44 to 60 nA at 0.9 to 1.0 V. A mid-scale input drifts +1.18 LSB by decision 10,
       so codes 511 and 512 go missing. ``bootstrap_hold`` held its tops at 10 mV and read 0.36 LSB.
     - high
     - ``bootstrap_hold`` now also holds tops at 0.5 V and 1.0 V (6.86 LSB at ff). A floating middle node cut the
       worst case to 1.48 LSB. A middle node that follows the top plate, or a gate below vss in hold, is still to
       try. The model needs leakage along the conversion's trajectory.
     - ``bootstrap_hold`` (row ``hold_droop``, unmet). The model integrates each side's measured leakage against its
       top plate and input along every hold.
   * - V3
     - Wells. No well junction conducts at ff or ss, at the edges or in start-up from an empty boost capacitor,
       which reaches full boost in the first track phase after four reset cycles.
     - none
     - None needed. LU.b could not be checked before layout.
     - ``bootstrap_stress`` prints the largest forward bias of the isolation wells.

Review of the first landing
---------------------------

A later review read the first landing as a designer reads it at a design review, with four measurements beside it
(a diagnosis of the comparator, a uniform scaling of it by 8 and 16, a run of the README on a fresh machine, and cases
for the extraction package that its authors had not seen). Its findings and what came of each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The latch PMOS threshold sets the comparator's offset change. Below 0.05 V the pair leaves saturation before
       the latch PMOS conduct, so a latch PMOS threshold refers about 10 times more strongly at 10.8 mV than at
       0.5 V. A uniform scale by 8 and 16 brought the worst of 8 samples only from 3.32 to 1.86 and 1.69 mV,
       because the kit draws length mismatch once per instance.
     - high
     - The comparator stays a PMOS-input StrongARM. Every matched device is a row of separate unit instances, as
       drawn, so each draws its own length and width mismatch. A threshold margin by length and bulk was tried and
       gave none (cases F2 to F4 below), so area and current went into the latch and the integration capacitance.
       The worst of 8 samples fell to 1.40 / 1.06 / 1.73 mV at tt / ss / ff on the extracted layout (CI run of
       6420334), still above 1.0 mV.
     - ``comparator_offset`` (rows ``offset_vs_cm`` and ``offset_all_decisions``, unmet after three recorded
       passes and listed). The offset-contributor table is kept in the notes with the command that made it.
   * - L2
     - The noise bench held the integration nodes with its own devices, whose level moved with the design, so four
       times the integration capacitance with four times the tail read higher instead of lower.
     - high
     - The noise estimate now holds dp and dn at the levels of a noiseless transient through elements that do not
       load them, weights each instant by the gain rate that the transient shows, and refers the sum through the
       gain at the end of integration. Four times the integration capacitance with four times the tail now lowers
       the estimate (0.55 to 0.37 mV at 0.5 V, 1.94 to 0.58 mV at 10.8 mV).
     - ``comparator_noise`` (row ``noise``, met on the extracted layout at 0.40 mV worst). The check against
       sigma^2 = 4kT gamma/(C A) is recorded in the note on the noise estimate.
   * - L3
     - In the converter the kick during the first nanosecond of evaluation runs from +0.56 to -0.56 LSB with the
       input, and three of 80 decisions went against the settled residue. The kickback bench held two equal plates
       and read after reset (0.0017 LSB).
     - medium
     - The kickback and decision benches sample 3.27 pF arrays through the real switch behind 1 kohm, at the
       top-plate levels of a real conversion, and the kick is read during integration. The new bench reads the old
       comparator at 0.61 LSB and the unit-device one at 2.36 LSB at tt, worst at decision 1 with 0.45 V between
       the sides, where the larger pair kicks harder. At the last decision it is 0.007 LSB.
     - ``comparator_kickback`` (stretch row ``kickback``, missed and printed). The model takes the kick against
       both plate voltages, and against the array's bit pattern (case M1), and ``model_agreement`` checks it.
   * - L4
     - The extraction package missed an ngspice error line after a blank line (a failed meas), took nan and inf in
       the decision reader, kept the last of a figure printed twice, and passed files cut inside their last number.
     - medium
     - One strict reader (``sar10_extract.ngspice``) for error lines, numbers and column files, used by every bench
       script. An error line is matched line by line, a number must be finite and whole, a figure printed twice
       with two values raises, and a column file must end with its newline.
     - pytest cases for each input (``tests/test_ngspice.py``), including a real ngspice run with a failed meas.
   * - L5
     - The analog current averaged over the first conversion, in which vref takes charge back (4.25 against
       4.62 uA). clkc was high for 31.6 ns while rst_n was low, because the clock gate's latch starts enabled. The
       README had no set-up step for a fresh machine.
     - low
     - The current is averaged over conversions 2 to 8, and the idle current in reset is read from the same
       transient. An AND with the buffered reset after the clock gate holds clkc low from the first instant of
       reset. The README gives the set-up and where the kit, the d_cosim generator and the Python packages come
       from (``make setup``).
     - ``adc_dc`` prints ``i_analog_ua``, ``i_idle_analog_ua`` and ``clkc_reset_max_v`` (row ``reset_clock``, at
       every corner). pytest cases for the current windows.

The comparator change
---------------------

The change made for L1 (unit instances, a threshold margin by length and bulk, area and current into the latch and
the integration capacitance, new noise, kickback and decision benches) was read before the design work by a reviewer
who had only the specification, the plan and a description of the change. It ran short decks of its own on one
reading of the change (a 0.13 um pair of 8 units a side, latch PMOS of 4 units at 1 or 2 um with the bulk on the
source). It did not run the project's benches, the kit's statistical mismatch, a ``.noise`` run, kickback or layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Long latch PMOS regenerate slowly. At ss the reviewer's bench read 8.98 ns (1 um) and 10.4 to 13.4 ns (2 um)
       against 8 ns.
     - high
     - The latch PMOS stay at 0.5 um. Decision time at ss was sized first, at both temperature ends.
     - ``comparator_decision`` (row ``decision_time``) on the extracted layout.
   * - F2
     - A 0.13 um pair's 2 nm length draw moves its offset with common mode, 0.82 mV per sigma over 0.05 to 0.5 V at
       ff.
     - high
     - The pair stays at 0.5 um.
     - ``comparator_offset`` with per-unit mismatch. The contributor table shows the pair's length and current-factor
       terms.
   * - F3
     - The pair's real saturation ceiling is the tail less its saturation voltage, so the margin against the latch
       PMOS threshold is 0.01 to 0.09 V, and negative at ff, 125 C and 1.08 V.
     - medium
     - No margin was found with the bulk on vdda. Confirmed in design: the gain before the latch is about 2 at
       10.8 mV for every sizing tried.
     - The note on offset drift at low common mode.
   * - F4
     - A latch PMOS well tied to its source couples the opposite output into the integration node and adds an
       unmodelled well capacitance.
     - medium
     - The latch PMOS bulk stays on vdda. Confirmed in design: a source-tied well decided the wrong way.
     - The note on offset drift at low common mode.
   * - F5
     - For 0.35 mV at 125 C the integration capacitance must be 60 to 120 fF a side with a gain of 1.5 to 3.
     - medium
     - About 100 fF a side with the junctions, sized with decision time.
     - ``comparator_noise`` at both temperature ends.
   * - F6
     - The comparator's input capacitance rises to 25 to 29 fF, leaving about 12 fF of the 2 % budget for wiring.
     - low
     - Watched through the converter's gain.
     - ``adc_dc`` (row ``top_plate_gain``, 0.99 % at tt with the drawn comparator, CI run of 6420334).
   * - F7
     - The plan gives the comparator up to 12 uA. The unit-device comparator draws about 14 uA at tt and 19 uA at
       ff, 125 C.
     - low
     - Kept, because the offset row needs the latch area and decision time after extraction needed the wider pair
       and tail. The converter draws 17.9 uA at tt against the specification's 40 uA (CI run of 6420334).
     - ``adc_dc`` (row ``analog_current``) and ``i_comparator_ua`` of the decision bench.
   * - F8
     - Decision time can be worse at the hot end.
     - low
     - Both ends are run.
     - ``comparator_decision`` at -40 and 125 C.

The model, the logic and its flow
---------------------------------

The real-number model, its parameter runs, the logic's benches and the flow brought the cases below. They were found
by the project's own runs (named in each case) and were not read by a reviewer outside the work. None of them
changes the plan's blocks or timing beyond case M3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The first model-agreement run at tt read 5 LSB. In the converter the evaluation kicks the p plate by about
       38.5 mV and the n plate by 24.8 mV at the last decisions, whichever is higher, and decisions 8 to 10 of the
       -0.9 V conversion went against a 7 mV residue. On bare 3.27 pF plates the same kick differs by 0.1 mV. The
       bottom plates answer the fast kick through their drivers, so the kick follows the bit pattern.
     - high
     - The model's bench measures the kick on the real arrays with each bit of one side at vss, and the model adds
       it to the comparator input. The converter keeps the fault, which the best-fit DC row hides as gain.
     - ``model_agreement`` at every corner (1 / 1 / 1 LSB at tt / ss / ff in the CI run of 8bb5a33). Note on the
       kick and the bit pattern. No circuit fix was tried.
   * - M2
     - At ff a top held at 0.25 V leaks about 1190 V/s through the off switch (0.46 LSB over the hold), twice the
       worst level that the hold-droop bench held.
     - medium
     - The hold-droop bench holds a sixth top at 0.25 V. No circuit fix.
     - ``bootstrap_hold`` (row ``hold_droop``, 0.45 LSB at ff in the CI run of 8bb5a33, open). Note on the hold
       leakage at a 0.25 V plate.
   * - M3
     - The bits leave the logic up to 1.5 ns after the rising edge at the slow corner with the derate, so the DAC
       has 29.9 ns of the 31 ns half period, not 31.
     - low
     - The flow's output budget is 1.5 ns, and the DAC settling row reads at 29.9 ns.
     - ``cdac_settle`` (row ``dac_settling``, 0.030 LSB at ff) and the flow (rows ``setup_slack`` and
       ``hold_slack``). Note on the output budget of the bit drives.
   * - M4
     - The model's DNL misses 0.8 LSB at codes 511 and 512, whose edges are set by decisions 1 and 10. This is case R2
       with the comparator's offset change as it stands (1.67 mV worst at tt), and since case K1 with the bit-pattern
       kick of decision 10 on top.
     - high
     - None in the model. Three sizing attempts on the comparator did not land (case K5). The planted DAC fault is a
       fault entry on the inl row, which the model's bit-pattern tables bring within its limit.
     - ``model`` (row ``dnl``, listed with its best figures; row ``inl``). Notes on the model's DNL and the offset
       change and on the offset-change attempts.

Review of the model change
--------------------------

Cases M1 and M3 (the kick of the bit pattern in the model, and the 29.9 ns left to the DAC) and the model's other
terms were read by a reviewer who had no part in them. The review had the specification, the plan, the earlier
reviews and a description of the changes with their figures, worked its cases by arithmetic, and ran no
simulation. It did not see the model's source, the flow's constraints or any bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A 1.5 ns budget written as an output delay may not bound the launch, and the kit buffers between the logic
       and the DAC drivers are in neither the timing nor the 29.9 ns sum. At ff the settling margin to 0.05 LSB is
       about 1.7 ns (tau 3.3 ns), which a 3.5 ns launch or a 47 % clock duty cycle would use up.
     - medium
     - The flow's constraint is an output delay of 61.0 ns on dp, dn and sample, so the launch is bounded at 1.5 ns
       after the edge. The core's kit buffers and a duty-cycle tolerance are not in the budget, and are listed.
     - The flow (rows ``setup_slack`` and ``hold_slack``) and ``cdac_settle`` at 29.9 ns. Settling from the clock
       edge in the whole converter was not measured.
   * - W2
     - The bit-pattern kick is measured at the last decision's common mode and applied at every decision. If it is
       20 % smaller at 0.13 V, as at 0.1 V, the transistor code 895 is 0.11 LSB wide (DNL -0.89) where the model
       reads -0.06, and codes 127, 767, 959 and their mirrors follow. The eight DC inputs of model_agreement need
       not fall in that 1.6 mV band.
     - high
     - The term is measured at the common modes of decisions 2, 3, 4, 7 and 10 and interpolated in cm. It is 17 %
       smaller at decision 2 and 7 % smaller at decision 3 than at decision 10, and within 2 % from decision 5 on.
       Bits on one array do not add (two bits together fall 11 % short of their sum at cm_10), so the model combines
       the switched bits in the reciprocal of each plate's rise, as admittances add (case K1).
     - ``model`` and ``model_agreement`` (1 LSB at tt). Note on the bit-pattern kick against common mode. A
       transistor bisection of the input at those code edges against the model's was not run.
   * - W3
     - The evaluation lifts both plates by 25 to 40 mV, so at decision 10 the comparator works near 27 to 42 mV
       while the model looks up offset, noise and decision time at 10.8 mV. The latch PMOS referral there is 10 to
       21 % lower, so the model's offset change may be that much too large.
     - medium
     - The offsets, noise and decision time were measured on stiff 100 ohm sources, so the lift was in none of
       them. The same bit-pattern runs read each plate's lift (18 to 29 mV at tt), and the model looks up offset and
       noise at the lifted common mode. Decision time is measured at cm_10 plus the lift of code 511's pattern. The
       lift moves only the look-up, so no term is counted twice.
     - ``model``. Note on the lifted common mode. Offset bisection on the held arrays in the bit states of codes
       511 and 512 was not run.
   * - W4
     - On a differential input the sampled-error fit's s1 term cancels, so the model carries only a pure delay of
       the slope and cannot show third-order dynamic distortion of the switch.
     - low
     - The fit carries (s0 + s1 x + s2 x^2) slope on each side, and its run tracks for the converter's 250 ns. With
       the earlier 100 ns track it read s2 at half its value at ff (case K3).
     - pytest cases: the fit recovers s2 of a synthetic lag, and the model's third harmonic follows a known s2, both
       within 10 % in both signs. The fit's switch HD3 is within 0.6 / 1.0 dB of ``bootstrap_sine`` at tt / ff, but
       at tt its slope part is 50 % above the bench's and its static part 28 % below. ``make sine`` was not compared,
       because only its SNDR is recorded and 64 points resolve no harmonic below about -70 dBc.

The review found no fault in the 29.9 ns sum itself, in the cmp input delay (about 20 ns of setup slack left), in
the decision-time model, or in the plate kick table's behaviour on the diagonal. It left open whether leakage is
counted twice over the first 10 ns after turn-off, whether the leakage grid is fine enough, and whether ff is the
worst corner for settling.

The kick tables and the comparator's sizing attempts
----------------------------------------------------

Building cases W2 to W4 and three further attempts on the DNL row brought the cases below. They were found by the
project's own runs and were not read by a reviewer outside the work. None of them changes the plan's blocks or
timing. Case K5 points at a change of the comparator's topology, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Bits switched on one array do not add their kicks. At cm_10 bits 8 and 7 of the p array together kick
       -7.26 mV against a sum of -8.15 mV, and all nine -8.57 mV against -10.65 mV. The code 511 pattern of decision
       10 (bit 8 on one array, bits 7 to 0 on the other) kicks +0.87 mV at tt without mismatch, where the sum gave
       0.32 mV, so codes 511 and 512 are about 0.3 LSB wider than the earlier model read.
     - high
     - Each plate's rise combines the switched bits in its reciprocal, as admittances add. Over 18 measured
       patterns at tt this lies within 0.50 mV, against 2.08 mV for the sum. The model's DNL rises with it.
     - ``model`` (row ``dnl``) and ``model_agreement``. Note on the bit-pattern kick against common mode.
   * - K2
     - The n array is not the mirror of the p array under mismatch. Its bit 8 reads 0.81 to 1.05 times the mirrored
       p value at ff, and on sample 4 the code 511 and 512 patterns kick +0.674 / -1.067 mV at tt where the mirror
       gives +-0.968 mV.
     - medium
     - The n array's bits are measured on their own, in the same deck. The model then reads +0.707 / -1.089 mV. The
       block run takes about 30 s longer.
     - ``model``. Note on the n array's own bit-pattern tables.
   * - K3
     - The sampled-error run tracked for 100 ns, where the converter tracks for 250 ns, and read the even slope term
       at half its value at ff.
     - medium
     - The run tracks for 250 ns, at 32 instants 350 ns apart. Its deck integrates by the trapezoidal rule, because
       gear stopped on a time step at one turn-off of the tt sample 4.
     - The fit's switch HD3 against ``bootstrap_sine`` (within 0.6 / 1.0 dB at tt / ff). Notes on the track time
       and the time step of the sampled-error run.
   * - K4
     - With the lift of case W3 the comparator decides at 23 to 33 mV at decision 10, not 10.8 mV, and its offset
       change there is about 10 % smaller.
     - low
     - The model looks up offset and noise at the lifted common mode. The comparator rows stay at the plan's
       common modes.
     - ``model``. Note on the lifted common mode.
   * - K5
     - Three sizing attempts on the schematic comparator (a wider pair with more latch area, a current-limited tail,
       more latch PMOS area with a stronger tail) screened 17 to 23 % lower in sigma but read 2.09 and 2.25 mV worst
       of 8 over the ten decisions at tt, and the best went to 1.50 LSB of DNL. The latch PMOS threshold refers at
       1.1 to 1.3 mV/mV at 10.8 mV for every sizing, because the latch turns on at 0.57 to 0.64 V on the integration
       nodes, where the pair has already left saturation.
     - high
     - None within the plan's StrongARM. Meeting 0.5 mV in 8 samples needs 3 to 4 times less sigma, which by area
       alone would cost more decision time than ss leaves. A double-tail comparator would put an NMOS threshold of
       about 0.35 V where the latch PMOS turn on, but it changes the comparator and its interface to the SR latch.
       It is not built, and it needs this review first.
     - Note on the offset-change attempts. Rows ``dnl``, ``offset_vs_cm`` and ``offset_all_decisions`` stay open
       with their best figures.

Review of the second and third landings
---------------------------------------

A second review read the landed converter as at a design review, with four measurements of its own beside it. Its
cases N1 to N8 are below with what this release did about each. Cases N9 and N10 of the same review concern the
model's DNL against the transistors and the transistor sine record at ss and ff, and are not built in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The offset change over 0.05 to 0.5 V cannot reach 1.0 mV with this comparator. Below about 0.05 V the pair
       leaves saturation before the latch PMOS turn on, so their threshold mismatch reaches the input at about
       1 mV/mV against 0.16 at 0.5 V, and 1.0 mV in 8 samples at ff would take about five times every matched area
       and five times the current, past the analog current row.
     - high
     - The row keeps its 1.0 mV limit and carries out_of_reach with three attempts' records in the locked limits.
       It stays open with its best figures. A latch well on a diode-referenced bias, which cut the latch threshold
       term by 13 to 17 % in a probe, is left for the DNL work.
     - ``comparator_offset`` (row ``offset_vs_cm``), printed unmet at every corner. Note on offset drift at low
       common mode.
   * - N2
     - Codes 511 and 512 carry three terms (the bit-pattern kick, the offset change and bit 8 reading short at ff),
       and no one of them closes the DNL row.
     - high
     - Not built in this release. The row stays open with its best figures.
     - ``model`` (row ``dnl``).
   * - N3
     - CI took 81 of its 120 minutes on 8 cores, 42 of them the DAC fault rerunning 24 model runs. A 2-core machine
       could not land a change.
     - high
     - The offset bench tracks its window down the common modes (154 to 71 decisions), the switch benches take a
       larger step through the holds, the converter bench steps with trtol 7, reltol 1e-3 and a 2 ns largest step,
       and the model's block runs measure at the resolution the model needs. The DAC fault runs on a project row,
       ``dnl_nominal``, one model run at ff without mismatch.
     - The clean-clone run of fd32d3a took 21.1 minutes on 8 cores and 143.6 CPU minutes, recorded in the README
       with each bench's and fault's CPU minutes. Notes on the converter bench's time step, the offset tracking
       cost, the switch benches' step and the model's parameters.
   * - N4
     - The drawn configuration's decision testbench sampled through the switch, which is not drawn, so its row could
       not run from layout.
     - medium
     - A testbench of its own holds each plate on 3.27 pF through 1 Gohm, and the configuration lists only the
       drawn cells. It reads 7.40 ns at ss, -40 C and 6.54 ns at 125 C in the CI run of fd32d3a.
     - ``signoff/sar10_comparator.toml``, row ``decision_time``. Note on the decision time on held plates.
   * - N5
     - Magic's DRC reported 12 Via4 too close to a MIM, the dn and dp integration capacitors sat on opposite halves
       of the cell, and the pair row's centre gap left its inner units without a neighbour.
     - medium
     - The capacitor columns are 4.6 um apart and interleaved common-centroid, three dummies fill the pair row's
       centre, and the build fails on a nonzero or missing Magic DRC total. One sizes table feeds the schematic
       generator and the layout script, so the tail-length fault changes one line.
     - Kit DRC and LVS in ``signoff/sar10_comparator.toml``, the Magic total in ``make``, ``make symmetry``
       (dn against dp within 0.10 %). Note on the capacitor matching and Magic's DRC.
   * - N6
     - vdda and vddd were never run at opposite ends of their range, though clkc, sample and cmp cross between them
       with no level shifter.
     - medium
     - The converter benches take vddd apart from vdda, and the logic's bridges and the post script follow vddd.
       Both ways at ss and ff the worst error after best fit is 0.39 to 1.09 LSB, so the whole range is allowed
       on each supply.
     - Rows ``supplies_apart_analog_low`` and ``supplies_apart_analog_high`` on ``adc_dc``. Note on the supplies
       apart.
   * - N7
     - A reply cut inside its last number that still parsed was read as a figure, and ngspice's "no such command
       available" line was not an error.
     - low
     - A figure must end its line, and that message is an error line.
     - pytest cases in ``tests/test_ngspice.py`` and ``tests/test_offset.py``, each of which fails on the earlier
       reader.
   * - N8
     - The README named neither Magic, netgen, KLayout nor the klayout module, the datasheet's switch
       on-resistance was from an earlier sizing and several of its figures named no run, the sizes lived in two
       tables, the open items ran to 700 characters, and the model's SystemVerilog reader took a decision_t0 of zero.
     - low
     - The README's tool table and ``python/requirements.txt`` name them. ``make datasheet-runs`` measures the
       switch's on-resistance, the comparator's input capacitance and its current at every corner, and the
       datasheet names that run. One sizes table (case N5). Each open item is one sentence with its best figures.
       The SystemVerilog reader refuses a decision_t0 of zero or less.
     - ``make datasheet-runs``, ``signoff/pending`` and a pytest case on the model's reader.
   * - N3a
     - Found while cutting the model's block runs, not by the review. At ff the bit-pattern lift tables jump by up to
       0.6 mV when a plate's common mode moves by about 1 uV, when the operating point skips its direct Newton step,
       or when the clock edge moves, and the model's DNL and INL follow by up to 0.09 LSB. Each held plate's
       operating point is fixed only to the solver's tolerance and starts from the previous run in the session.
     - medium
     - The kick decks keep their solver settings, clock and order, and the steps and sampled-error runs keep their
       time steps, so every table repeats the earlier runs. This holds the model bench at about 140 CPU seconds at
       tt. Pinning each plate's operating point is left to the work on the model's kick (case N9).
     - ``model``. Note on the bit-pattern lift and the solver's operating point.
   * - N3b
     - Found in the first CI run of the faster converter deck (b46a53b), not by the review. At reltol 1e-3 the
       transistors read +0.66 V as code 852 at tt, where runs at reltol 1e-4 and 1e-5 read 853, and the model
       (854) then missed the model-agreement row by 2 LSB.
     - medium
     - The model-agreement bench runs its copy of the converter deck at the configuration's reltol of 1e-4, with
       trtol 7 and the 2 ns step, which costs about 3 CPU minutes a corner. The DC rows, which allow 2 LSB, keep
       reltol 1e-3.
     - ``model_agreement`` at every corner, 1 LSB in the CI run of fd32d3a. Note on the converter bench's time step.
   * - N5a
     - Found after the layout change of case N5, not by the review. The extracted comparator lists its devices in a
       new order, so every mismatch sample draws a new comparator. Sample 8 moves its offset by 2.1 to 2.9 mV over
       the ten decisions and reads INL 1.39 / 1.19 / 1.67 LSB at tt / ss / ff, where the INL row was met on the
       earlier draws.
     - high
     - None in this release. The layout was not rearranged to draw other samples. The INL row is open beside the
       DNL row, and both wait on the offset change (cases N1 and N2).
     - ``model`` (rows ``dnl`` and ``inl``). Note on the linearity rows after the layout change.
   * - L5a
     - Not found by the review. The idle current in reset holds only with both top plates near ground, and
       plates floating after power-up or a reset in use draw microamps.
     - low
     - Datasheet and README state the condition.
     - Documents only.
