Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who got only the requirements and the plan. They worked concrete cases by hand
and with short Python models of the difference equations. A second reading of
the plan added cases S1 to S3. Every case R1 to S3 held for the plan as it
stood, and each was fixed in the plan before the circuits were drawn up. Cases
D1 to D5 were then shown by runs of the first landed circuits and benches, and
each was fixed in the circuits. D6 to D11 were shown by runs of the second
landing, with the whole-modulator bench run to its end outside CI. D12 to
D18 came from a reading of a later landing and its runs: a clean-clone CI
run, its whole-modulator runs split against their own quantizer inputs and
integrator states, and 152-clock runs at tt, slow and fast with the bench's
tolerances and with tighter ones. T1 came from reading the trim through the
first integrator.

The last column names the bench or run that covers the case. Where that bench
does not exist yet, or does not yet show the case, the entry says so, and the
matching row or part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At the slow corner the DAC code was valid only 4.5 to 5 ns into P2, and
       with a feedback factor near 0.19 a 1.1 mS first-stage OTA settled to
       0.2% in 29 to 33 ns against 28 ns. The DAC drivers also started on a
       stale selection.
     - high
     - The comparators and the stage-1 input sample on an early phase P1E
       that falls 7 ns before P1, so the code is valid before P2 rises and
       every stage-1 charge moves from the same P2 edge. The stage-1 OTA is
       sized for about 2 mS at slow.
     - ``settling`` at every corner and at -40, 27 and 85 C, with all branches
       switched at the modulator's own edges, and ``modulator`` at slow.
   * - R2
     - Bottom plates that stepped from ground put 3.5 Cu VREF of
       common-mode charge on each summing node every P2, lifting the OTA input
       common mode by about 75 mV and leaving 0.085 V for the PMOS tail at
       slow.
     - high
     - DAC bottom plates rest at VREF/2 and step to VREF or ground in opposite
       directions. Every other branch transfers by shorting its P and N
       bottom plates, so no branch carries common-mode charge.
     - ``ota`` and ``settling`` biased as in the modulator. ``modulator``
       prints ``summing_cm_shift_mv`` at every corner (10 to 40 mV).
   * - R3
     - About 950 MOSFETs and some 45 switching instants a clock make one
       whole-modulator corner cost 49 to 112 CPU minutes, so CI with planted
       faults would exceed its time on a 2-core machine.
     - high
     - Iterations a clock and CPU time are measured as soon as the circuit
       exists, and the budget is set from them. The run starts from power-up
       with the bias starting by itself (see D5). Every other CI run stays
       under 60 CPU minutes in all.
     - ``modulator`` prints ``iterations_per_clock``, ``points_per_clock``
       and ``mosfets``, held by the row ``modulator_cost`` (out of reach, see
       D6). The README records the short-run and whole-run figures and the
       CI time. The other CI runs are not under 60 CPU minutes: single runs
       timed here take 455 CPU seconds a model run (18 in the spec check, 15
       in the fault check), 873 a ``quantizer`` run, 634 a ``trimread`` run,
       343 a ``settling`` run and 295 a ``distortion`` run (nine each), some
       640 CPU minutes in all, which run beside the whole-modulator runs on
       eight cores (pending ``other_runs_cpu``).
   * - R4
     - A bias stuck at zero is within 5% of its own final value from t = 0,
       and a failed crossing keeps an old value, so the start-up row could not
       fail.
     - high
     - Start-up is measured against a reference current forced on at the same
       corner and temperature. A final current more than 10% off, a missing
       crossing or a failed measurement gives a failing figure. The bench uses
       1 us and 100 us supply ramps and an EN toggle.
     - ``bias``, and the tests of its measurement on a flat-zero trace and on a
       trace that never settles.
   * - R5
     - The noise budget counted only the input and DAC branches. With the
       cross and damping branches and the OTA it was 27 to 44 kT/Cs, which at
       0.7 pF left 0.6 to 1 dB of margin at fast and 85 C.
     - medium
     - Cu = 150 fF and Cs = 1.05 pF, with the OTA current scaled to match. The
       model injects the noise of every branch and the OTA's ``.noise``
       estimate, labelled as an estimate.
     - ``model`` at every corner and mismatch sample: kT/C of every branch
       plus the ``.noise`` estimate of the transfer phase, printed as
       ``noise_rms_fs`` and ``error_noise_db``.
   * - R6
     - Trim steps under 0.04% with a range of +-1% leave a narrow window for
       the capacitance on the trim node. Two-way bit switches double the step,
       and a 1.14 um square MIM is under the minimum area.
     - medium
     - Cm is a 1.19 um square MIM. Each magnitude bit has a neutral position
       (VCMI), so the load on the trim node does not depend on the code.
     - ``dacmatch`` code sweep at every corner, with the project's rows
       ``trim_step`` and ``trim_range``; ``trimread`` (T1).
   * - R7
     - EN released near a P1 edge could let swap, count and directions held in
       separate registers slip by one cycle, which shapes element errors with
       1 + j z^-1 and costs about 1.7 dB.
     - medium
     - EN is synchronised by two flops, and swap and both directions are
       decoded from one 2-bit count.
     - ``logic`` bench, every clock checked against the integer model, with EN
       toggled at random phases.
   * - R8
     - The path from the SR latches to the DAC selects had 3 ns in the plan
       but 37.5 ns in the usual constraints, and the transistor bench used
       1 ns default bridge delays.
     - medium
     - Input delay from P1E falling and output delay to P2 rising on that path
       in the SDC. Bridge delays in the transistor bench equal the flow's path
       delay at the same corner.
     - ``flow`` slack and violation rows. The comparator bridges in
       ``spice/rotation.spice`` carry the flow's path delays (4.413 ns slow,
       2.792 ns typical, 1.87 ns fast).
   * - R9
     - A planted DAC2 unit 12% too large moved DAC2's gain by under 1%, which
       the trim removes, so the fault could not fail a row.
     - medium
     - The fault draws one DAC2 unit a third too large, a 2.4% gain error
       beyond the trim's reach.
     - ``[[fault]]`` ``dac2_unit_large`` (schematic and layout), which must
       fail the model's ``image_rejection``.
   * - R10
     - Over 256 clocks a rectangular window lets out-of-band noise leak into
       the band, so a perfect loop reads 40 to 60 dB depending on tone phase.
     - medium
     - Periodic Hann window, the tone bin plus and minus one as signal, tone
       at phase zero shared by the transistor run and the model.
     - Tests of the spectrum measurement with a shaped-noise record and a tone
       at the image frequency.
   * - R11
     - The ideal loop over 8192 clocks gives 58.5 to 60.4 dB at -6 dBFS over
       tone bins and phases, not the 60 dB of the linear model, which leaves
       under 1.5 dB for every other error against 57 dB.
     - high
     - Every other error is held near -75 dB. The model's records use bin 2081
       of 8192 at phase zero. The transistor rows over 256 clocks sit at 50 dB
       (typical) and 46 dB (every corner).
     - ``model`` printing ``ideal_sndr_db`` beside ``sndr_db`` with the
       error breakdown, at every corner and mismatch sample.
   * - S1
     - A comparator offset sigma of 1/8 LSB adds 12/64 of the quantization
       error power, -66.5 dB at bin 2081 instead of the budgeted -75 dB.
       SNDR falls to 57.5 dB at bin 2081 and 56.9 dB at the worst tone bin and
       phase.
     - high
     - The comparator offset sigma is held under 1/22 LSB at its input, which
       gives -75 dB, and the comparators and adder attenuation are sized for
       it.
     - ``comparator_offset`` (30 samples at tt) and
       ``comparator_offset_corners`` (10 at slow and fast; fast unmet and out
       of reach after three recorded attempts). The model takes the offsets of
       all fourteen comparators of each sample.
   * - S2
     - Nothing failed on the trim's step and range. With 41 fF more wiring on
       the trim node the range falls to 0.75%, and a part with 1% DAC mismatch
       keeps 0.25% after trim while every row passes.
     - medium
     - ``dacmatch`` prints the worst step and the shorter reach of a code
       sweep as figures with their own rows (step under 0.04%, reach at least
       1%) at every corner.
     - ``dacmatch``, rows ``trim_step`` and ``trim_range``.
   * - S3
     - The stability rows see only the stage-1 OTA. A stage-2 common-mode loop
       with 25 degrees of margin would pass every row.
     - medium
     - The ``ota`` bench runs the stage-2 OTA with its own capacitors, feedback
       factor and load, and reports the worse of the two stages in the
       stability rows.
     - ``ota``.
   * - D1
     - Slow corner, -6 dBFS at 4.5 MHz through 500 ohm. The adder's X plates
       (2 um and 4 um transmission gates) share the input pins with the
       stage-1 sampler and were still charging, nonlinearly, when P1E fell.
       The charge sampled on Cs had -60.9 dBc of third harmonic, whose product
       at fs - 3 fin lies in band and is not shaped.
     - high
     - The X plates track through small bootstrapped switches, so they have
       settled long before P1E falls and load the pins as a fixed capacitor.
       The sampler's own -66 dBc was not reproduced (-105.8 dBc at slow with
       the adder on its own source).
     - ``distortion`` at every corner with the real input network, clock
       generator, loads and 500 ohm source, row ``distortion_hd3`` (-75 dBc
       or below).
   * - D2
     - Slow corner, comparator at its real common mode of 0.351 V. Nine
       samples gave an offset sigma of about 3.1 mV against 1.5 mV (1/22 of
       the level step at the comparator), mostly from the small latch
       devices. The bench drove 0.30 V and a 1 mV overdrive, so the decision
       time read 1000 on 5 of 9 samples.
     - medium
     - See the comparator entry in the design notes for the sizes. The
       bench runs at VCMC from the bias block and measures the decision 1 mV
       beyond each sample's own offset.
     - ``comparator`` in the configuration: ``comparator_decision`` at every
       corner and temperature, ``comparator_offset`` (sigma over 30 samples
       at tt) and ``comparator_offset_corners`` (10 samples at slow and
       fast), both at 1/22 LSB. The fast corner misses (0.0685 LSB) and
       stands on the pending list (design notes, "Comparator offset at the fast
       corner").
   * - D3
     - Every corner. The comparator clock NOR(P1E, P1B) opened for about
       100 ps every time P1 rose, reaching 0.83 to 0.96 V of 1.2 V at tt,
       while the adder's sum nodes floated.
     - medium
     - The window closes on P1DB, three inverters behind P1, so it cannot open
       when P1 rises (0.3 to 0.5% of VDD between decisions).
     - ``clockgen`` at every corner and at -40, 27 and 85 C, row
       ``clockgen_runt`` (10% of VDD at most), which reads the NOR output
       itself because the buffered clock hides most of the pulse.
   * - D4
     - tt, whole modulator. Every run with a step cap of 1 to 5 ns stopped with
       "timestep too small" while the clock generator's sensing inverter was
       mid-switch on a 7 ns RC ramp, so the bench ran with a 0.1 ns cap at 776
       points and 2,495 Newton iterations a clock.
     - high
     - The P1E lead is an eleven-stage delay line whose gates see edges of
       1.2 ns at most. The bench uses trapezoidal integration, ``xtrtol=7``, a
       5 ns cap and a 12 fC charge floor in the truncation error test, and
       prints its Newton iterations, time points and MOSFETs.
     - ``modulator`` at every corner, row ``modulator_cost`` on
       ``iterations_per_clock`` (800 at most); ``clockgen`` rows
       ``clockgen_lead`` and the two gap rows. The row is unmet at 1,083 to
       1,229 iterations a clock and recorded as out of reach (D6).
   * - D5
     - Fast corner. The bench started every common-mode feedback node at
       VDD - 0.49 V whatever the corner, and the first decisions saw 1.1 to
       2.0 V at the quantizer against 0.6 V full scale.
     - medium
     - The bench powers up from a 10 ns supply, reference and enable ramp, so
       every node reaches its own corner's working point during the 24
       warm-up clocks. No DC operating point of the whole circuit converges at
       slow, so the run starts from zero (``uic``).
     - ``modulator`` at slow and fast, printing ``quantizer_peak`` beside
       ``overload_count``: no overload at any corner, with largest quantizer
       inputs of 0.95 (tt), 1.09 (slow) and 0.98 (fast) of full scale.
   * - D6
     - Every corner, CI. An iteration of the whole modulator costs 11 to 17 ms
       here (9 to 14 us a MOSFET, PSP evaluation about 85% of it), not the
       7 ms of the plan, so a 272-clock corner at about 1,000 Newton
       iterations a clock took 62 to 68 CPU minutes and every corner stopped
       at the bench's 60-minute limit in CI.
     - high
     - The bench gets 95 minutes, and CI must stay under 110 minutes on
       8 cores. The 800-iteration row keeps its limit and is recorded as out
       of reach after four attempts (design notes, "Whole-modulator run cost
       and step control").
     - ``modulator`` at tt, slow and fast in CI, printing
       ``iterations_per_clock`` (row ``modulator_cost``, unmet and out of
       reach). In the clean-clone CI run of commit
       94de66d the 280-clock runs read 968 (tt), 1,009 (slow) and 938 (fast)
       iterations a clock in 43 to 46 CPU minutes, and the whole CI took 46
       minutes. The clean-clone CI run of commit 6ad61f4 took 122 minutes
       here, with those runs at 1,139, 1,229 and 1,083 iterations a clock in
       64, 68 and 60 CPU minutes (pending ``ci_length``).
   * - D7
     - Slow corner, 272 clocks, trapezoidal integration. Q-path comparator
       outputs changed while the comparators were in reset (clocks 49 and 59),
       so DOUT differed from the code that the DAC had used: 38.9 dB against
       46. Both events fell while VCMC was still near 0.21 to 0.25 V.
     - high
     - The references settle before the record (D9). Every comparator output
       change outside the evaluation windows is counted.
     - ``modulator`` at every corner printing ``reset_flips`` (row
       ``reset_flips``, 0), with tests of its measurement on records with a
       known count in each direction and on cut or garbled records. With settled references the slow
       corner reads 0 changes and 56.8 dB over 256 measured clocks, and tt and
       fast read 0.
   * - D8
     - A new user's ``make modulator`` stopped at the bench's limit before
       the 272 clocks and wrote no spectrum.
     - medium
     - The bench's 95 minutes let the run finish. The README gives the time
       that it takes here.
     - ``make modulator`` on a fresh clone. The typical corner's run takes 44 CPU
       minutes of its 95 here.
   * - D9
     - Power-up at slow. VCMI, VREFH and VCMC came from dividers behind 135
       to 454 pF (time constants 1.1 to 4 us) and reached their levels 4 to
       19 us after power-up, while the modulator measured from 1 us and the
       settling bench at 0.79 us. Every transient figure so far had been taken
       on references that were still starting.
     - high
     - Stiff dividers, 0.55 kohm behind 150 pF on VCMI and VREFH and 1.8 kohm
       behind 40 pF on VCMC, sized from the packets measured in the modulator;
       a warm-up of 24 clocks. The settling and distortion figures were taken
       again on settled references.
     - ``bias`` row ``reference_startup`` (within 0.1% in at most 1 us from a
       10 ns power-up, 0.42 to 0.67 us at every corner and temperature).
       Reference error over the measured window, 1 mV at most:
       ``modulator_reference_error``, ``settling_reference_error`` and
       ``distortion_reference_error``.
   * - D10
     - Any corner. ``bias_startup`` judged the four bias currents only, so an
       open divider or a decoupling capacitor ten times too large passed.
     - medium
     - The references are judged in their own start-up figure, and the
       capacitors are sized from measured packets (see the design notes,
       "References still starting in the measured clocks").
     - ``bias`` row ``reference_startup``, with tests of its measurement on an
       open divider and on a reference still rising at the end of the trace.
   * - D11
     - tt. ``power_mw`` counted VDD alone and left out the current that the
       dividers, DAC rails and plates draw from VREF.
     - low
     - The modulator bench counts every pin that the IP draws from (VDD,
       VREF, CLK and the four inputs) and prints each share.
     - ``modulator`` rows ``power`` and the printed ``vref_power_mw``. At tt, 2.77 mW in all, 0.43 mW of it
       from VREF.
   * - D12
     - Trip points 1.26 times the thresholds: comparators pulled one another
       through the shared adder plates while evaluating. Hysteresis (a): not
       covered yet (pending, ``comparator_hysteresis``).
     - high
     - 100 fF neutralizing caps; the model takes the trip points.
     - ``quantizer``, row ``quantizer_trip`` (unmet, pending).
   * - D13
     - tt. With the bench's tolerances the stage-1 updates leave a residual
       of about 0.5 mV against their difference equation, which a 1 fC
       charge floor cuts to 0.17 mV, so the whole-modulator run cannot show a
       loss of a few dB of loop accuracy.
     - high
     - Not fixed yet. The whole-modulator figures are function figures.
     - Not covered: no loop-accuracy bench (pending, ``loop_accuracy``).
   * - D14
     - Model bench. I and Q share one parameter set, settling comes from the
       AC crossover, and the ``agreement`` row compares the fundamental only.
       Offsets and trip points now come from the real adder (D12).
     - medium
     - Partly fixed: trip points from the ``quantizer`` bench, I and Q apart.
     - Not covered: no in-band error split row (pending,
       ``model_error_split``).
   * - D15
     - Flow constraints. The SDC takes P2 rising and P1E falling from
       nominal figures, 0.46 ns optimistic on P2, and leaves the select
       driver and the DAC unit's inverter out of the path.
     - low
     - Not fixed yet.
     - Not covered (pending, ``flow_clock_constraints``).
   * - D16
     - Integration figures missing; among them the trim procedure, whose
       search needs its tone and the word n counts from.
     - medium
     - Trim section: tone, band sum, n = 0 by P1 edges after EN.
     - Model runs named there; the rest pending (``integration_figures``).
   * - D17
     - Slow corner. The stage-1 residual stays at 0.8 mV with every
       tolerance, and a third of it follows the previous clock's code and
       state, so an update remembers the clock before.
     - high
     - Not fixed yet.
     - Not covered: no loop-accuracy bench (pending, ``loop_accuracy``).
   * - D18
     - Fast corner. A cubic term of the input remains in the stage-1
       residual that the ``distortion`` bench does not show, and one update
       in 128 was off by one DAC level while the codes agreed.
     - high
     - Not fixed yet.
     - Not covered: no loop-accuracy bench (pending, ``loop_accuracy``).
   * - T1
     - Slow, 85 C. Read through the first integrator, the trim reached
       0.97%: its charge arrives last, where the OTA's gain has fallen.
     - low
     - Cm is 1.19 um (modulator bench at a 12 fC floor).
     - ``trimread`` at every corner: ``trim_step_loop``,
       ``trim_range_loop``.
