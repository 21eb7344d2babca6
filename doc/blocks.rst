Blocks and ports
================

Every analog block is a hand-written SPICE subcircuit in ``spice/``, one block a
file, named as the subcircuit. Supplies are ``VDD`` and ``VSS``, the substrate is
``VSS``, and every digital level swings between the two. The loop is built with
b1 = b2 = 1, so each integrator has Cs = Cf = Cc = Cd (1.05 pF in stage 1, 250 fF
in stage 2) and the adder weights are 1, 2 and 1.

Loop equations
--------------

Differential voltages are taken P minus N. X is the input, U1 and U2 the stage
outputs, and Y the DAC level VREF (2k - 7) / 7 for code k.

.. code-block:: text

   U1I(n+1) = -U1Q(n) + XI(n) - YI(n)      U1Q(n+1) = U1I(n) + XQ(n) - YQ(n)
   U2I(n+1) = -U2Q(n) + U1I(n)             U2Q(n+1) = U2I(n) + U1Q(n)
   VI = XI - 2 U1Q - U2I                   VQ = XQ + 2 U1I - U2Q

Negative terms are made by crossing the P and N wires at the top level.

Clock phases
------------

CLK is 16 MHz with 50% duty. The clock generator delays CLK by about 7 ns
(CLKD) and builds non-overlapping P1 (CLKD high) and P2 (CLKD low) from it, so
P1E can fall at the undelayed CLK falling edge, 7 ns ahead of P1.

.. list-table::
   :header-rows: 1

   * - phase
     - rises
     - falls
     - used for
   * - P1
     - CLK rise + 8 ns
     - CLK fall + 7.5 ns
     - top plates of cross, damping, stage-2 input and DAC to VCMI; logic registers on its rising edge
   * - P1D
     - P1 + 0.5 ns
     - P1 + 0.5 ns
     - bottom plates that sample in P1
   * - P1E
     - with P1
     - CLK fall
     - stage-1 input top plates and the adder; comparators fire on its falling edge
   * - P1ED
     - P1E + 0.5 ns
     - P1E + 0.5 ns
     - stage-1 input bottom plates
   * - P2
     - P1 fall + 1 ns
     - CLK rise + 7.5 ns
     - charge transfer into every summing node
   * - P2D
     - P2 + 0.5 ns
     - P2 + 0.5 ns
     - DAC bottom-plate steps and transfer bottom plates

Every phase comes with its complement (suffix B).

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - block
     - ports, in order
   * - ``ota``
     - ``INP INN OUTP OUTN IBIAS P1 P1B P2 P2B VCMO VDD VSS`` with parameter ``stage`` (1 or 2)
   * - ``integrator``
     - ``BP BN CP CN OUTP OUTN SUMP SUMN PS P1 P1B P1D P1DB P2 P2B P2D P2DB ENB VCMI VDD VSS`` with parameters for the capacitor sizes
   * - ``integrator_core``
     - ``SUMP SUMN OUTP OUTN IBIAS P1 P1B P2 P2B VREF VDD VSS D1TP D1TN D2TP D2TN D1B0P .. D1B6P D1B0N .. D1B6N D2B0P .. D2B6P D2B0N .. D2B6N``
   * - ``dac_switches``
     - ``D1TP D1TN D2TP D2TN D1B0P .. D1B6P D1B0N .. D1B6N D2B0P .. D2B6P D2B0N .. D2B6N SEL1_0 .. SEL1_6 SEL2_0 .. SEL2_6 SUMP SUMN SUMQP SUMQN SWAP P1 P2 P2D VREF VREFH VCMI VDD VSS``
   * - ``bootstrap_switch``
     - ``IN OUT CLK CLKB VDD VSS`` with parameters ``width`` (main switch) and ``side`` (boost capacitor)
   * - ``input_gate``
     - ``IN OUT CLK CLKB VDD VSS`` with parameter ``width``
   * - ``dac_unit``
     - ``BOTP BOTN SEL RAILA RAILB VDD VSS``
   * - ``dac_rails``
     - ``RAILA RAILB P2D VREF VREFH VDD VSS``, defined in ``dac_switches.spice``
   * - ``trim``
     - ``TOPP TOPN B0P B1P B2P B3P B4P B5P B6P B0N B1N B2N B3N B4N B5N B6N T0 T1 T2 T3 T4 T5 P1 P1B VREFH VCMI VDD VSS``
   * - ``comparator``
     - ``INP INN CLKB OUT VDD VSS``
   * - ``adder``
     - ``XP XN AP AN BP BN S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N P1ED P1EDB P2 P2B VREF VCMC VDD VSS``
   * - ``clockgen``
     - ``CLK P1 P1B P1D P1DB P1E P1EB P1ED P1EDB P2 P2B P2D P2DB CMPB VDD VSS``
   * - ``bias``
     - ``EN VREF IB1I IB1Q IB2I IB2Q VCMI VREFH VCMC VDD VSS``
   * - ``rotation``
     - ``P1 EN CI0 .. CI6 CQ0 .. CQ6 SEL1_0 .. SEL1_6 SEL2_0 .. SEL2_6 SWAP DOUTI0 DOUTI1 DOUTI2 DOUTQ0 DOUTQ1 DOUTQ2 VDD VSS``
   * - ``fogquadsdm``
     - ``VDD VSS VREF CLK EN INIP ININ INQP INQN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUTI0 DOUTI1 DOUTI2 DOUTQ0 DOUTQ1 DOUTQ2``

Behaviour at the ports
----------------------

