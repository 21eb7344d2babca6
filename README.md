# fogquadsdm

fogquadsdm is a second-order quadrature band-pass switched-capacitor delta-sigma
modulator for the low-IF receiver of a wireless microcontroller, on IHP SG13G2.
It samples at 16 MHz and converts a 1 MHz complex band centred at +4 MHz (fs/4)
with a 3-bit flash quantizer in each of I and Q. Its two 7-element capacitor
DACs follow a quadrature element rotation, so their element mismatch is shaped
by exactly 1 - j z^-1, and they swap between the I and Q paths every clock. The
gain mismatch between the two DACs then shows up as an image at fs/2 - fin,
which a 6-bit trim on DAC2 removes.

```
            INIP/ININ ──┬──────────────────────────────┐
                        │                              │ X
                  ┌─────▼─────┐  U1I  ┌───────────┐ U2I│   ┌───────┐  7   ┌─────────┐
                  │ stage 1 I ├──────►│ stage 2 I ├────┴──►│adder I├─────►│ 7 comps │──┐
                  │ (core)    │◄──┐   └─────▲─────┘        └───────┘      └─────────┘  │
                  └─────▲─────┘   │cross    │cross                                     │ CI
               DAC1/DAC2│  swap   │         │                                          ▼
                  ┌─────┴─────┐   │   ┌─────▼─────┐        ┌───────┐      ┌─────────┐ ┌──────────┐
                  │ stage 1 Q ├───┘   │ stage 2 Q ├───────►│adder Q├─────►│ 7 comps │►│ rotation │─► DOUTI, DOUTQ
                  └─────▲─────┘       └───────────┘        └───────┘      └─────────┘ │ and swap │
            INQP/INQN ──┘                                                  CQ          └────┬─────┘
                                     trim on DAC2 ◄── TRIM[5:0]                  selects, SWAP
  clockgen: P1, P1E, P2 and delayed copies from CLK      bias: constant-gm, VCMI, VREF/2, comparator CM
```

The loop is a complex feed-forward structure with one feedback point. Each
integrator has no memory of its own at fs/4 (its feedback capacitor is cancelled
by an equal damping branch every clock) and takes the other path's state
through a cross branch, which places both NTF zeros at +fs/4 and none at -fs/4.
Block ports and phases are in [doc/blocks.rst](doc/blocks.rst).

## Results

Figures from `signoff run signoff/fogquadsdm.toml` in a clean clone's
`.ci/run` on this machine (commit 820a117, 67 minutes; the same block figures as the
run on commit f9e76f9, whose netlist is the same), on the schematic: no block is drawn yet,
so the rows that the specification judges extracted are met on the schematic
only.

| figure | value | limit | from | where |
|---|---|---|---|---|
| loaded OTA DC gain, worse of stage 1 and stage 2 | 52.1 to 55.7 dB | at least 50 dB | schematic | worst at slow, 85 C |
| differential phase margin with integrator feedback and CMFB | 71.0 to 88.9 degrees | at least 60 | schematic | worst at fast, 85 C |
| common-mode loop phase margin | 96.7 to 99.1 degrees | at least 45 | schematic | worst at slow, 85 C |
| first integrator settling to 0.2% | 11.8 to 21.7 ns | at most 28 ns | schematic | every corner, -40 to 85 C |
| DAC1/DAC2 gain mismatch after trim, 30 samples | 0.0001 to 0.017% | at most 0.1% | schematic | tt |
| trim step, sweep of every code | 0.0353 to 0.0354% | under 0.04% (own row) | schematic | every corner |
| trim reach, shorter side | 1.094 to 1.098% | at least 1% (own row) | schematic | every corner |
| bias start-up | 0.10 to 0.15 us | at most 5 us | schematic | every corner, -40 to 85 C |
| P1E lead over P1 | 5.86 to 7.66 ns | 5 to 9 ns (own row) | schematic | every corner, -40 to 85 C |
| non-overlap gaps, P1 to P2 and P2 to P1 | 0.60 to 1.33 ns | 0.5 to 1.5 ns (own rows) | schematic | every corner, -40 to 85 C |
| comparator clock between decisions | 0.30 to 0.47% of VDD | at most 10% (own row) | schematic | every corner, -40 to 85 C |
| third harmonic of the sampled input, -6 dBFS through 500 ohm | -91.3 to -82.0 dBc | at most -75 dBc (own row) | schematic | worst at slow |
| comparator decision, 1 mV beyond its own offset | 0.61 to 1.63 ns | at most 2 ns (own row) | schematic | every corner, -40 to 85 C |
| rotation logic against the integer model | 0 failures in 20,000 clocks | 0 | RTL | Icarus |
| unknown output bits after reset | 0 | 0 | RTL | Icarus |
| whole modulator: SNDR, overload, power, iterations a clock | not measured in CI | see the specification table, 800 (own row) | transistors | every corner stops at the 60-minute limit, after about 257 (tt), 240 (slow) and 261 (fast) of 272 clocks (pending), from the simulated time of the last logic message in each run's log; the iterations a clock come from the runs outside CI below |
| SNDR and image rejection after trim | not measured | 57 dB and 55 dB | model | the model is not built (pending) |

