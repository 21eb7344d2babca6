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

Whole modulator stops with "timestep too small"
   Every whole-modulator run with a 1 ns print step (which also caps the
   internal step) stopped within the first ten clocks with "timestep too
   small", at a P1E, P1 or P2 edge. With a 0.1 ns step the bench ran 26 to 32
   clocks in 30 minutes without a stop, at several times the cost. With the rotation logic
   replaced by fixed selects it still stopped, so d_cosim is not the cause.
   In every stop that was traced, the last time points show the clock
   generator's RC delay mid-edge: the sensing inverter sits half-way while its
   input ramps with a 7 ns time constant, just as the non-overlap latch and the
   phase drivers switch. With the delay capacitor cut from 0.3 pF to 14 fF or
   75 fF (a faster ramp, a shorter delay), the same netlist ran 4.8 clocks with
   gear integration, with and without the logic. Tight tolerances (reltol
   1e-4, abstol 1e-13, vntol 1e-7) also got through, at 62 CPU seconds a clock.
   The fix to carry forward is a delay line whose inverters never see a slow
   ramp, which keeps the 7 ns that the comparators and the logic need.

Cost of the whole-modulator run
   One clock of the whole modulator (about 1,400 MOSFETs, 4,700 circuit
   equations) costs 15 CPU seconds with trapezoidal integration and 23 to 36
   with gear, against the 11 s (50 CPU minutes over 272 clocks) that the budget
   allows. Matrix load, that is the PSP evaluation, takes 85% of it, about
   7 ms an iteration, and a clock takes 1,700 to 3,000 Newton iterations. Two
   settings made it worse at first. A 0.1 ns print step caps every internal
   step at 0.1 ns, and XSPICE devices cut trtol to 1 unless ``.option xtrtol``
   restores it. With a 1 ns step, ``xtrtol=7`` took a clock from 49 to about
   30 seconds, and trapezoidal integration without the logic to 15.

Settling bench operating point at slow, 27 C
   With ``.option reltol=1e-4`` the operating point of the settling bench
   failed at slow, 27 C (gmin and source stepping both gave up), so the row had
   no value there. At 2e-4 it converges, and the node tolerance of about
   0.12 mV is still well inside the 0.2% band (0.58 mV on a 0.29 V step). The
   ``ota`` and ``settling`` benches now take their references and OTA currents
   from the bias block itself instead of bench sources.
