Rotation logic through OpenROAD
===============================

The rotation logic (``rtl/rotation.sv``, module ``rotation``) is the only logic
of the IP. It holds the two DAC pointers, the two-bit cycle count, the output
codes and the enable synchroniser in 16 flip-flops, and it decodes the DAC
selects combinationally from the comparator codes. We take it through the
stock OpenROAD-flow-scripts flow for ihp-sg13g2, from SystemVerilog to a routed
and filled layout, with one script, ``flow/run.sh``.

Running the flow
----------------

``make flow`` runs the script into ``build/flow``. The signoff configuration
runs the same script as the command bench ``flow``, in its own folder. A run
takes about three minutes on two threads, most of it in detailed routing. The
detailed router's seed is fixed and the placer takes none, and two runs gave
identical databases at every step.

The script does four things in turn:

#. It runs the flow (``make finish`` with ``flow/config.mk``) from synthesis to
   the final report, with timing repair at the slow and fast Liberty corners.
#. It times the routed design in one OpenROAD session for each Liberty corner
   (``flow/timing.tcl``), with that corner's library alone, the flow's
   extracted parasitics, a propagated clock and a 5% derate on cells and nets.
#. It runs the kit's KLayout DRC deck (``sg13g2_minimal``) on the final GDS, on
   one thread.
#. It reads the reports with ``fogquadsdm/flowreport.py`` and prints the
   figures.

It exits non-zero when a step fails, when a report is missing or holds a line
it cannot read, when ``check_setup`` finds an unconstrained port or endpoint, or
when a driver has no routed parasitics. Note that the slow Liberty corner is
1.08 V at 125 C and the fast one 1.32 V at -40 C, which are not the
temperatures of the modulator's own slow and fast corners.

Flow settings
-------------

Most settings are the platform's. The ones we changed are these.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the RTL is SystemVerilog, and the flow's Yosys has slang built in
   * - ``ABC_AREA``
     - 1
     - the paths have a wide margin, and area mapping cuts the synthesised
       area by 30%
   * - ``CORNERS``
     - ``slow fast``
     - repair sees both library corners, with ``HOLD_SLACK_MARGIN`` of 0.1 ns
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35%, 0.6
     - a small die that routes in a few iterations
   * - ``PLACE_PINS_ARGS``
     - pins on the top and bottom edges
     - the power ring has a via stack on every row rail on the left and right
       edges, and one pin beside a stack cost the detailed router sixteen
       extra iterations
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - 0.48 um by 0.42 um tracks on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks are off the cells' grid
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells in the filled rows
   * - ``OR_SEED``, ``NUM_CORES``
     - 7, 2
     - a repeatable run on two threads

Constraints
-----------

The constraints are in ``flow/rotation.sdc``. The clock ``clock`` is P1, with a
period of 62.5 ns, and the registers update on its rising edge. Every time below
counts from that edge.

.. list-table::
   :header-rows: 1

   * - port
     - delay
     - reason
   * - ``clock``
     - period 62.5 ns
     - P1 at 16 MHz
   * - ``ci[6:0]``, ``cq[6:0]``
     - input, max 25.5 ns, min 23.5 ns, driven by ``sg13g2_inv_1``
     - P1E falls at 23.25 ns and the comparators decide within 2 ns, each
       through an SR latch
   * - ``en``
     - input 0 ns, false path
     - an asynchronous reset, released through two flip-flops
   * - ``sel1[6:0]``, ``sel2[6:0]``, ``swap``
     - output, max 30.75 ns, min 0.5 ns, 5 fF load
     - settled before P2 rises at 31.75 ns, and held until P2 falls 0.5 ns
       before the next P1 edge
   * - ``douti[2:0]``, ``doutq[2:0]``
     - output 20 ns, 5 fF load
     - registered codes that the receiver reads at the next clock

The false path on ``en`` is safe because the state registers hold their reset
values until ``enable_sync`` rises, so a release close to a clock edge can only
delay the synchroniser by one clock. The min output delay of the selects is
+0.5 ns because the required time of a hold check at an output is minus the
min output delay, and the selects may change from 0.5 ns before the edge that
launches them.

Results
-------

These figures come from ``make flow`` on commit 384f78f, and the ``flow``
bench of signoff prints the same. Slacks are at each Liberty corner with the
5% derate and the routed parasitics.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - worst path
   * - ``setup_slack_slow_ns``
     - 1.8149 ns
     - at least 0
     - ``cq[1]`` to ``sel1[6]``
   * - ``hold_slack_slow_ns``
     - 0.2948 ns
     - at least 0
     - ``enable_meta`` to ``enable_sync``
   * - ``setup_slack_fast_ns``
     - 4.3740 ns
     - at least 0
     - ``cq[1]`` to ``sel1[6]``
   * - ``hold_slack_fast_ns``
     - 0.1245 ns
     - at least 0
     - ``enable_meta`` to ``enable_sync``
   * - ``route_violations``
     - 0
     - at most 0
     -

``route_violations`` adds the detailed router's violations after its last
iteration, the antenna violations that the flow finds after routing, and the
markers of the KLayout DRC. The detailed router needed four iterations (204,
144, 68 and 0 violations). The DRC runs without the density rules of the
deck, because metal, Activ and GatPoly density are judged on the chip after its
fill. On this block alone each of the 15 density rules gives one marker, and
no other rule fails. The kit's larger deck (``sg13g2_maximal``),
also without density rules, finds no error on this layout either, but it takes
about 100 s, so the script runs the smaller one.

The routed block holds 517 cells (2,324 fillers aside) in 5,040 um2, 38% of a
core of 13,173 um2, on a die of 151.9 um by 151.9 um. The cells are 16
flip-flops, 5 clock buffers, 52 buffers that the flow added at the ports and in
repair, 53 inverters and 391 other gates. The clock tree's insertion delay is
about 0.3 ns at the slow corner.

Select path delays
------------------

The path from the comparator codes to the DAC selects is combinational, and it
sets the setup slack at every corner. We take its delay from the input port to
the select's output port, with the driving inverter and the 5 fF load, on the
routed parasitics and with the 5% derate. ``swap`` comes from a register, so
no path from ``ci`` or ``cq`` reaches it.

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - supply, temperature
     - largest delay ``ci``/``cq`` to ``sel1``/``sel2``
   * - slow
     - 1.08 V, 125 C
     - 4.413 ns
   * - typical
     - 1.20 V, 25 C
     - 2.792 ns
   * - fast
     - 1.32 V, -40 C
     - 1.867 ns

The budget from the latest comparator decision (25.5 ns) to P2 rising
(31.75 ns) is 6.25 ns, so the slow path uses 71% of it. The transistor
bench's input bridges in ``spice/rotation.spice`` carry these delays at the
corner of the same supply: 4.413 ns at slow, 2.792 ns at typical and 1.87 ns
at fast, the last rounded to 10 ps. They replaced an estimate of 1.5 ns.