``ota``
   Fully differential folded cascode with PMOS input and switched-capacitor
   common-mode feedback that holds the output common mode at VCMO (VREF, 0.6 V).
   The input common mode is 0.30 V. IBIAS sinks the reference current (10 uA
   nominal) that the bias block draws from the OTA's own diode. OUTP falls when
   INP rises.

``integrator``
   Capacitors and switches of one SC integrator, without its OTA. SUMP and
   SUMN go to the OTA inputs and Cf joins SUMP to OUTP. BP and BN are the
   input capacitors' bottom plates: the parent drives them from X through a
   ``bootstrap_switch`` on P1ED (stage 1) or an ``input_gate`` on P1D
   (stage 2), while PS (P1E or P1) holds the top plates at VCMI. The cross
   branch samples C on P1/P1D, and the damping branch samples its own output
   with P and N crossed, so that
   OUT(n+1) = (Cc/Cf) C(n) + (Cs/Cf) X(n) - Q(n)/Cf, where Q is the
   differential charge pushed into the summing nodes by any other branch (the
   DAC). Each branch transfers in P2 by shorting its P and N bottom plates,
   which carries no common-mode charge. ENB high discharges Cf.

``dac_unit``
   The switches of one unit pair. SEL high connects BOTP to RAILA and BOTN to
   RAILB, SEL low the reverse. The rails, driven once for both DACs in
   ``dac_switches``, sit at VREFH while P2D is low, and at VREF (RAILA) and VSS
   (RAILB) while it is high. SEL changes only during P1, when both rails are at
   VREFH, so a select change moves no charge.

``integrator_core``
   The drawn block: the I-path stage-1 OTA and the 28 unit capacitors of DAC1
   and DAC2, Cu = 150 fF (10 um square cap_cmim) each, with their top plates on
   D1TP/D1TN and D2TP/D2TN and every bottom plate on its own port. It holds
   exactly what must match (the units of both DACs in one common-centroid
   array) and the OTA whose summing nodes they load. Its schematic has no
   estimated wire loads, because the extracted layout gives them.

``dac_switches``
   Everything that steers the two DACs: the bottom-plate rails, one
   ``dac_unit`` per unit pair, and the top-plate switches. In P1 the DAC top
   plates rest at VCMI. In P2 DAC1 joins SUMP/SUMN and DAC2 joins SUMQP/SUMQN
   when SWAP is low, and the other way round when SWAP is high. DAC2's plates
   are also wired to the trim.

``trim``
   Node X on each side couples to DAC2's seven bottom plates through Cm (1.19 um
   square cap_cmim) and is reset to VREFH in P1. Five binary magnitude
   capacitors (1 to 16 Cm) hang from X, and each one's far plate goes to DAC2's
   own top plate (T5 low), the opposite side's top plate (T5 high) or VCMI when
   its bit is clear.

``comparator``
   StrongARM with an SR latch. CLKB low evaluates. The clock generator's CMPB
   falls with P1E and rises shortly after P1 falls, so the comparators fire on
   the falling edge of P1E and are reset through P2. OUT is high when INP
   exceeds INN, and holds through the reset phase. A 100 fF cap from each
   input-pair drain to the opposite input cancels most of the charge that the
   pair's gates take as the drains rise and part, which would otherwise kick
   the driving sum node in proportion to the comparator's own input.

``adder``
   Passive capacitive sum of one path, with a pair of sum nodes for each of
   the seven comparators. Each pair takes X, 2A and B from 50 fF units and the
   threshold from a half unit whose bottom plate steps between two taps of a
   ladder on VREF. The sum nodes reset to VCMC in P2 while the input plates
   rest at VREF, and the plates follow X, A and B from P1ED. At the falling
   edge of P1E, SjP - SjN = g (X + 2 A + B - VREF (2j - 8) / 7), where g is the
   attenuation under the comparator input. Comparator j takes SjP and SjN, and
   so it decides on the sign of V against its own threshold, however far V
   overloads. While the seven comparators evaluate, each one's remaining kick
   reaches the others through the shared X, A and B plates in proportion to
   its own V - threshold, so the trip points do not lie exactly on
   (2j - 8)/7: the ``quantizer`` bench puts them within 0.14 LSB at tt,
   0.24 LSB outward at fast and up to 0.35 LSB inward at slow, -40 C
   (schematic, clean-clone CI run of commit 29cc7f8; the row
   ``quantizer_trip`` holds 0.1 LSB and is unmet).
   The X plates track through bootstrapped switches, so when P1E
   falls they load the input pins as a fixed capacitor.

``clockgen``
   Builds the phases in the table above from CLK, and CMPB, the comparators'
   clock, low from the falling edge of P1E until P1 has fallen.

``bootstrap_switch``
   NMOS sampling switch whose gate is lifted onto its input while CLK is high,
   so its resistance does not follow the signal. It samples the stage-1 inputs
   and feeds the adder's X plates.

``bias``
   Self-biased constant-gm reference (rppd) with start-up. EN low stops it and
   every output current. IB1I, IB1Q, IB2I and IB2Q each sink 10 uA from an
   OTA. VCMI and VREFH are 0.30 V from VREF, and VCMC is the comparator common
   mode.

``rotation``
   The SystemVerilog rotation logic in ngspice through d_cosim, with its
   bridges and CMOS output drivers (one inverter each, fed the complement of
   each logic output). CIj and CQj are the comparator outputs,
   SEL1_j and SEL2_j the element selects of DAC1 and DAC2, SWAP high while
   DAC1 serves Q. Registers update on the rising edge of P1. Until EN has
   passed its two-flop synchroniser the selects hold codes 4 (DAC1) and 3
   (DAC2).
