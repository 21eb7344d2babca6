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
