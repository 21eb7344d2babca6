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
`.ci/run` on this machine (commit 94de66d, 46 minutes, SIGNOFF OPEN), on the
schematic: no block is drawn yet, so the rows that the specification judges
extracted are met on the schematic only. The whole modulator is transistors
throughout, with the rotation logic in Verilator through d_cosim.

| figure | value | limit | from | where |
|---|---|---|---|---|
| loaded OTA DC gain, worse of stage 1 and stage 2 | 52.1 to 55.7 dB | at least 50 dB | schematic | worst at slow, 85 C |
| differential phase margin with integrator feedback and CMFB | 71.0 to 88.9 degrees | at least 60 | schematic | worst at fast, 85 C |
| common-mode loop phase margin | 96.7 to 99.0 degrees | at least 45 | schematic | worst at slow, 85 C |
| first integrator settling to 0.2%, references settled | 11.7 to 22.0 ns | at most 28 ns | schematic | every corner, -40 to 85 C |
| DAC1/DAC2 gain mismatch after trim, 30 samples | 0.0001 to 0.017% | at most 0.1% | schematic | tt |
| trim step, sweep of every code | 0.0353 to 0.0355% | under 0.04% (own row) | schematic | every corner |
| trim reach, shorter side | 1.094 to 1.098% | at least 1% (own row) | schematic | every corner |
| bias start-up | 0.10 to 0.15 us | at most 5 us | schematic | every corner, -40 to 85 C |
| VCMI, VREFH and VCMC within 0.1% after a 10 ns power-up | 0.42 to 0.67 us | at most 1 us (own row) | schematic | every corner, -40 to 85 C |
| P1E lead over P1 | 5.86 to 7.66 ns | 5 to 9 ns (own row) | schematic | every corner, -40 to 85 C |
| non-overlap gaps, P1 to P2 and P2 to P1 | 0.60 to 1.33 ns | 0.5 to 1.5 ns (own rows) | schematic | every corner, -40 to 85 C |
| comparator clock between decisions | 0.30 to 0.47% of VDD | at most 10% (own row) | schematic | every corner, -40 to 85 C |
| third harmonic of the sampled input, -6 dBFS through 500 ohm | -113.3 to -104.7 dBc | at most -75 dBc (own row) | schematic | worst at slow |
| comparator decision, 1 mV beyond its own offset | 0.61 to 1.63 ns | at most 2 ns (own row) | schematic | every corner, -40 to 85 C |
| reference error over the measured window: settling, distortion | 0.05 to 0.10 mV, under 0.02 mV | at most 1 mV (own rows) | schematic | every corner |
| rotation logic against the integer model | 0 failures in 20,000 clocks | 0 | RTL | Icarus |
| unknown output bits after reset | 0 | 0 | RTL | Icarus |
| whole modulator: SNDR, -6 dBFS, 256 clocks | 54.2 (tt), 56.8 (slow), 52.5 (fast) dB | 50 dB at tt, 46 dB at every corner | transistors | see below |
| whole modulator: quantizer overloads | 0 at every corner | 0 | transistors | every corner |
| whole modulator: power from every pin | 2.77 mW, 0.43 mW of it from VREF | at most 7 mW at tt | transistors | tt |
| whole modulator: comparator output changes in reset | 0 at every corner | 0 (own row) | transistors | every corner |
| whole modulator: reference error over the record | 0.25 to 0.85 mV | at most 1 mV (own row) | transistors | every corner |
| whole modulator: Newton iterations a clock | 968 (tt), 1,009 (slow), 938 (fast), unmet | 800 (own row, out of reach) | transistors | every corner |
| SNDR and image rejection after trim | not measured | 57 dB and 55 dB | model | the model is not built (pending) |

Every unmet row and every part not built yet is listed with its reason in
`signoff/pending`, so the verdict is SIGNOFF OPEN.

## The whole modulator on transistors

The whole modulator runs 24 warm-up clocks from a 10 ns power-up and then
256 measured clocks with a -6 dBFS complex tone on bin 65, at every corner.
The figures below are from the CI run above (commit 94de66d), each corner one
run of the bench with the corner's models, supply and temperature. Hand runs of
`signoff sim` on the same files gave the same codes bit for bit.

