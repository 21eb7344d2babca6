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
`.ci/run` on this machine, on the schematic: no block is drawn yet, so the rows that the
specification judges extracted are met on the schematic only.

| figure | value | limit | from | where |
|---|---|---|---|---|
| loaded OTA DC gain, worse of stage 1 and stage 2 | 52.1 to 55.7 dB | at least 50 dB | schematic | worst at slow, 85 C |
| differential phase margin with integrator feedback and CMFB | 71.0 to 88.4 degrees | at least 60 | schematic | worst at fast, 85 C |
| common-mode loop phase margin | 96.3 to 98.6 degrees | at least 45 | schematic | worst at slow, 85 C |
| first integrator settling to 0.2% | 12.0 to 22.5 ns | at most 28 ns | schematic | every corner, -40 to 85 C |
| DAC1/DAC2 gain mismatch after trim, 30 samples | 0.0009 to 0.018% | at most 0.1% | schematic | tt |
| trim step, sweep of every code | 0.0353 to 0.0354% | under 0.04% (own row) | schematic | every corner |
| trim reach, shorter side | 1.094 to 1.098% | at least 1% (own row) | schematic | every corner |
| bias start-up | 0.10 to 0.15 us | at most 5 us | schematic | every corner, -40 to 85 C |
| rotation logic against the integer model | 0 failures in 20,000 clocks | 0 | RTL | Icarus |
| unknown output bits after reset | 0 | 0 | RTL | Icarus |
| whole modulator: SNDR, overload, power | not measured | see the specification table | transistors | the run does not finish (pending) |
| SNDR and image rejection after trim | not measured | 57 dB and 55 dB | model | the model is not built (pending) |

Every unmet row and every part not built yet is listed with its reason in
`signoff/pending`, so the verdict is SIGNOFF OPEN.

## Simulation cost

The whole modulator has about 1,400 MOSFETs and 4,700 circuit equations in
ngspice. Its cost was measured on this machine at the typical corner, one
thread a run, before any tuning, and the rows that need the whole run stay on
the pending list until it fits.

| run | figure |
|---|---|
| first run: 1 ns step, gear, XSPICE trtol cut to 1, stand-in adder and bias | 6.7 clocks in 328 s, then "timestep too small"; about 6,000 Newton iterations and 49 s a clock |
| the same with `.option xtrtol=7` | about 30 s a clock, stopped after 3.7 clocks |
| trapezoidal with `xtrtol=7`, logic replaced by fixed selects | about 15 s a clock over 4 clocks |
| gear with `xtrtol=7`, final adder and bias, with the logic | 23 to 36 s a clock, stops within 10 clocks |
| the modulator bench in CI: 0.1 ns step, gear, `xtrtol=7` | at least 26 to 35 clocks in its 30 minutes on 8 loaded cores, about 50 to 68 s a clock, no stop |
| gear with reltol 1e-4, abstol 1e-13, vntol 1e-7 | 62 CPU seconds a clock, ran 4.8 clocks without stopping |
| matrix load (PSP evaluation) share of the time | 85%, about 7 ms an iteration |

No 272-clock run has finished yet, so the cost of a whole run is a projection
from these partial runs: 68 to 280 CPU minutes a corner, against the 50 minutes
that the plan allows. The stops with a 1 ns step are traced to the clock
generator's slow RC edge (see the design notes), and the cost will be cut by
edges and device count before anything is added. CI bounds the modulator bench
at 30 minutes a corner, so its rows fail on time and stay pending. The whole
`.ci/run` in a clean clone took 30.5 minutes of wall time and 172 CPU minutes
on this machine's 8 cores.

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

At present this run takes hours and does not finish in the bench's own time
limit (see the simulation cost below), so it writes no plot yet.

Run the tests (pytest, then `signoff run` on every configuration in
`signoff/`), which is what CI runs:

    make test

`.ci/run` installs the Python packages, checks that the tools are present,
prints the open items, builds the Verilator model of the rotation logic and
runs `make test`, which takes about 31 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `fogquadsdm` |
| `rtl/` | the rotation and swap logic in SystemVerilog, and its d_cosim wrapper |
| `benches/` | ngspice benches that `signoff` runs, and their measurement scripts |
| `fogquadsdm/` | the spectrum measurement |
| `scripts/` | gm/ID table generator and spectrum plot |
| `gmid/` | gm/ID tables, generated by `scripts/gmid_tables.py` |
| `tests/` | pytest tests, the logic benches, and test inputs in `tests/cases/` |
| `signoff/` | the locked specification table, the configuration and the pending list |
| `doc/` | ports, review table and design notes |
