Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures
come from schematic (transistor) runs unless an entry says otherwise.

DAC unit VREF switch
   A single 24 um PMOS finger read 145 kohm on at the slow corner, where about
   3 kohm was expected. The PSP model of this kit gives a far higher on
   resistance for a single finger wider than about 12 um. The switch is now
   16 um in four 4 um fingers (4.3 kohm at slow). Wide devices elsewhere keep
   their fingers at 5 um or below for the same reason.

Rotation logic seen as stuck at zero
   The d_cosim instance saw no codes because its digital nets and the
   subcircuit ports had the same names apart from case (``ci0`` and ``CI0``),
   and ngspice folds case, so they were one node. The digital nets now carry a
   ``d`` prefix.

Verilator build named ``.so``
   ngspice's ``vlnggen`` names its product after the first argument that ends
   in ``.v``, and there was none. The wrapper is passed through a ``.v`` link.

DAC charge off by 0.07 to 0.5%
   ``meas integ`` over the coarse time points did not match the simulator's
   own first backward-Euler step after each edge. The ``dacmatch`` bench now
   integrates each measured source current on a 1 pF capacitor inside the
   simulation, which agrees within 2e-7 % between 0.5 ns and 20 ps steps.

Trim sweep step measured across the sign change
   The code sweep first took the step from code 0 to code -31, which read
   1.1%. Only adjacent codes count as a step now.

Trim search stopping beside the best code
   The search stopped at the first sign change even after a jump of several
   codes. It now needs a sign change between adjacent codes.

OTA current mirrors off by 30%
   A 1.2 um diode mirrored into 9 um fingers gave a 30% current error. Every
   mirror in the OTA is now built from fingers equal to its diode, so ratios
   are finger counts.

OTA cascode out of saturation when fast and hot
   A plain long diode for the NMOS cascode bias let the cascodes leave
   saturation below 0.56 V of output at ff, 85 C. The cascode gates now come
   from a replica at the cascode's own current density, lifted by an rppd IR
   drop.

OTA DC gain near 45 dB
   The lv NMOS intrinsic gain is only about 20 at 0.3 V, so equal branch
   currents gave about 45 dB. The sinks and cascodes are 1.5 um long and the
   output branches carry half of the input current, which gives 52 to 56 dB.

Stage-1 settling at 26 ns
   The first cut had a 38 MHz crossover and took 26 ns at tt. The tail went from
   200 to 320 uA and the input pair was widened, for 56 MHz and 17 ns.

Common-mode feedback slow to start
   The feedback node floats at DC and gate leakage starts it near VDD, so the
   output common mode started near 0.07 V and the switched capacitors, at half
   the sense capacitors, took many clocks to recover. They are now equal to
   the sense capacitors, so a start-up error halves every clock. The
   whole-modulator bench also starts the four feedback nodes, the summing
   nodes and the outputs at their working levels with ``.ic``, because the
   operating point cannot find nodes that are joined to the rest only through
   capacitors.

PMOS fingers wider than 12 um
   The kit's PMOS model loses current in fingers wider than about 12 um (30% at
   16 um, 99% at 30 um), which made 40 um single-finger transmission gates
   NMOS-only. Every PMOS finger is now 12 um or less.

Stage-1 input sampling distortion
   A 40 um transmission gate sampling 0.15 V per side through 500 ohm gave
   -37.7 dB of third harmonic at ss, 1.08 V, -40 C, where both halves are near
   threshold at the 0.6 V common mode. The stage-1 input switches are
   bootstrapped NMOS (-87.6 dB).

Integrators overloaded at enable
   The integrators were released by EN directly, but the rotation logic holds
   its selects for two clocks while EN passes its synchroniser. With every
   select low the DAC fed back full scale for two clocks, which drove both
   stages into saturation. While the logic is still disabled its selects now
   hold codes 4 and 3, the levels nearest zero.

Comparator reset kickback on the floating sum nodes
   With the comparators clocked by P1EB they were reset when P1E rose, just as
   the adder's sum nodes were left floating to track the inputs. The reset
   kickback of seven large PMOS input pairs pulled the sum nodes to -0.36 V,
   which forward-biased the reset switch junctions. The comparators now
   evaluate only from the falling edge of P1E until P1 falls (NOR of P1E and
   P1B), so every reset lands on a node that P2 resets anyway. A first try
   with NOR of P1E and P2 fired the comparators in the 1 ns gap between P2 and
   P1E on a zero input.

Threshold ladder against the real attenuation
   The ladder first assumed an adder attenuation of 0.5, but the seven
   comparator inputs on each sum node add about 2.7 pF against 0.6 pF of adder
   capacitance, and a fit over a transistor run gave 0.184. The thresholds were
   2.7 times too wide, which cut the quantizer gain to 0.37. The ladder now
   steps by 0.184 VREF / 7.