| figure | tt (1.2 V, 27 C) | slow (ss, 1.08 V, -40 C) | fast (ff, 1.32 V, 85 C) | limit | from |
|---|---|---|---|---|---|
| in-band SNDR, -6 dBFS tone on bin 65, 256 clocks, Hann window | 54.2 dB | 56.8 dB | 52.5 dB | 50 dB at tt (`function_typical`), 46 dB at every corner (`function`) | transistors |
| tone level | -6.1 dBFS | -6.0 dBFS | -6.5 dBFS | | transistors |
| quantizer overloads, largest quantizer input | 0, 0.95 | 0, 1.09 | 0, 0.98 | 0 (`overload`) | transistors |
| comparator output changes in reset | 0 | 0 | 0 | 0 (`reset_flips`) | transistors |
| power from every pin over the 256 clocks | 2.77 mW | 2.27 mW | 3.32 mW | 7 mW at tt (`power`) | transistors |
| of it from VREF | 0.43 mW | 0.40 mW | 0.48 mW | | transistors |
| largest reference error at the decisions (VCMI, VREFH, VCMC) | 0.49, 0.40, 0.08 mV | 0.25, 0.11, 0.08 mV | 0.85, 0.74, 0.03 mV | 1 mV (`modulator_reference_error`) | transistors |
| summing-node common mode from VCMI in the transfer phase, largest | 17 mV | 7 mV | 19 mV | | transistors |
| Newton iterations a clock, time points a clock | 968, 201 | 1,009, 203 | 938, 200 | 800 (`modulator_cost`, out of reach) | transistors |
| MOSFETs | 1,223 | 1,223 | 1,223 | | |
| CPU time of the transient | 44 minutes | 46 minutes | 43 minutes | 95 (the bench's limit) | |

![output spectrum at tt](doc/spectrum_tt.png)

The notch of the noise transfer function sits at +4 MHz and none at -4 MHz,
and the shaped noise rises toward the band edges. The SNDR reads 52.5 to
56.8 dB, against the 54.7 to 64 dB that an ideal loop gives over tone phases
at this record length. The slow corner, which read 38.9 dB when its comparator
outputs changed in reset while VCMC was still rising, now reads 56.8 dB with
no such change (design notes, "Comparator outputs flipping in reset at the
slow corner"). The input pins draw about 5 uW and the clock pin 0.1 to 0.2 uW,
both counted in the power.

## Simulation cost

The whole-modulator run is budgeted in Newton iterations a clock, a count that
machine load cannot move, and the bench prints it with the time points a clock
and the MOSFET count. The bench uses trapezoidal integration, `xtrtol=7` (so
that the XSPICE logic does not cut the truncation error factor to 1), a 5 ns
step cap, a 20 fC charge floor in the truncation error test and the KLU
solver, and it starts from zero (`uic`) with a 10 ns supply ramp. The design
notes give the attempts behind each setting.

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
| 280-clock runs with 50 pF references, before the bridge resistors, outside CI, tt / slow / fast | 961 / stopped at clock 133 / 938 | 201 / - / 200 | 1,223 | 10.6 s a clock (tt) |
| 280-clock runs (24 warm-up clocks, `uic`), CI run on commit 94de66d, tt / slow / fast | 968 / 1,009 / 938 | 201 / 203 / 200 | 1,223 | 44, 46 and 43 CPU minutes, 9.3 to 9.8 s a clock |

An iteration of the whole circuit costs 11 to 17 ms on this machine, 9 to 14 us
a MOSFET, two to three times the figure that the plan was budgeted with, so a
corner takes about an hour here. The bench therefore has 95 minutes, and the
800-iteration row is recorded as out of reach after four attempts with its
best figure (design notes, "Whole-modulator run cost and step control"). No
later change may raise the iterations a clock by more than 10% over this
landing's CI figures without a design note.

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

It takes about 45 to 60 minutes on this machine, one core, and prints every
figure of the bench.

Run the tests (pytest, then `signoff run` on every configuration in
`signoff/`), which is what CI runs:

    make test

`.ci/run` installs the Python packages, checks that the tools are present,
prints the open items, builds the Verilator model of the rotation logic and
runs `make test`, which took 46 minutes on 8 cores in the clean-clone run of
commit 94de66d, most of it the three whole-modulator runs.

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