Every unmet row and every part not built yet is listed with its reason in
`signoff/pending`, so the verdict is SIGNOFF OPEN.

## The whole modulator on transistors

The whole modulator converts on transistors at every corner, but a 272-clock
corner takes 62 to 68 minutes on this machine and the bench stops at its
60-minute limit in CI. These runs are the modulator bench's own deck on
commit b178174 (the files of this tree's circuits), with the corner's models,
supply and temperature as `signoff` sets them, run by hand in ngspice without
the limit, three at a time, and measured by the bench's own post script. They
are not CI figures.

| figure | tt (1.2 V, 27 C) | slow (ss, 1.08 V, -40 C) | fast (ff, 1.32 V, 85 C) | limit | from |
|---|---|---|---|---|---|
| in-band SNDR, -6 dBFS tone on bin 65, 256 clocks, Hann window | 54.2 dB | 38.9 dB | 50.5 dB | 50 dB at tt (`function_typical`), 46 dB at every corner (`function`) | transistors |
| tone level | -6.2 dBFS | -6.1 dBFS | -6.5 dBFS | | transistors |
| quantizer overloads, largest quantizer input | 0, 0.96 | 0, 1.05 | 0, 1.00 | 0 (`overload`) | transistors |
| average supply power over the 256 clocks | 2.33 mW | 1.87 mW | 2.84 mW | 7 mW at tt (`power`) | transistors |
| summing-node common mode from VCMI in the transfer phase, largest | 76 mV | 76 mV | 64 mV | | transistors |
| Newton iterations a clock, time points a clock | 969, 201 | 1,014, 201 | 938, 199 | 800 (`modulator_cost`) | transistors |
| MOSFETs | 1,223 | 1,223 | 1,223 | | |
| CPU time of the transient | 65 minutes | 68 minutes | 62 minutes | 60 (the bench's limit) | |

![output spectrum at tt](doc/spectrum_tt.png)

The notch of the noise transfer function sits at +4 MHz and none at -4 MHz,
and the shaped noise rises toward the band edges. The typical SNDR lies at the
bottom of the 54.7 to 64 dB that an ideal loop gives over tone phases at this
record length. The slow corner misses `function`: in two clocks of the Q path
the comparator outputs flip while the comparators are in reset, as P2 falls,
so the registered output code disagrees with the code that the DAC fed back.
A 62-clock rerun of the same deck under gear integration showed no such flip,
so the flips look like trapezoidal ringing in the simulation rather than a
fault of the comparator; this is not settled (design notes, "Comparator
outputs flipping in reset at the slow corner", and the pending list).

## Simulation cost

The whole-modulator run is budgeted in Newton iterations a clock, a count that
machine load cannot move, and the bench prints it with the time points a clock
and the MOSFET count. The bench uses trapezoidal integration, `xtrtol=7` (so
that the XSPICE logic does not cut the truncation error factor to 1), a 5 ns
step cap, a 20 fC charge floor in the truncation error test and the KLU
solver, and it starts from a 10 ns supply ramp. The design notes give the
attempts behind each setting.

| run (tt unless stated, one thread a run) | iterations a clock | time points a clock | MOSFETs | CPU time |
|---|---|---|---|---|
| first landing: gear, 0.1 ns cap, 7 ns RC delay (10 clocks, from the review of the first landing) | 2,495 | 776 | 1,349 | 33 s a clock |
| new delay line, trapezoidal, 5 ns cap, default charge floor, 32 clocks | 1,106 (slow 1,257, fast 1,077) | 250 | about 1,310 | 23 s a clock |
| the same with a 20 fC charge floor, 16 clocks from power-up, slow | 1,121 | 195 | about 1,300 | 20 s a clock |
| bench as it is: 20 fC, KLU, shared DAC rails, 8 clocks from power-up, hand run of the files | 1,029 | 214 | 1,223 | 18.6 s a clock |
| CI run on commit 08527cf, fast: stopped with "timestep too small" at 3.72 us (before the integrator split, with both input switches) | 956 | 198 | 1,267 | 39 s a clock with seven other runs |
| 272-clock run at tt on commit 08527cf, outside CI (both input switches) | 985 | 201 | 1,267 | 17 s a clock |
| 272-clock runs on commit b178174, outside CI, tt / slow / fast | 969 / 1,014 / 938 | 201 / 201 / 199 | 1,223 | 14 to 15 s a clock, three runs at a time |
| 16-clock runs from power-up on commit b178174, tt / slow / fast | 1,014 / 1,021 / 975 | 212 / 205 / 207 | 1,223 | 12 to 14 s a clock |
| 272-clock runs of the branch `adder-threshold-plates` (commit c328683), outside CI, tt / slow / fast | 1,000 / stopped at clock 85 / 920 | 207 / - / 198 | 1,079 | 12.9 s a clock (tt) |

An iteration of the whole circuit costs 11 to 17 ms on this machine (the same
16-clock deck took 11.3 ms an iteration in one run and 17.2 ms in another), 9
to 14 us a MOSFET, two to three times the figure that the plan was budgeted
with. At about 1,000 iterations a clock a 272-clock corner therefore takes 62
to 68 minutes here at best, and the bench stops at its 60-minute limit in CI.
The modulator rows, `modulator_cost` among them, stay on the pending list.
Where the iterations go, and the settings and circuit changes tried against
them, is in the design notes ("Where the whole-modulator iterations go",
"Whole-modulator run cost, fourth attempt: fewer MOSFETs in the adder",
"What stops a whole-modulator run" and "Where the
whole-modulator time points come from").

## Tools

The project needs the chip image's ngspice 45 (with d_cosim and `vlnggen`),
Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
numpy, matplotlib and pytest, and `signoff`, the sign-off command of this
workplace. `signoff run signoff/fogquadsdm.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification
table. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

## Commands

Run the whole modulator on transistors at the typical corner, print its
spectrum figures and write the spectrum plot to `doc/spectrum_tt.png`:

    make modulator

The bench stops at its own 60-minute limit before the 272 clocks are done on
this machine (see the simulation cost below), so this target writes no plot
yet. The 272-clock run above was made by running ngspice without a time limit
on the deck that `signoff sim` writes, and then the bench's own post script.

Run the tests (pytest, then `signoff run` on every configuration in
`signoff/`), which is what CI runs:

    make test

`.ci/run` installs the Python packages, checks that the tools are present,
prints the open items, builds the Verilator model of the rotation logic and
runs `make test`, which took 63 to 67 minutes on 8 cores in the last three clean-clone runs, most of it the three whole-modulator runs.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `fogquadsdm` |
| `rtl/` | the rotation and swap logic in SystemVerilog, and its d_cosim wrapper |
| `benches/` | ngspice benches that `signoff` runs, and their measurement scripts |
| `fogquadsdm/` | the spectrum, distortion, start-up and run-cost measurements |
| `scripts/` | gm/ID table generator and spectrum plot |
| `gmid/` | gm/ID tables, generated by `scripts/gmid_tables.py` |
| `tests/` | pytest tests, the logic benches, and test inputs in `tests/cases/` |
| `signoff/` | the locked specification table, the configuration and the pending list |
| `doc/` | ports, review table and design notes |