Whole-modulator run cost and step control
   The ``modulator_cost`` row allows 800 Newton iterations a clock, and a
   272-clock run took longer than the bench's first limit of 60 minutes, so
   every corner stopped in CI for three landings. The bench now has 95
   minutes. The first
   budget was 11 CPU seconds a clock (50 CPU minutes over 272 clocks). Matrix
   load, that is PSP evaluation, took 85% of the first runs (about 7 ms an
   iteration) and 84% of a 16-clock run at slow, and a profile of the running
   process put 80% in the PSP model and its maths calls, so the run time
   follows the MOSFET count. An iteration costs 15 to 20 ms here with three or
   more other runs beside it (about 12 us a MOSFET), so even 800 iterations a
   clock would take 45 to 60 minutes. One 16-clock deck took 17.2 ms an
   iteration in one run and 11.3 ms in another, which puts a 272-clock corner
   at about 1,000 iterations a clock at 50 to 80 minutes.

   The first landing (about 1,400 MOSFETs, 4,700 circuit equations) took 1,700
   to 3,000 iterations and 15 CPU seconds a clock under trapezoidal
   integration, 23 to 36 under gear. With a 1 ns print step, which also caps
   the internal step, every run stopped with "timestep too small" within ten
   clocks at a P1E, P1 or P2 edge. A 0.1 ns step ran 26 to 32 clocks in 30
   minutes without a stop, at several times the cost. XSPICE devices also cut
   ``trtol`` to 1 unless ``.option xtrtol`` restores it, and with a 1 ns step
   ``xtrtol=7`` took a clock from 49 to about 30 seconds (15 under trapezoidal
   integration without the logic). Every traced stop had the sensing inverter
   of the clock generator's RC delay half-way on a 7 ns ramp, just as the
   non-overlap latch and the phase drivers switched. Fixed selects in place of
   the rotation logic still stopped, so d_cosim was not the cause. With the
   delay capacitor cut from 0.3 pF to 14 fF or 75 fF the same netlist ran 4.8
   clocks under gear, with and without the logic, and tight tolerances (reltol
   1e-4, abstol 1e-13, vntol 1e-7) also got through, at 62 CPU seconds a clock.
   The RC gave way to the delay line of "P1E lead from a slow RC edge", which
   keeps the 7 ns lead without a slow ramp. The attempts since then:

   =======  ========================  ===========  ========  =======  ====================
   attempt  change                    iterations   time      MOSFETs  outcome
                                      a clock      points a
                                                   clock
   =======  ========================  ===========  ========  =======  ====================
   start    gear, 0.1 ns cap, 7 ns    2,495        776       1,349    33 s a clock
            RC delay (10 clocks at
            tt)

   1        step control: delay       about 1,000  195 slow  about    kept, unmet
            line, trapezoidal,        tt, 1,121              1,300
            xtrtol=7, 5 ns cap and a  slow
            20 fC charge floor (16
            clocks)

   2        devices: comparators,     1,029        214       1,223    kept, unmet
            select buffers, DAC
            rails (8 clocks at tt)

   3        solver: KLU, reltol       same with              1,223    KLU kept (12% less
            2e-3, gear                KLU                             time), the others
                                                                      dropped

   4        fewer MOSFETs in the      1,000 tt,    207 tt,   1,079    slow stopped at
            adder, branch             920 fast     198 fast           clock 85, waits on
            adder-threshold-plates                                    the branch
            (commit c328683, 272
            clocks)

   bench    attempts 1 to 3 (commit   969 tt,      201,      1,223    unmet, 62 to 68
            b178174, 272 clocks)      1,014 slow,  201, 199           minutes a corner
                                      938 fast
   =======  ========================  ===========  ========  =======  ====================

   The bench still uses the step control of attempt 1. Most time points fall on
   logic and clock edges, where the truncation error test holds the charges of
   small devices to the default floor of 10 fC. Raising that floor (``chgtol``)
   lets those edges take longer steps, while every integrator, DAC and sampling
   capacitor keeps its own relative tolerance. Over 16 clocks at slow from
   power-up the default floor took 1,355 iterations a clock and 20 fC took
   1,121. A floor of 30 fC stopped with "timestep too small" at slow during
   power-up, 50 fC stopped at slow after 6 clocks and ran at tt with 4% fewer
   iterations, and 100 fC stopped at tt and slow within 6 clocks (at tt after a
   2 ns step landed mid-edge in the delay line, under trapezoidal and gear
   alike). Over 32 clocks with the diagnostic clock of "Fast delay ramp as a
   diagnostic" the fit of every integrator step against its equation moved by
   under 1% and 0.2 mV between the default floor and 100 fC. A CI run (commit
   08527cf) stopped at fast after 59.6 clocks (3.72 us) with 20 fC, where the
   default floor had run 32 clocks at every corner. No setting had then run 272
   clocks at all three corners, and the stop was to be traced before the floor
   was kept.

   Attempt 2 removed the reference pair of every comparator and its own clock
   inverter (56 MOSFETs), made the select buffers single inverters (42) and
   steered the DAC units between two shared bottom-plate rails, 8 MOSFETs a
   unit instead of 20. Against that the X plates gained bootstrapped switches
   (28), the delay line 18 and the comparators' split input pairs 84, which
   their offset needs. Its 8-clock figures include KLU. In attempt 3 KLU took
   12% off the time at the same iteration count, a relative tolerance of 2e-3
   stopped with "timestep too small" within three clocks at tt and at slow, and
   gear took more iterations at every charge floor (1,488 a clock at slow with
   30 fC). Extra trapezoidal damping (``xmu=0.4``) stopped at once, and a
   higher ``itl4`` or ``abstol`` changed nothing.

   Attempt 4 cuts the adder. Its thresholds took eight MOSFETs a comparator (a
   half unit switched between two taps of a resistor ladder) and its X units
   two bootstrapped switches a path. On the branch the threshold of comparator
   j is a capacitor of \|4 - j\|/7 of a unit on each side, from one of two
   plates shared by the comparators of a path. One plate steps from VSS to VREF
   at P1ED and the other steps down, so the common mode stays put. The X units
   hang on the stage-1 bottom plates with no switch (plain gates read -69.8 dBc
   of third harmonic at slow in the ``distortion`` bench and no switch
   -82.4 dBc, schematic, hand runs of ``signoff sim``). Over the same 16 clocks
   at slow, side by side, an iteration fell from 13.6 to 11.95 ms (19,625 and
   19,636 iterations). The 272-clock hand runs of the bench deck gave 55.7 dB
   with no overload (largest quantizer input 1.10) in 58.3 CPU minutes at tt
   and 51.8 dB with one overload (1.20) in 52.5 CPU minutes at fast, and
   stopped at slow with "timestep too small" at 5.35 us (clock 85), at a
   comparator decision. At the speed of the last CI runs (5.0 million MOSFET
   iterations a minute) tt needs about 59 of the 60 minutes, so whether it
   finishes in CI, and with it ``function_typical`` and ``power``, would depend
   on the machine that day. The change waits on the branch until further
   savings put the run well inside the limit. Removing the 42 MOSFETs of the
   logic's output drivers as well (bridges driving the lines directly) made two
   of three 272-clock runs stop early, fast after 13 clocks and slow after 112.

   Hand runs of 16 clocks at tt from power-up (4 warm-up and 12 measured
   clocks, short record) took 18,180 Newton iterations, 3,012 accepted and 783
   rejected time points, about 4.8 iterations an attempt. No time point failed
   Newton. ngspice raises any ``itl4`` below 100 to 100, and ``itl4`` at 200
   and 400 gave the same 18,180 iterations, so every rejected point is a
   truncation error rejection or an event backup, at a few iterations each.
   Between events the step reaches 2 to 2.8 ns at about two iterations a point.
   The clock generator alone (trapezoidal, 5 ns cap, 48 clocks at tt, its bench
   loads) takes 133 accepted time points and 731 iterations a clock, against
   about 200 points and 970 to 1,000 iterations for the whole modulator, so its
   own edges set most of the run's time points:

   * 8 to 10 after each of the CLK source's four breakpoints, where the step
     restarts at 1 to 2 ps and doubles back,
   * about 15 for each delay-line ripple, in 0.3 to 0.5 ns steps for about 6 ns
     after each CLK edge,
   * 25 to 35 for each of the three phase cascades (P2 falling and P1 rising,
     P1E falling, P1 falling and P2 rising), in 30 to 80 ps steps.

   The rest of the circuit mostly rides on those points and sets the cost of
   each iteration. A stop-and-resume profile (which itself adds points) put
   about a third of a clock's iterations at the comparator decisions and the
   select changes after them, a quarter at P2 falling and P1 rising, a fifth at
   P1 falling and P2 rising and an eighth in the delay line. An edge costs
   about five iterations a time point, so fewer distinct edge instants a clock
   (register outputs and selects that change together, for example) would be
   the next step.

   The stops report "cause unrecorded". Newton fails at the first attempted
   step and again at every step cut down to 6e-21 s with no node named, so one
   bad step ends the run. Findings from hand runs, which do not yet add up to a
   cure:

   * ``xtrtol`` 10, 15 and 25 stopped at 573 ns, 827 ns and 100 ns, that is
     11.1 ns into a clock with the delay line mid-ripple, 14.1 ns (P1 rising)
     and 37.2 ns (the decisions). Two more runs at ``xtrtol=10`` stopped
     11.1 ns into a clock. One saved every node and stopped at 136 ns in the
     delay line, and with ideal resistors there (a diagnostic only) it ran
     through with 20% fewer time points but only 2% fewer iterations, because
     the longer steps each took more iterations. The other, 16 clocks at tt,
     stopped at 636 ns and ran through with fixed selects in place of the
     rotation logic or with native XSPICE buffers in place of d_cosim.
   * d_cosim cannot step back when ngspice rejects a step. Every run logs
     "XSPICE time is behind vtime" (553 times in a 272-clock run at fast), and
     in the two 272-clock runs that stopped, d_cosim's message header is the
     last line before the stop. ``irreversible=1`` did not stop those warnings
     (30 in 40 clocks at slow), and ``convabsstep=10``, which switches off
     XSPICE's input limiting on code models, changed the iteration count by
     0.1% and did not prevent a stop.
   * The logic's input bridges read 0.45 to 0.55 VDD as unknown. With reltol
     2e-3 a 16-clock run at slow stopped at 162.5 ns at a decision with that
     band and ran through with both levels at VDD/2. At the bench's own
     tolerances the two gave the same iteration count.
   * A bench clock with smooth tanh edges of the same 0.16 ns and no
     breakpoints stopped the whole modulator at its first falling edge, with
     100 iterations at every step cut, and the clock generator alone at its
     second edge (trouble with a delay-line node) under trapezoidal and gear
     integration, with ``itl4`` up to 5,000, reltol 1e-4, vntol 1e-4, abstol
     1e-9 or rshunt 1e9. With a breakpoint 0.4 ns ahead of each edge it stopped
     the whole modulator within two clocks. A 1 ns CLK edge in place of 0.2 ns
     changed the iteration count by 0.6%.
   * A five-stage delay line (rppd 0.5 um by 95 um a stage, 6.97 ns lead at tt)
     stopped in the ``clockgen`` bench at slow, 27 C, at a CLK edge with every
     node at rest (trouble with the supply's branch current), and ran with
     ideal resistors or rppd 1 um by 190 um. The cause was the bench's 20 ps
     step cap, which lands the time a hair short of a CLK breakpoint and forces
     a step of about 1e-20 s. With a 19.7 ps or 21 ps cap the same deck ran, so
     that stop says nothing about the delay line. With rhigh in place of rppd
     the lead moved from 6.66 ns at 85 C to 8.84 ns at -40 C at tt alone. The
     eleven-stage line stays.

   PSP evaluation is about 85% of an iteration and the clock generator's own
   edges set most of the time points, so 800 iterations a clock is out of reach
   with this circuit. The ``modulator_cost`` row stays printed as unmet with
   its best figure, 969 (tt), 1,014 (slow) and 938 (fast) iterations a clock on
   the 272-clock runs of commit b178174, and 1,000 (tt) and 920 (fast) on the
   branch.

Settling bench operating point at slow, 27 C
   With ``.option reltol=1e-4`` the operating point of the settling bench
   failed at slow, 27 C (gmin and source stepping both gave up), so the row had
   no value there. At 2e-4 it converges, and the node tolerance of about
   0.12 mV is still well inside the 0.2% band (0.58 mV on a 0.29 V step). The
   ``ota`` and ``settling`` benches now take their references and OTA currents
   from the bias block itself instead of bench sources.

P1E lead from a slow RC edge
   The 7 ns lead of P1E came from a 24 kohm, 0.3 pF RC read by an inverter,
   and every whole-modulator run with a step cap of 1 to 5 ns stopped with
   "timestep too small" while that inverter was mid-switch. The delay is now
   eleven stages, each an inverter into 21 kohm of rppd loaded by the next
   gate alone, so no gate sees an edge slower than about 1.2 ns. Without a MIM
   load per stage the lead spreads only 1.31 to 1 over the corners (5.9 to
   7.7 ns), where a MIM-loaded stage spread about 2 to 1.

Comparator clock pulse when P1 rises
   NOR(P1E, P1B) opened for about 100 ps every time P1 rose, because P1B falls
   one inverter after P1 while P1E needs a NAND and an inverter. The NOR
   output reached 73% of VDD, but the buffered clock dipped only 12%, so a
   check on the comparator clock alone hid it. The window now closes on P1DB,
   three inverters behind P1, and the clock stays under 0.5% of VDD between
   decisions. The ``clockgen`` bench probes the NOR output for that reason.

Adder X plates distorting the stage-1 sample
   At the slow corner the charge sampled on Cs read -62 dBc of third harmonic
   with the adder's X plates on the same pins. Their 2 um and 4 um
   transmission gates sit near threshold at 0.6 V, so the plates were still
   charging, nonlinearly, when P1E fell, and that current through the 500 ohm
   source moved the sample. The X plates now track through small
   bootstrapped switches at the same P1ED timing (-101.7 dBc at slow in a
   hand run). The -66 dBc that had been measured for the sampler alone was
   not reproduced: with the adder on its own copy of the source the sampled
   charge reads -105.8 dBc at slow. With the reworked clock generator the
   worst corner is typical, at -84 dBc, and its cause is not yet known.

Fast delay ramp as a diagnostic
   With the clock generator's RC made fast to get past "timestep too small",
   the lead of P1E shrank below a nanosecond and the comparators had no time
   to decide before P1 fell. The loop then ran with stale codes, and the
   stage-2 outputs swung to 0.9 V differential against the ideal loop's
   0.09 V, although each integrator step matched its equation within 2%
   (a fit of every transistor clock against the difference equations). Loop
   behaviour is judged only with the real lead.

Operating point at the slow corner
   The whole circuit has no DC operating point that ngspice can find at ss,
   -40 C: gmin and source stepping both fail and the transient fallback took
   over 6 CPU minutes without finishing. The clock generator alone converges
   only by source stepping. The modulator bench therefore powers up from a
   10 ns supply, reference and enable ramp, and the bias, the common-mode
   feedback and the integrators reach this corner's own working point during
   the warm-up clocks. The earlier start held every common-mode feedback node
   at VDD - 0.49 V whatever the corner.

DAC rail too slow when slow and cold
   With the DAC units steered between shared rails, the P plate first took
   16.8 ns to settle to 0.1% at ss, 1.08 V, -40 C, with a 5 ns tail. With its
   n-well at VDD the body effect left the PMOS about 0.1 V of overdrive at
   0.6 V, and the drop on the shared rail cut that further. The unit PMOS now
   have their wells on RAILA and the VREF switch its well on VREF, which took
   a 16 um PMOS at 0.6 V from 4.9 kohm to 1.5 kohm. The plate settles in
   8.7 ns with a 0.87 ns tail. The rail switch's gate feedthrough lifts
   VREFH by about 3 mV, which moves no DAC charge but does move the
   integrator's final value by up to 0.6%. A half-size dummy PMOS on RAILA
   would cancel it.

Subcircuit in another cell's file
   signoff finds a subcircuit only in the file of the cell that uses it or
   in a cell of that name. ``bootstrap_switch`` therefore has a file of its
   own, and ``dac_rails`` is defined in ``integrator_core.spice``.

Both input switches in every signoff run
   The integrator picks its input switch with ``.if (stage == 1)``: a
   bootstrapped switch in stage 1 and a transmission gate in stage 2. The
   netlist that signoff writes for its runs keeps the ``.if``, ``.else`` and
   ``.endif`` lines but places every device after them, so each integrator
   has both switches in parallel. It was found by counting the MOSFETs of
   the CI run's modulator deck (1,267) against a hand run of the same files
   (1,223). It likely explains why the distortion bench read -78.8 dBc at
   slow in signoff and -101.7 dBc in a hand run.

   Fix: the integrator no longer holds its input switch. Its first two
   ports are now the input capacitors' bottom plates, and the parent places
   a ``bootstrap_switch`` (stage 1) or the new ``input_gate`` cell (stage 2)
   in front of them, so no cell uses ``.if``. The top level, the ota,
   settling and distortion benches follow; the modulator deck has 1,223
   MOSFETs in signoff as in a hand run.

Comparator outputs flipping in reset at the slow corner
   The first 272-clock run at slow (ss, 1.08 V, -40 C, hand run of the bench
   deck on commit b178174) gave 38.9 dB against 54.2 dB at tt and 50.5 dB at
   fast, with no overload. The spectrum shows no notch: the in-band floor is
   flat near -55 dBFS. A fit of every clock against the loop's difference
   equations (integrator outputs at each decision, codes from DOUT) kept the
   I path and both second stages within 1% and 0.002 of full scale, but the
   Q-path first stage missed by -2/7 and +6/7 of full scale at clocks 49 and
   59, one and three DAC elements. A 62-clock rerun of the same deck that
   also saved the comparator outputs, the selects and the phases reproduced
   both clocks. The DAC had used the right code; the comparator outputs then
   changed about 2 ns before P1 rose, as P2 fell, while the comparators were in
   reset: three Q-path outputs rose together at clock 59 and one fell at
   clock 49, and the logic registered the changed code at P1. The loop kept
   converting, but DOUT disagreed with the fed-back code in those two
   clocks, and the resonators rang with the error.

   Two candidate causes were looked at. In the circuit: in reset the
   input-pair drains are not reset and sit near one PMOS threshold, the
   latch PMOS are on and only 0.5 um NMOS hold the latch nodes, so charge
   from the floating tail could reach a latch node when the sum nodes move.
   A hand-made variant of the comparator bench that steps the plates by 0.3
   and 0.6 V differentially, or by -0.6 to +0.6 V in common mode, after a
   low decision held the output within 4 mV at slow, and a deck with the
   adder, the clock generator, the bias and seven real comparators at slow
   made 81 decisions over 2.2 us with none in reset. In the simulation: the
   flipped outputs overshoot to 1.12 V and ring (1.04, 1.09 V), the mark of
   trapezoidal ringing. The same 62-clock deck under gear integration gave
   151 comparator transitions after the first microsecond with none in
   reset and no clock off its equation, where trapezoidal integration gave
   four in reset; gear took 94,588 iterations against 62,372. The flips
   therefore look like ringing of the integration method rather than a
   fault of the comparator, but the two runs follow different trajectories,
   so this is not shown.

   Both events fell while VCMC was still at 0.21 to 0.25 V on its way to
   0.35 V (see "References still starting in the measured clocks"). With the
   references settled before the record, the 280-clock run at slow under the
   same trapezoidal integration (``signoff sim`` of the bench, hand run on
   the files of the landing) had no comparator output change outside the
   evaluation windows over the 256 measured clocks, nor in the 133 clocks of
   an earlier run with 50 pF references, and read 56.8 dB. Its latch and
   set nodes of all fourteen comparators were saved, and no event was
   there to trace. The bench keeps trapezoidal integration and prints
   ``reset_flips`` at every corner (row ``reset_flips``, 0).

References still starting in the measured clocks
   VCMI and VREFH came from 15 kohm rppd dividers with 135 pF of MIM, and
   VCMC from one with 454 pF, time constants of 1.1 us and 3.5 to 4 us. From
   the modulator's 10 ns power-up at slow, VCMI reached 5% of its level at
   3.6 us and VCMC 1% only at 18.9 us, while the modulator measured from
   1 us and the settling bench at 0.79 us. Every transient figure up to then
   was taken on references that were still starting (VCMI 0.18 V in the
   settling bench, VCMC rising from 0.08 to 0.35 V over the modulator's
   record at slow). The capacitors had been sized for guessed packets, and
   ``bias_startup`` judged the bias currents alone, so nothing failed.

   A 32-clock modulator run at slow with the references saved gave the real
   packets. VCMI shows 12 mV of ripple a clock and VREFH 4.5 mV (the top
   plates and the DAC rails returning to them in P1), and VCMC 16 mV with
   10 pF on it, almost all the comparators' kickback. With a 1.6 kohm
   divider the loop's own start-up also pushed VCMI 14 mV above its level
   at clock 6, and it took about 15 clocks to come back, because the
   summing nodes sit some 12 to 33 mV above VCMI in P2 once the integrators
   run and return that common-mode charge every P1.

   A first fix with 0.8 kohm dividers and 50 pF (time constant 40 ns)
   settled in time but failed the reference error in the 280-clock runs at
   tt and fast: with no drift left, the level at the decisions still
   scattered from clock to clock by up to 1.27 mV on VCMI (tt) and 1.51 mV
   on VREFH (fast), because the packets move with the code and the signal.
   The fix sizes the capacitors from those packets and the resistors from
   the time constant: about 0.55 kohm and 150 pF on VCMI and VREFH, 1.8 kohm
   and 40 pF on VCMC, time constants near 80 ns, at about 0.37 mW drawn from
   VREF. The decoupling area falls from 0.48 mm2 to 0.23 mm2. In the
   ``bias`` bench the three references come within 0.1% 0.42 to 0.67 us
   after a 10 ns power-up, at every corner and at -40, 27 and 85 C (row
   ``reference_startup``, at most 1 us). The modulator's warm-up grew from
   16 to 24 clocks, so that the loop's own start-up has also died away when
   the record begins. Each transient bench prints its reference error over
   its measured window: 0.49 (tt), 0.25 (slow) and 0.85 mV (fast) in the
   280-clock modulator runs, 0.05 to 0.10 mV in the settling bench and
   under 0.02 mV in the distortion bench.

   Two figures moved once the references had settled. The stage-1 settling
   at slow, -40 C reads 20.9 ns (18.4 ns before), and the third harmonic of
   the sampled input reads -106 dBc at slow (-82.0 dBc before, schematic,
   ``signoff sim`` of the ``distortion`` bench), because the sampling top
   plates were being reset to a VCMI near 0.2 V.

Benches through the transient fallback
   signoff noted that the settling, distortion and DAC-matching benches
   reached their operating points only through ngspice's transient
   fallback, so a node might have floated at the start. All three now skip
   the operating point (``uic``) and start from zero. The settling and
   distortion benches ramp supply, VREF and EN in 10 ns and measure after
   the references have settled (row ``settling_reference_error`` and
   ``distortion_reference_error``). The DAC-matching bench has fixed
   sources, and every node of its rails and trim is set in the first P1,
   17 ns before the first charge is taken.

Whole-modulator run stopping at slow after the reference change
   With the 50 pF references, the 280-clock run at slow stopped with
   "timestep too small" at 8.356 us (clock 133, as P1 fell), 3.4 ns after
   d_cosim logged that ngspice had stepped back behind its time. Newton
   failed at every step cut down to 6e-21 s, which points at a jump rather
   than at the step size. d_cosim cannot step back, so a select change that
   ngspice rejected may reach its dac_bridge late, and the bridge output
   would then jump on the driver's gate. Each bridge now drives its output
   inverter through 1 kohm, the logic cell's own output resistance. That is
   not shown to cure the stops: the same netlist with the comparator codes
   entering the logic at VDD/2 (no unknown band) stopped at slow at
   9.788 us (clock 156, 1.6 ns after the decisions), while the netlist that
   landed ran all 280 clocks at tt, slow and fast. A stop stays a property
   of the exact netlist and settings, found only by running it.

   With the 150 pF references, no operating point of the modulator bench
   converged at slow even with every source at zero (gmin and source
   stepping and the transient fallback all failed at the first time point).
   The bench now starts from zero with ``uic``, as the settling and
   distortion benches do, which is what the power-up ramp stands for.

Comparator offset at the fast corner
   The comparator (tail 8 um in two fingers, latch NMOS 3 um) gives an
   offset sigma of 0.0685 LSB at fast (1.78 mV, 10 samples) against the
   1/22 LSB (0.0455) that the noise budget allows. The input pair's drains
   sit one PMOS threshold above the latch nodes, and those must reach about
   0.45 V before the NMOS pair regenerates. At fast the drains then reach
   1.0 V with the tail at 1.08 V, so the pair decides in triode and passes
   most of the latch offset to the input. Switching the kit's mismatch off
   one device group at a time split the sigma at fast into 0.95 mV from the
   input pair, 1.14 mV from the latch PMOS, 0.90 mV from the latch NMOS and
   0.45 mV from the rest. Larger latch devices made it worse (6 um x 1 um
   NMOS gave 2.0 mV), because their capacitance keeps the pair in triode
   longer, and a 1.5 times wider input pair lowered the adder gain from
   0.152 to 0.133 and left 0.061 LSB.

   A weaker tail was the only change that moved the offset much, and it
   slows the decision in step. 24 resizings were run on the comparator
   bench, each with 10 samples at fast and the decision at slow, -40 and
   85 C. They lie on one line between the two rows:

   ====  ==========================================  ==========  =============
   run   change from the comparator as it is         fast sigma  slow decision
   ====  ==========================================  ==========  =============
   0     none                                        0.0685      1.629 ns
   3     latch NMOS 6 x 1 um                         0.0784      2.142 ns
   5     latch PMOS 24 x 0.2 um, 2 fingers           0.0621      1.847 ns
   9     tail 4 x 0.26 um                            0.0486      1.991 ns
   14    run 9 with latch PMOS 12 x 0.2 um           0.0475      2.093 ns
   21    tail 3.5 um, latch NMOS 2 um, buffer        0.0448      2.050 ns
         NMOS 0.26 um long
   23    run 21 with the tail at 3.8 um              0.0464      1.992 ns
   ====  ==========================================  ==========  =============

   Run 23 met ``comparator_decision`` at every corner and temperature and
   ``comparator_offset`` at tt (0.0343 LSB, 30 samples), but it stopped the
   whole-modulator run with "timestep too small" in four of five 280-clock
   runs (tt at clock 41, fast at clock 197, both tt mismatch samples), each
   within a nanosecond of a decision or of the reset that follows it. The
   comparator bench had shown the same with several of the variants. The
   comparator therefore stays as it was, which ran the 280 clocks at every
   corner, and ``comparator_offset_corners`` stood on the pending list with
   the fast figure until the neutralizing caps and the bench's 1 fC floor
   (see "Whole-modulator run stopping at the decisions with the
   neutralizing caps"). Meeting both rows with margin needs a change of
   structure rather than of sizes, such as keeping the pair out of triode
   while it decides (a reset of the drains as well as the latch nodes) or a
   larger adder unit, which raises the gain over the comparator's input
   capacitance, and any such cell has to run the whole modulator at every
   corner before it lands.

Whole-modulator run stopping after the core was drawn
   Moving the DAC unit capacitors into the drawn core (and their switches
   into ``dac_switches``) changes no device and no net, only the names and
   the order in which ngspice meets them, and the extracted core brings 197
   finger-level MOSFETs and 395 parasitic capacitors (down to 1 aF) in place
   of 36 MOSFETs. Each change moved the "timestep too small" stops of the
   280-clock run, which stay a property of the exact netlist and options:

   =============================================  ===================================
   netlist and options                            outcome of the 280-clock runs
   =============================================  ===================================
   resized comparator, extracted core             stopped at tt (clock 41), fast
                                                  (clock 197) and both tt mismatch
                                                  samples (clocks 87 and 145), each
                                                  at a decision or the reset after it
   comparator as landed, extracted core           stopped at slow at 5.138 us (clock
                                                  82, as P1 rose), with and without
                                                  the bridge resistor moved into the
                                                  driver (bit-identical runs)
   the same with the core's schematic             stopped at slow at 0.413 us
   extracted core, default charge floor           no stop up to clocks 261 (slow), 244
                                                  (tt) and 260 (fast), where the runs
                                                  were ended to free the cores
   extracted core, rshunt 1e12 ohm                all 280 clocks at every corner, with
                                                  one quantizer overload at slow (largest
                                                  input 1.144 against 8/7)
   extracted core, bridge edges 300 ps            all 280 clocks at every corner, no
   (landed)                                       overload (largest input 0.96 to 1.03)
   =============================================  ===================================

   Newton failed at every step cut down to 6e-21 s in each stop, as in the
   earlier ones. The rotation logic's output bridges now switch in 300 ps,
   the edge of a small logic cell driving its wire, in place of 100 ps. The
   landed netlist took 990 (tt), 996 (slow) and 947 (fast) Newton iterations
   a clock, within 2.2% of the previous landing's 968, 1,009 and 938.

   The two runs that finished beside it show how far one trajectory carries
   over 256 clocks: the SNDR read 53.8, 55.8 and 55.3 dB with rshunt against
   54.9, 54.6 and 51.3 dB with the slower edges (tt, slow, fast), and the
   largest quantizer input at slow 1.144 against 0.96. The slow corner's one
   overload in the rshunt run lies 0.1% past the edge of the last level, so
   the ``overload`` row has little margin at slow, and a record of 256
   clocks cannot show its rate.

OTA gain under mismatch in the model bench
   The model bench first took the OTA gain from the ``ota`` bench's circuit
   with the sample's mismatch. At fast, sample 2 read 35.4 dB for stage 1
   where nominal devices give 53.7 dB, and the model's SNDR fell to 55.7 dB.
   The ``ota`` bench holds the transfer phase with the summing nodes on
   1 Gohm and no DC feedback around the OTA, so a few millivolts of offset
   drive the output into a rail. A real integrator never sits there, because
   the damping branch resets its memory every clock. The model bench now runs
   the OTA gain, crossover and ``.noise`` decks with the kit's nominal device
   sections and keeps the sample's mismatch for the DAC units, the
   comparators and the input network.

Model bench too slow for CI
   The first model bench ran the ``distortion`` bench's deck as it is, and a
   run took 13 minutes with eight runs on eight cores, 8 of them in that deck
   (sixteen warm-up clocks for the bias block's references and tight
   tolerances). The configuration needs 18 model runs, and the DAC2 fault 15
   more, which would have taken CI past its limit. The model bench now runs
   the same input network with VCMI and VCMC from sources at the bias block's
   levels, two warm-up clocks and the default tolerances: 97 CPU seconds
   instead of about 500, and -109.9 dBc at tt where the ``distortion`` bench
   reads -107.9 dBc. The comparator search takes 9 bisection steps (0.002 LSB)
   instead of 11, and the trim runs of the unit deck two clocks instead of
   nine. Even so, the clean-clone CI run of commit 7f3f231 took 116 minutes,
   36 of them in the fault check, which reruns the DAC2 fault's fifteen model
   runs two at a time. The five block decks of a model run are independent,
   so they now run side by side, one ngspice thread each, and a rerun takes
   the time of its longest deck (2.3 minutes at fast instead of about 4).

Bridge delays from the routed logic
   The comparator bridges of the transistor bench carried an estimated 1.5 ns
   for the path from the comparator codes to the DAC selects. The routed
   logic reports 4.413 ns with the slow library, 2.792 ns typical and
   1.867 ns fast (5% derate included), so the selects settle 2.3 ns before
   P2 rises at slow instead of 5.2 ns. With the bridges at these figures
   rounded to 10 ps (4.41, 2.79 and 1.87 ns) the 280-clock runs stopped with
   "timestep too small" at tt (1.600 us, clock 25, 1.5 ns after a decision)
   and at slow (16.476 us, clock 263, at a decision), while fast ran through
   (51.3 dB, no overload, 946 iterations a clock). Two variants were run at
   tt and slow:

   ====================================  =====================================
   variant                               outcome of the 280-clock runs
   ====================================  =====================================
   tt 2.792 ns, slow 4.413 ns (the       tt all 280 clocks, 53.5 dB, 994
   flow's figures to the picosecond)     iterations a clock; slow all 280
                                         clocks, 54.3 dB, 992 iterations
   rshunt 1e12 ohm, 10 ps figures        tt all 280 clocks, 55.3 dB; slow
                                         stopped at 3.851 us (clock 61)
   ====================================  =====================================

   The bench keeps the picosecond figures at tt and slow and 1.87 ns at fast,
   which ran. As before, a stop belongs to the exact netlist and options: the
   2 to 3 ps between the rounded and the picosecond figures change no
   decision that the circuit makes, only the simulator's time steps. The
   whole-modulator run with the routed delays takes 994 (tt), 992 (slow) and
   946 (fast) Newton iterations a clock, within 2.7% of the 968, 1,009 and
   938 of the baseline.

Fundamental at the fast corner
   The whole modulator's fundamental read -6.52 dBFS at fast against
   -6.20 dBFS at tt and -6.09 dBFS at slow, for a -6.02 dBFS input, which put
   the agreement with an ideal-gain model at 0.50 dB, on its limit. The loop's
   signal transfer is one in band, so the fundamental follows the ratio of
   the stage-1 input charge to the DAC's charge for equal levels. The model
   bench's unit deck measures that ratio on the extracted core and the
   schematic input branch: 0.982 at tt, 0.985 at slow and 0.959 at fast. Part
   of it is Cs (one square of 1.05 pF sized from the nominal area and edge
   densities) against seven 10 um units, whose perimeter share differs, and
   the rest at fast, 2.3% of the input charge, was not traced to a device.
   The model takes the ratio as ``input_gain``, and the agreement at fast is
   0.15 dB.

Quantizer trip points 1.26 times the thresholds
   On the real adders in the loop's timing (the ``quantizer`` bench: both
   adders with their fourteen comparators, the clock generator and the bias
   block, X through 500 ohm with the first stage's samplers on the pins)
   every comparator tripped outward of (2j - 8)/7 of full scale, by up to
   0.886 to 0.914 LSB at tt (-40, 27 and 85 C), a fitted scale of 1.26. The
   sum nodes carried the thresholds exactly before the decision, so the
   shift arose while the comparators evaluated. The model bench had taken
   each offset from a replica that decides alone from reset, and the
   comparator bench drives ideal plates, so neither saw it.

   Cause: as the seven comparators of a path evaluate, the input pairs' drains
   rise and part, and each comparator's gate charge changes in proportion to
   its own V - threshold. On the shared X, A and B plates these changes add up
   to seven times V, which pulls every sum node back against V. A probe with
   the other six comparators' clocks held off, and a bench variant that clocks
   only the comparator under search, put the trip points within 0.014 LSB of
   their thresholds.

   Fix: a 100 fF cap_cmim from each drain to the opposite input, which cancels
   most of the kick at its source. The pair's charge grows from slow to fast
   while a MIM cap does not, so the trip points stay outward at fast (scale
   1.075, 0.239 LSB at 85 C) and move inward at slow, -40 C (0.897, 0.351
   LSB); 0.127 LSB at tt (hand runs of the ``quantizer`` bench, schematic).
   ``quantizer_trip`` (0.1 LSB) stays on the pending list after three
   recorded attempts (``doc/attempts/quantizer_trip_*.txt``). Isolating
   resistors between each comparator's plates and the shared plates, with
   65 fF caps, met 0.1 LSB everywhere but at fast, 85 C (0.126), but the
   floating plates raised the common-mode kick: the decision at slow, 85 C
   went past 2 ns, and with a wider tail the comparator stayed high after a
   high decision 1 mV beyond its offset in 4 to 5 of 30 samples at tt. The
   caps alone keep every sample deciding; the decision at slow, 85 C is
   1.91 ns.

   The model bench now takes every comparator's offset as its trip point less
   its threshold, from the ``quantizer`` bench's circuit (one deck a path,
   with bench references, two warm-up clocks and five search steps, the
   sample's mismatch), and its noise adds the first OTA's hold-phase output
   noise, which its own damping capacitor and the other path's cross
   capacitor sample in P1. At fast, five samples: 57.98 to 58.49 dB SNDR with
   100 fF against 57.11 to 57.92 dB with 80 fF, whose trip points stay
   0.314 LSB outward there.

Whole-modulator run stopping at the decisions with the neutralizing caps
   With the comparator's 100 fF neutralizing caps, the clean-clone CI run of
   commit d978468 stopped with "timestep too small" at slow (10.663 us, clock
   170) and fast (10.537 us, clock 168), each 1 to 2 ns after P1E fell, while
   the comparators decided. The comparator bench's fast sample 10 stops the
   same way on the bisection step 5 uV from its trip point, where the decision
   is near metastable. In evaluation the PMOS pair's drains rise from about
   0.35 V to VDD together, and the caps carry that rise onto the floating sum
   nodes, which climb by 0.3 V (slow) to 0.55 V (fast) in common mode. We
   first took the loop from each drain through its cap to the other input,
   whose gain exceeds one near metastability, for the cause of the stops.

   A series resistor in each cap, meant to give that loop a time constant,
   did not remove the stops and was not kept. With 2 kohm (ideal, or rppd
   0.5 x 3.7 um) the comparator bench's fast sample 10 ran, but sample 6
   (ideal) or sample 4 (rppd placed after the latch) stopped instead, and the
   resistors delay the cancellation: the ``quantizer`` bench gave 0.36 to
   0.39 LSB at tt and 0.47 to 0.50 LSB at fast (-40 and 27 C), against 0.10
   to 0.14 and 0.24 without them (hand runs of ``signoff sim`` on the files
   of commit 7477f26 with the resistors added).

   The comparator bench's stops are the charge floor's. A one-trial deck of
   the stopping step ran through with a 1 fC or 0.1 pC floor, with
   ``reltol=1e-4``, ``rshunt=1e12`` or ``trtol=1``, or with a 20 ps step cap,
   and stopped with the default floor, ``gmin=1e-11`` or ``abstol=1e-13``.
   The bench now uses a 1 fC floor: every sample runs at every corner, no
   offset moves by more than 0.0011 LSB from the default floor's where both
   ran, and five runs repeated with 0.1 fC (fast at -40 and 85 C, fast
   samples 3 and 10, slow at 85 C) moved none by more than 0.0003 LSB and
   no decision by more than 0.02 ns. The nominal offset at fast, -40 C moved
   from -0.016 to 0.000 LSB. Offset sigma: 0.0358 LSB at tt (30 samples),
   0.0245 at slow and 0.0361 at fast (10 samples each), so
   ``comparator_offset_corners`` is met (hand runs of ``signoff sim`` on
   commit 46fda4d with the 1 fC floor).

   The 280-clock runs were repeated with other solver settings (hand runs of
   the bench's netlists, whose circuit is that of commit 7477f26; the 22 fC
   floor at slow and fast only, tt and fast with 9 fC not run to the end):

   ==============================  ==================================================
   setting                         outcome
   ==============================  ==================================================
   charge floor 20 fC, gmin 1e-11  the same stops as the CI run at slow and fast;
                                   tt ran
   rshunt 1e12 ohm                 stopped at fast (3.287 us) and tt (12.79 us);
                                   slow ran
   charge floor 22 fC              stopped at slow (7.01 us); fast ran, VREFH
                                   1.44 mV from its final level
   charge floor 21 fC              stopped at tt (0.73 us); slow and fast ran
   charge floor 19 fC              stopped at slow (8.32 us); tt and fast ran
   charge floor 18 fC              all 280 clocks at every corner: 56.4, 54.1 and
                                   54.6 dB, 987, 1,095 and 966 iterations a clock,
                                   VREFH 1.22 mV from its final level at fast
   charge floor 12 fC              stopped at slow (5.79 us)
   charge floor 11 fC              all 280 clocks at every corner: 57.2, 58.5 and
                                   56.8 dB, 0 overloads, 0 reset flips, reference
                                   error 0.27, 0.19 and 0.41 mV, 1,186, 1,250 and
                                   1,094 iterations a clock
   charge floor 10 fC              stopped at tt (0.10 us, in the power-up); slow
                                   (53.6 dB, 0.18 mV) and fast (57.6 dB, 0.34 mV)
                                   ran
   charge floor 9 fC               stopped at slow (9.79 us)
   ==============================  ==================================================

   With 18 fC VREFH left its final level by up to 1.22 mV at single
   decisions at fast, against 0.67 mV before the caps, which fails
   ``modulator_reference_error``. Those excursions are the floor's, not the
   circuit's. At the start of every P1 the DAC rails return to VREFH and lift
   it by about 1.75 mV, which the divider draws back with its 80 ns time
   constant, so VREFH at the decision 25 ns later still carries most of the
   step. We ran the fast corner's netlist for 40 clocks under other settings
   (VREFH at the decisions of clocks 20 to 39):

   ================  =======================  ============  =================
   setting           iterations in 40 clocks  P1 step       spread at the
                                                            decisions
   ================  =======================  ============  =================
   trap, 18 fC       38,301                   1.24-2.91 mV  1.38 mV
   trap, 10 fC       44,790                   1.53-1.84 mV  0.21 mV
   trap, 5 fC        51,776                   1.65-1.80 mV  0.10 mV
   trap, 1 fC        67,908                   1.74-1.78 mV  0.02 mV
   gear, 20 fC       59,790                   1.74-1.76 mV  0.01 mV
   gear, 18 fC       62,155                   1.74-1.77 mV  0.02 mV
   ================  =======================  ============  =================

   The step is the same every clock once the floor is tight enough, so the
   circuit's VREFH does not move with the codes. The bench takes 11 fC, the
   loosest floor below 18 fC that ran every corner. It resolves the
   references to within a few tenths of a millivolt, but it is not shown to
   be past the loop accuracy's floor: the 256-clock SNDR moves by several dB
   from one setting to the next (53.6 to 58.5 dB at slow), which is the
   trajectory's scatter, so the whole-modulator figures remain function
   figures (design review D13).

   The 11 fC floor costs 1,186 (tt), 1,250 (slow) and 1,094 (fast)
   iterations a clock, 20%, 14% and 13% over the 18 fC figures and 19%, 26%
   and 16% over the 994, 992 and 946 of commit 7f3f231. The slow run sets the
   bench's time in CI: scaled by its iterations, about 43 CPU minutes against
   38.

   With the trim's Cm at 1.19 um the 11 fC floor stopped the run at fast,
   and the bench now takes 12 fC, which runs every corner on that netlist
   at 1,139 (tt), 1,229 (slow) and 1,083 (fast) iterations a clock (design
   note "Trim reach short through the first integrator").

Trim reach short through the first integrator
   Read through the first I integrator, the trim with 1.15 um square Cm
   reached 0.972% at slow, 85 C and 0.995% at slow, 27 C on its shorter (the
   positive) side, against 1.088% or more into the ``dacmatch`` bench's
   ideal virtual ground. The ``trimread`` bench reads it there: extracted
   core, clock generator, bias, DAC switches, trim, the Q path's first stage
   and the I path's second stage as load, each gain as code 7 less code 0 in
   one P2 from the discharged integrator, DAC2 against DAC1. Its other
   figures with 1.15 um: reach 1.023% at slow, -40 C, 1.033 to 1.052% at tt
   and 1.054 to 1.062% at fast, steps 0.0335 to 0.0354% (hand runs of
   ``signoff sim`` on the files of commit e3f6b8f and this bench).

   Cause. A reading swings the stage-1 output by about 0.59 V on each side
   of zero (differential), and at the end of that swing the OTA's
   incremental gain at slow, 85 C is about 40, against an average of about
   154 over the swing. DAC1 and DAC2 see the same average gain, which
   cancels in their ratio, but the trim's charge is the last part of DAC2's
   and moves the output at the incremental gain, so about 8.7% of the reach
   is lost there. The summing node's residual takes about 2.6% more of the
   trim node's 210 mV swing. In hand runs at slow, 85 C (decks not kept),
   the reach read 1.083% with the stage-1 feedback capacitors doubled, which
   halves the swing; ideal VCMI and VREFH changed nothing; the switches from
   the trim node to the top plates settled within 0.05%; and the trim node
   kept its charge through P2. The ``dacmatch`` bench holds the top plates
   at VCMI and so never sees the OTA.

   Fix. An OTA with more gain at the end of its swing would mend the cause,
   but it would change the drawn core and every row on it, and was not
   tried. The trim is sized instead: every Cm is a 1.19 um square (7% more
   capacitance, chosen to put the shortest reach near 1.04% and the largest
   step near 0.038%). Through the first integrator the reach reads 1.042%
   (slow, 85 C) to 1.138% (fast, -40 C) with steps of 0.0358 to 0.0378%,
   and 1.041 to 1.133% at the four crossed corners; into the ``dacmatch``
   bench's ideal ground the steps read 0.0376 to 0.0378% and the reach
   1.166 to 1.170%, with a DAC1/DAC2 mismatch after the search of 0.0008 to
   0.0187% over the 30 tt samples; the model bench gives an SNDR after trim
   of 57.2 to 60.0 dB over its fifteen samples (hand runs of ``signoff
   sim`` on commit 91cac04, repeated on commit 5d33f90 with the same
   figures).

   First attempt, not kept (commit 91cac04). The whole-modulator runs of
   the resized netlist with the bench's 11 fC charge floor ran all 280
   clocks at tt (56.5 dB, 1,189 iterations a clock) and slow (54.4 dB,
   1,252), but stopped with "timestep too small" at fast, at 12.10 us (clock
   193, 37 ns in, as comparators 3 and 4 of the I path decided), as the
   numerics of a changed netlist can (see "Whole-modulator run stopping at
   the decisions with the neutralizing caps"). With ``itl4`` at 40 and 100
   it stopped at the same instant, and with a 10 fC floor it ran all 280
   clocks at fast (1,125 iterations a clock; not run at tt and slow).

   Second and third attempts. With a 12 fC floor the resized netlist runs
   all 280 clocks at every corner: 58.3 (tt), 54.1 (slow) and 54.7 dB
   (fast), 0 overloads, 0 reset flips, reference error 0.25, 0.18 and
   0.40 mV, 1,139, 1,229 and 1,083 iterations a clock, 4, 2 and 1% under
   the 11 fC figures of the 1.15 um netlist. Every Cm at 1.18 um with the
   11 fC floor also ran every corner (55.9, 48.5 and 55.7 dB, 1,187, 1,254
   and 1,093 iterations a clock), but its reach through the first
   integrator is 1.025% at slow, 85 C. The trim keeps 1.19 um and the
   modulator bench takes 12 fC (hand runs of ``signoff sim`` on commit
   5d33f90, the 1.18 um runs on the files of commit dbeb0ea with every Cm
   at 1.18 um; floors of 13 to 17 fC were not run on this netlist). The
   SNDR moves by several dB between the two, as other floors on one netlist
   also move it (53.6 to 58.5 dB at slow, "Whole-modulator run stopping at
   the decisions with the neutralizing caps"); these are function figures
   (design review D13).

   The bench. Read first, DAC1 came out 0.14% under the DAC2 readings of
   code 0 that followed it at slow, -40 C, and the steps at zero read 0.022
   and 0.044%. A pair of readings that is not used now comes first, so that
   every used reading follows one of the opposite sign; with it the steps at
   zero read 0.0337 and 0.0332% there. With one clock a reading instead of
   two (15 ns of discharge) a reading kept a trace of the one before (code 0
   read 1.1% apart from DAC1 at slow, 85 C). Solver settings at tt, 60-clock
   runs of an earlier schedule (first reading at clock 10, no unused pair;
   steps at zero and at the carries into bit 4, against gear with a 1 fC
   floor):

   =================================  ==========  ==================  =========
   setting                            iterations  largest step moved  reach
                                                                      moved
   =================================  ==========  ==================  =========
   gear, reltol=2e-4, 1 fC            223,001     (reference)
   gear, reltol=2e-4, 10 fC           143,365     0.00014%            0.00006%
   trap, reltol=2e-4, 1 fC            159,275     0.00015%            0.00010%
   trap, reltol=2e-4, 10 fC (bench)   106,947     0.00049%            0.00004%
   gear, reltol=1e-3, 10 fC           82,323      0.00076%            0.00012%
   trap, reltol=1e-3, 10 fC           55,532      0.00218%            0.00030%
   =================================  ==========  ==================  =========

   At slow, 85 C a 30 fC floor, ``reltol=3e-4`` or ``trtol=12`` cut the
   iterations by 12 to 21% and moved single steps by 0.0006 to 0.0010%; a
   2 ns step cap cut 6%. The bench runs 68 clocks: 1,930 to 2,090
   iterations a clock, about 9.7 CPU minutes a run with eight runs at once,
   so its nine runs add about 87 CPU minutes, some ten minutes, to CI: the
   spec check of the clean-clone CI run of commit 9d06ae5 took 74 minutes,
   against 64 for commit dc1c157, and the whole run 99 minutes.

CI stopped at its limit
   The clean-clone CI run of commit 6774663 was stopped at its 120 minutes
   on the machine that lands commits, where commit dbeb0ea, with the same
   benches, had run in 95. A clean-clone run of the same commit here took
   125 minutes for its spec check alone, against 74 for commit 9d06ae5, and
   its whole-modulator transients took 62, 68 and 58 CPU minutes against
   51, 56 and 48 in hand runs of the same netlist: a machine's speed moves
   that much from one run to the next, and the path through CI left no room
   for it.

   Cause, read from the start and end times of that run's folders. The
   locked table's first rows are the model bench's, so its 18 runs held all
   eight slots for the first 30 minutes, and the whole-modulator runs
   started only then (69 minutes at slow). The ``quantizer`` bench's nine
   runs, the longest of the block benches (873 CPU seconds at tt, 27 C),
   were queued among the last and ran on 25 minutes after the
   whole-modulator runs had ended. The fault check reran the DAC2 fault's
   fifteen model runs two at a time, each as long as its longest deck, a
   path's quantizer search (233 CPU seconds of the 620 of tt sample 1 under
   gear), 6 to 7 minutes a pair.

   Fix. The model bench's quantizer decks use trapezoidal integration: 148
   CPU seconds instead of 233 for the I path of tt sample 1, so a model run
   takes about 455 CPU seconds instead of 620 and a fault rerun's longest
   deck 0.64 of its time. Of the 252 trip points of the 18 model runs at
   tt, slow and fast (hand runs of ``signoff sim`` on commit 7e70383), 236
   are within 1e-4 of full scale of gear's in the CI run of commit 6774663,
   four within 0.001 LSB, and twelve one search step away (0.037 to 0.113
   LSB): a decision that falls within the numerics of a trip point sends the
   rest of the search to one side, under either method. The comparator
   offsets add -70.8 dB or less to the model's in-band error
   (``error_offset_db``). The SNDR after trim moves as any change of the
   parameters moves it (tt sample 1, whose trip points all stayed within
   1e-4, reads 58.53 dB against 59.22): 57.40 to 59.72 dB over the fifteen
   samples against 57.24 to 60.02, image rejection 77.0 dB or more. The
   project's own rows are ordered with the benches of the longest runs
   first (``quantizer``, ``trimread``, ``distortion``, the DAC sweep), so
   that they run beside the whole-modulator runs and the short runs fill the
   end. Neither changes a circuit or a limit. The clean-clone CI run of
   commit 6ad61f4 here, on a day when its whole-modulator runs took 64, 68
   and 60 CPU minutes, ended in 122 minutes: spec check 100 (the
   whole-modulator runs started 20 minutes into it instead of 30, the
   quantizer runs 36 instead of 81), fault check 21. That is still over
   the 110 minutes CI is to keep (pending ``ci_length``); the
   whole-modulator runs alone hold the spec check for over an hour on such
   a day.

   Not taken (single runs timed here, tt sample 1 or tt, 27 C):

   * Trapezoidal integration in the ``quantizer`` bench: 539 CPU seconds
     instead of 873 at tt, 27 C, but three of each path's trip points moved
     by 0.008 of full scale and the figure there from 0.127 to 0.098 LSB,
     across the row's limit. The bench keeps gear, and its figures stay
     those of the pending row.
   * A 1e-14 floor with trapezoidal integration in the model's decks (107
     CPU seconds): in runs with each path split into two decks, comparators
     Q2 and Q3 of fast sample 2 and Q1 of slow sample 1, whose searches
     there follow the same decisions as in one deck, moved by 0.11 LSB.
   * Each path's search split into two decks side by side (comparators 1 to
     4 and 5 to 7) would have halved a fault rerun's longest deck, but
     comparator Q5 of slow sample 1 then tripped 0.075 of full scale away,
     under gear as well: a comparator's trip point depends on the decisions
     before its search (design review D12 (a)), so each path stays one deck.
   * Trapezoidal integration in the model's distortion deck read HD3 at
     -95.4 dBc against -123.2 under gear; KLU in the quantizer deck took 243
     CPU seconds against 233, and trapezoidal integration in the unit deck
     26 against 28.
