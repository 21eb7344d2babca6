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
Block ports and phases are in [doc/blocks.rst](doc/blocks.rst), and the
datasheet, with ports, timing, results, the trim and the model's plots, is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

Figures from hand runs of `signoff sim`, one run a corner, temperature and
sample, with the same configuration that CI runs: the block benches on the
files of commit ae1684d, whose circuits the later commits leave as they are
but for the comparator and the trim, and the flow on the files of commit
7f3f231. The comparator and quantizer rows, which the comparator's
neutralizing caps change, are marked with their runs. The trim, DAC
matching and whole-modulator rows, which the trim's 1.19 um unit
capacitors and the whole-modulator bench's 12 fC charge floor change, are
from hand runs on commit 5d33f90, and the model rows, whose comparator
searches commit 7e70383 moved to trapezoidal integration, from hand runs on
that commit. The I-path first integrator core is drawn, and every row that names it (OTA gain
and margins, settling, and the whole-modulator rows) simulates its extracted
netlist. The rest of each bench is schematic, and the whole
modulator is transistors throughout, with the rotation logic in Verilator
through d_cosim.

| figure | value | limit | from | where |
|---|---|---|---|---|
| loaded OTA DC gain, worse of stage 1 and stage 2 | 52.1 to 55.7 dB | at least 50 dB | extracted core, stage 2 schematic | worst at slow, 85 C (stage 2) |
| differential phase margin with integrator feedback and CMFB | 71.0 to 88.9 degrees | at least 60 | extracted core, stage 2 schematic | worst at fast, 85 C (stage 2) |
| common-mode loop phase margin | 96.7 to 99.0 degrees | at least 45 | extracted core, stage 2 schematic | worst at slow, 85 C (stage 2) |
| first integrator settling to 0.2%, references settled | 12.3 to 22.8 ns | at most 28 ns | extracted core | every corner, -40 to 85 C |
| OTA DC gain of the drawn core alone | 52.0 to 55.5 dB | at least 50 dB (`core_ota_gain`) | extracted | every corner, -40 to 85 C |
| DAC1/DAC2 gain mismatch after trim, 30 samples | 0.001 to 0.019% | at most 0.1% | schematic | tt |
| trim step, sweep of every code | 0.0376 to 0.0378% | under 0.04% (own row) | schematic | every corner, -40 to 85 C |
| trim reach, shorter side | 1.166 to 1.170% | at least 1% (own row) | schematic | every corner, -40 to 85 C |
| trim step read through the first integrator, at zero and at the carries into bit 4 | 0.0358 to 0.0378% | under 0.04% (own row) | extracted core | every corner, -40 to 85 C |
| trim reach read through the first integrator, shorter side | 1.042% (slow, 85 C) to 1.138% (fast, -40 C) | at least 1% (own row) | extracted core | every corner, -40 to 85 C |
| bias start-up | 0.10 to 0.15 us | at most 5 us | schematic | every corner, -40 to 85 C |
| VCMI, VREFH and VCMC within 0.1% after a 10 ns power-up | 0.42 to 0.67 us | at most 1 us (own row) | schematic | every corner, -40 to 85 C |
| P1E lead over P1 | 5.86 to 7.66 ns | 5 to 9 ns (own row) | schematic | every corner, -40 to 85 C |
| non-overlap gaps, P1 to P2 and P2 to P1 | 0.60 to 1.33 ns | 0.5 to 1.5 ns (own rows) | schematic | every corner, -40 to 85 C |
| comparator clock between decisions | 0.30 to 0.47% of VDD | at most 10% (own row) | schematic | every corner, -40 to 85 C |
| third harmonic of the sampled input, -6 dBFS through 500 ohm | -118.1 to -104.3 dBc | at most -75 dBc (own row) | schematic | every corner, -40 to 85 C |
| comparator decision, 1 mV beyond its own offset | 0.69 to 1.91 ns | at most 2 ns (own row) | schematic, hand runs on commit 46fda4d with the bench's 1 fC floor | every corner, -40 to 85 C |
| comparator offset sigma at its input | 0.0358 (tt), 0.0245 (slow), 0.0361 (fast) LSB | at most 1/22 LSB, 0.0455 (own rows) | schematic, hand runs on commit 46fda4d with the bench's 1 fC floor | 30 samples at tt, 10 at slow and fast |
| quantizer trip points, largest distance from (2j - 8)/7 | 0.05 to 0.35 LSB: 0.10 to 0.14 (tt), 0.35 (slow, -40 C, inward), 0.24 (fast, outward), unmet | at most 0.1 LSB (own row, out of reach) | schematic, CI of commit 29cc7f8 | every corner, -40 to 85 C |
| reference error over the measured window: settling, distortion | 0.07 to 0.16 mV, under 0.02 mV | at most 1 mV (own rows) | schematic | every corner, -40 to 85 C |
| rotation logic against the integer model | 0 failures in 20,000 clocks | 0 | RTL | Icarus |
| unknown output bits after reset | 0 | 0 | RTL | Icarus |
| whole modulator: SNDR, -6 dBFS, 256 clocks | 58.3 (tt), 54.1 (slow), 54.7 (fast) dB | 50 dB at tt, 46 dB at every corner | transistors, extracted core | see below |
| whole modulator: quantizer overloads | 0 at every corner | 0 | transistors, extracted core | every corner |
| whole modulator: power from every pin | 2.77 mW, 0.44 mW of it from VREF | at most 7 mW at tt | transistors, extracted core | tt |
| whole modulator: comparator output changes in reset | 0 at every corner | 0 (own row) | transistors, extracted core | every corner |
| whole modulator: reference error over the record | 0.18 to 0.40 mV | at most 1 mV (own row) | transistors, extracted core | every corner |
| whole modulator: Newton iterations a clock | 1,139 (tt), 1,229 (slow), 1,083 (fast), unmet | 800 (own row, out of reach) | transistors, extracted core | every corner |
| whole modulator: fundamental against the model at the same corner | 0.03 (tt), 0.04 (slow), 0.14 (fast) dB | at most 0.5 dB | transistors and model | every corner |
| SNDR after trim, -6 dBFS, 8192 clocks, five mismatch samples | 57.4 dB worst (fast), 58.2 to 59.7 dB at tt and slow | at least 57 dB | model, hand runs on commit 7e70383 | every corner |
| image rejection after trim, five mismatch samples | 77.0 dB worst (fast) | at least 55 dB | model, hand runs on commit 7e70383 | every corner |
| routed rotation logic: setup / hold slack, violations | 1.81 / 0.29 ns slow, 4.37 / 0.12 ns fast, 0 | at least 0, 0 | routed layout | slow and fast Liberty |

Drawing the core moved the figures of its rows only a little. Against the
schematic runs of the previous landing (CI of commit 94de66d), the stage-1
OTA keeps its DC gain within 0.01 dB, its unity-gain crossover falls by 5 to
6% (59.5 to 56.0 MHz at tt, 27 C), its differential margin by 0.2 to
1.1 degrees and its common-mode margin rises by about 1.3 degrees. Settling
takes 0.6 to 0.9 ns longer (22.0 to 22.8 ns at slow, 85 C), from the
65 to 71 fF that each DAC top-plate net gains. The gain and margin rows read
the same worst figures as before, because stage 2 (schematic) sets them.
The whole-modulator figures moved more, but not because of the core: the
loop's trajectory over 256 clocks changes with any change of the netlist or
its numerics, and runs of the same netlist with other solver settings read
51.3 to 55.8 dB (design notes, "Whole-modulator run stopping after the core
was drawn").

Every part of the specification is built. Two rows are unmet, each listed
with its reason and best figure in `signoff/pending`, so the verdict is
SIGNOFF OPEN: `modulator_cost` (1,083 to 1,229 Newton iterations a clock
against 800, out of reach after four attempts) and `quantizer_trip` (trip
points up to 0.35 LSB from their thresholds against 0.1, out of reach after
three). The list also names the design review's faults that no bench covers
yet (the comparator hysteresis, the loop accuracy, the model's in-band error
split, the flow's clock constraints and the integration figures), and the
CPU time of the CI runs other than the whole-modulator runs (some 640 CPU
minutes, where the design review's R3 asked for under 60) and the length of
CI itself (122 minutes in the last clean-clone run here, against 110). The
stretch SNDR of 60 dB is missed (57.7 to 59.5 dB, printed only).

## The whole modulator on transistors

The whole modulator runs 24 warm-up clocks from a 10 ns power-up and then
256 measured clocks with a -6 dBFS complex tone on bin 65, at every corner,
with the drawn core extracted. The figures below are from hand runs of
`signoff sim` on commit 5d33f90, each corner one run of the bench (12 fC charge
floor) with the corner's models, supply and temperature.

| figure | tt (1.2 V, 27 C) | slow (ss, 1.08 V, -40 C) | fast (ff, 1.32 V, 85 C) | limit | from |
|---|---|---|---|---|---|
| in-band SNDR, -6 dBFS tone on bin 65, 256 clocks, Hann window | 58.3 dB | 54.1 dB | 54.7 dB | 50 dB at tt (`function_typical`), 46 dB at every corner (`function`) | transistors, extracted core |
| tone level, and the model's at the same corner | -6.21, -6.17 dBFS | -6.19, -6.16 dBFS | -6.53, -6.38 dBFS | | transistors, extracted core; model |
| fundamental against the model | 0.03 dB | 0.04 dB | 0.14 dB | 0.5 dB (`agreement`) | transistors and model |
| quantizer overloads, largest quantizer input | 0, 0.87 | 0, 0.80 | 0, 0.89 | 0 (`overload`) | transistors, extracted core |
| comparator output changes in reset | 0 | 0 | 0 | 0 (`reset_flips`) | transistors, extracted core |
| power from every pin over the 256 clocks | 2.77 mW | 2.27 mW | 3.32 mW | 7 mW at tt (`power`) | transistors, extracted core |
| of it from VREF | 0.44 mW | 0.40 mW | 0.48 mW | | transistors, extracted core |
| largest reference error at the decisions (VCMI, VREFH, VCMC) | 0.25, 0.13, 0.04 mV | 0.18, 0.06, 0.05 mV | 0.40, 0.17, 0.10 mV | 1 mV (`modulator_reference_error`) | transistors, extracted core |
| summing-node common mode from VCMI in the transfer phase, largest | 22 mV | 8 mV | 38 mV | | transistors, extracted core |
| Newton iterations a clock, time points a clock | 1,139, 257 | 1,229, 267 | 1,083, 248 | 800 (`modulator_cost`, out of reach) | transistors, extracted core |
| MOSFETs (the extracted core's fingers counted one by one) | 1,384 | 1,384 | 1,384 | | |
| CPU time of the transient, six to ten runs on eight cores | 51 minutes | 56 minutes | 48 minutes | 95 (the bench's limit) | |

![output spectrum at tt](doc/spectrum_tt.png)

The notch of the noise transfer function sits at +4 MHz and none at -4 MHz,
and the shaped noise rises toward the band edges (the plot is from the run of
commit ae1684d, with the estimated 1.5 ns bridge delays). The SNDR reads
54.1 to 58.3 dB over the corners in these runs (56.8 to 58.5 dB with an
11 fC floor and the 1.15 um trim before, 54.1 to 56.4 dB with an 18 fC
floor), and read 51.3 to 54.9 dB before the comparators had their
neutralizing caps, against the 54.7 to 64 dB that
an ideal loop gives over tone phases at this record length. The largest
quantizer input had little margin at slow before the caps: a run of the
netlist of commit ae1684d with another solver setting read 1.144 there, one
sample past the edge of the last level (8/7). The input pins draw about 5 uW
and the clock pin 0.1 to 0.2 uW, both counted in the power.

## Crossed corners and mismatch

The locked corners pair slow transistors with low supply, cold and slow
passives, and fast ones with high supply, heat and fast passives. Each block's
short bench was also run once, outside CI, at the crossings that the
specification's ranges allow (`make crossed`, corners in
`benches/crossed.toml`), on the files of commit ae1684d with the drawn core
extracted, the comparator bench again on those of commit 52368dd, which
added the comparator's neutralizing caps, and the `dacmatch` and `trimread`
benches on those of commit 5d33f90, which sized the trim at 1.19 um. Every row held, so no crossed case
was added to the configuration.

| row | slow, 85 C | fast at 1.08 V, 85 C | slow with fast passives, -40 C | fast with slow passives, 1.32 V, 85 C | limit |
|---|---|---|---|---|---|
| OTA DC gain (extracted core, stage 2 schematic) | 52.1 dB | 52.1 dB | 54.1 dB | 53.9 dB | at least 50 dB |
| differential and common-mode phase margin | 76.8, 96.7 deg | 73.3, 100.7 deg | 84.4, 100.7 deg | 73.8, 95.2 deg | 60 and 45 deg |
| first integrator settling to 0.2% (extracted core) | 22.8 ns | 17.5 ns | 16.8 ns | 22.7 ns | at most 28 ns |
| bias start-up, references within 0.1% | 0.15, 0.67 us | 0.15, 0.51 us | 0.11, 0.52 us | 0.16, 0.66 us | 5 us, 1 us |
| trim step, shorter reach (commit 5d33f90) | 0.0376%, 1.166% | 0.0378%, 1.169% | 0.0377%, 1.170% | 0.0376%, 1.166% | under 0.04%, at least 1% |
| the same read through the first integrator (extracted core, commit 5d33f90) | 0.0358%, 1.042% | 0.0356%, 1.041% | 0.0360%, 1.079% | 0.0375%, 1.133% | under 0.04%, at least 1% |
| P1E lead, gaps P1 to P2 and P2 to P1 | 7.24, 1.33, 1.31 ns | 6.05, 0.93, 0.91 ns | 6.51, 1.27, 1.24 ns | 7.21, 0.69, 0.67 ns | 5 to 9 ns, 0.5 to 1.5 ns |
| comparator clock between decisions | 0.32% | 0.44% | 0.30% | 0.47% | at most 10% |
| third harmonic of the sampled input | -113.3 dBc | -104.8 dBc | -102.1 dBc | -115.3 dBc | at most -75 dBc |
| comparator decision, 1 mV beyond the offset (commit 52368dd) | 1.92 ns | 1.27 ns | 1.83 ns | 0.86 ns | at most 2 ns |
| reference error, settling and distortion benches | 0.07, 0.01 mV | 0.05, 0.00 mV | 0.07, 0.01 mV | 0.14, 0.01 mV | at most 1 mV |

The slow and hot crossing is also the locked slow corner at the hot end of
its temperature sweep, which is where the comparator decision and the OTA
gain are tightest.

The comparator offset is held as a sigma at its input, in LSB there, over
fixed-seed mismatch samples (rows `comparator_offset` and
`comparator_offset_corners`, at most 1/22 LSB), from hand runs of
`signoff sim` on commit 46fda4d with the bench's 1 fC charge floor:

| corner | samples | sigma | limit | from |
|---|---|---|---|---|
| tt | 30 | 0.0358 LSB | 0.0455 LSB | schematic |
| slow | 10 | 0.0245 LSB | 0.0455 LSB | schematic |
| fast | 10 | 0.0361 LSB | 0.0455 LSB | schematic |

Before the neutralizing caps the fast corner read 0.0685 LSB after three
recorded attempts (`doc/attempts/`, design notes, "Comparator offset at the
fast corner"). The bisection decides near metastability on its last steps,
where the default charge floor stopped one fast sample with "timestep too
small". The bench's 1 fC floor runs every sample, and five runs repeated
with 0.1 fC moved no offset by more than 0.0003 LSB (design notes,
"Whole-modulator run stopping at the decisions with the neutralizing caps").

The whole modulator also runs at tt with two fixed mismatch samples of every
device (`make modulator-mismatch`, rows `function_mismatch` and
`overload_mismatch` of `benches/mismatch.toml`), outside CI because two more
280-clock runs do not fit in it. The second sample stopped with "timestep too small" at 1.92 us (clock 30, still in the warm-up), as the numerics of any changed netlist can (design notes, "Whole-modulator run stopping after the core was drawn"). The first sample ran all 280 clocks on the files of commit ae1684d (transistors, extracted core, every device with the kit's mismatch): 54.2 dB in band (`function_mismatch`, at least 46 dB), 0 overloads with a largest quantizer input of 0.99 (`overload_mismatch`), 0 comparator output changes in reset and 1,010 Newton iterations a clock.

## Simulation cost

The whole-modulator run is budgeted in Newton iterations a clock, a count that
machine load cannot move, and the bench prints it with the time points a clock
and the MOSFET count. The bench uses trapezoidal integration, `xtrtol=7` (so
that the XSPICE logic does not cut the truncation error factor to 1), a 5 ns
step cap, a 12 fC charge floor in the truncation error test and the KLU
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
| 280-clock runs with the drawn core extracted and 300 ps bridge edges, outside CI on commit ae1684d, tt / slow / fast | 990 / 996 / 947 | 207 / 197 / 203 | 1,384 | 67 and 68 CPU minutes, nine runs on eight cores |
| the same netlist in the clean-clone CI run of commit 1fd3c61, tt / slow / fast | 990 / 996 / 947 | 207 / 197 / 203 | 1,384 | 74, 74 and 70 CPU minutes, with two mismatch runs beside CI |
| the flow's bridge delays (4.413, 2.792 and 1.87 ns), outside CI on the netlists of commit 7f3f231, tt / slow / fast | 994 / 992 / 946 | 208 / 204 / 202 | 1,384 | 67, 66 and 61 CPU minutes |
| comparators with neutralizing caps, 20 fC, clean-clone CI run of commit d978468, tt / slow / fast | stopped at clock 170 (slow) and 168 (fast), each at a decision | | 1,384 | |
| the same with an 18 fC floor, clean-clone CI run of commit 29cc7f8, tt / slow / fast | 987 / 1,095 / 966 | 215 / 226 / 208 | 1,384 | 34, 38 and 33 CPU minutes |
| the same with an 11 fC floor, clean-clone CI run of commit dc1c157, tt / slow / fast | 1,186 / 1,250 / 1,094 | 265 / 272 / 252 | 1,384 | 43, 45 and 40 CPU minutes |
| 1.19 um trim with a 12 fC floor (the bench), hand runs on commit 5d33f90, tt / slow / fast | 1,139 / 1,229 / 1,083 | 257 / 267 / 248 | 1,384 | 51, 56 and 48 CPU minutes, six to ten runs on eight cores |

An iteration of the whole circuit costs 11 to 17 ms on this machine, 9 to 14 us
a MOSFET, two to three times the figure that the plan was budgeted with, so a
corner takes about an hour here. The bench therefore has 95 minutes, and the
800-iteration row is recorded as out of reach after four attempts with its
best figure (design notes, "Whole-modulator run cost and step control"). No
later change may raise the iterations a clock by more than 10% over the CI
figures of commit 94de66d without a design note. Drawing the core moved them
by -1.3 to +2.3%, and the flow's bridge delays leave them within 2.7%. The
comparators' neutralizing caps and the 11 fC floor, which the run needs to
resolve VREFH at the decisions, raise the figures by 19% (tt), 26% (slow)
and 16% (fast) over commit 7f3f231, which the design notes give
("Whole-modulator run stopping at the decisions with the neutralizing
caps"). With the trim's 1.19 um unit capacitors the run stopped at fast
with 11 fC and ran every corner with 12 fC, 4, 2 and 1% under the 11 fC
figures (design notes, "Trim reach short through the first integrator").

## Drawn integrator core

The I-path first integrator core (`integrator_core`: the stage-1 OTA and the
28 unit capacitors of DAC1 and DAC2) is drawn by `layout/integrator_core.py`,
a gdstk script that places the kit's PCells (through the klayout module) and
wires them itself. `make layout` writes `build/layout/integrator_core.gds`.
Everything else stays schematic, with estimated wire loads.

![drawn integrator core](doc/integrator_core.png)

The units sit in two rows of 14 inside a full ring of dummy units, whose
plates are both tied to VSS. DAC1 and DAC2 (each with both sides) have the
same centroid in x and y, and so have the P and N sides (each with both
DACs), which the script asserts, so a linear gradient cancels in the
DAC1/DAC2 gain ratio that the trim corrects. A single group of seven units
cannot be centred on two rows and sits 1/14 of a unit step off in x and y. In the
map below, 1P0 is the DAC1 unit on D1B0P and 2N0 the DAC2 unit on D2B0N.

```
dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm
dm  2N0 1P0 2P1 1N1 2N2 1N2 1N3 1P3 1P4 2P4 1N5 2P5 2P6 2N6 dm
dm  2P0 1N0 1P1 2N1 2P2 2N3 1P2 2P3 2N4 1N4 1P5 1N6 1P6 2N5 dm
dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm  dm
```

Every bottom plate leaves on an equal 14.5 um Metal4 lead, and every top
plate reaches its TopMetal2 rail in the channel between the rows through an
equal TopMetal1 stub. The OTA sits to the right as a PMOS and an NMOS stack
with a Metal3 trunk channel between them. The input pair is split ABBA in its
own n-well on `tail`, and the folding sinks are cross-coupled over two rows.

`signoff run signoff/integrator_core.toml` (kind analog) checks the drawn
block alone: zero errors in the kit's KLayout DRC deck, an LVS match in Magic
and Netgen (36 MOSFETs, 2 rppd and 32 live cap_cmim), and the extracted
netlist, which the core's own row (`core_ota_gain`, OTA DC gain of the core
alone) and every row of `signoff/fogquadsdm.toml` that names the core then
simulate. The layout fault `tests/faults/layout_dummy_short.patch` wires one
dummy unit's top plate to D2TP, and the run's fault check sees LVS fail.

| figure | value | from |
|---|---|---|
| size | 323.7 x 85.9 um, 27,807 um2 | layout |
| extracted wiring capacitance, whole block | 1,045 fF | extracted |
| each DAC top-plate net (D1TP, D1TN, D2TP, D2TN) | 65 to 71 fF, 15 to 20 fF of it to the neighbouring rail | extracted |
| summing nodes SUMP, SUMN | 17.5 fF, 16.7 fF | extracted |
| bottom-plate fringe onto the own top plate, summed over a 7-unit group | 7.08, 7.08, 6.93, 6.85 fF (D1P, D1N, D2P, D2N), a DAC1/DAC2 difference near 0.02% | extracted |

## Behavioural model and trim

The model (`model/fogquadsdm_model.sv`, real-number SystemVerilog run in
Icarus) is the loop's difference equations with each error of the circuit:
finite OTA gain and settling of both stages, the fourteen comparator
thresholds with their offsets, both 7-element DACs with their own unit
errors, the rotation and swap of the RTL, the trim on DAC2, the input
network's third harmonic, the input branch's charge against the DAC's, and
noise entering with the input. `fogquadsdm/model.py` runs it, searches the
trim code and measures the records with the same spectrum code as the
transistor bench. [doc/datasheet.rst](doc/datasheet.rst) has its plots.

The command bench `model` (`fogquadsdm/modelbench.py`) takes every parameter
from block runs at the same corner and mismatch sample, through signoff's
header and netlist, so the drawn core is the extracted one:

| parameter | block run |
|---|---|
| OTA DC gain and feedback factor, both stages | the `ota` bench's circuit, nominal devices (with mismatch its held transfer has no DC feedback and rails) |
| settling residual | exp(-2 pi f_c t) from the loop crossover of the same run, an estimate |
| comparator offsets, all fourteen | each comparator's trip point less its threshold, from the `quantizer` bench's circuit with the sample's mismatch: one deck a path (the Q deck's seed moved by 1000 so that the paths draw apart), the path's adder with its seven comparators, the clock generator and the pins' samplers, VCMI and VCMC from sources at the bias block's levels, two warm-up clocks and five halving search steps (within 0.02 LSB), trapezoidal integration with the bench's 1 fC floor |
| DAC unit errors, trim step, input branch against the DACs | `benches/model/units.sp`: charge of every unit pair of the extracted core, DAC2 at codes +31 and -31, and the stage-1 input branch from 500 ohm |
| HD3 of the sampled input | the `distortion` bench's network with bench references, two warm-up clocks |
| noise | kT/C of the input, cross, damping and DAC branches in the sampling phase, plus `.noise` of the first integrator in its transfer phase, plus twice its `.noise` held in P1, which its own damping capacitor and the other path's cross capacitor sample (estimates: ngspice has no periodic noise analysis) |

The trim code is found by a sign-sign LMS search on the model, offline as in
the reference paper (Frequency-channelized Mismatch-shaped Quadrature Data
Converters, Section VI.B). The DAC swap turns a DAC1/DAC2 gain mismatch e
into an image e/2 at fs/2 - fin, and the sign of e can be read blindly from
the output y = I + jQ as the sign of Re(sum of (-1)^n y(n)^2), taken on the
band only. The search starts at code 0 and moves one code a block of 2048
clocks against that sign, for 48 blocks, and keeps the code that the last 16
blocks dither around. On test cases it found the best code of a sweep of all
63 codes. The search works only with a tone whose offset from fs/4 makes a
whole number of cycles in each block and with n counted from the first DOUT
word after EN rises (decided with SWAP low); the datasheet's Trim section
gives both, the band sum and that word by clock edges. The measured record
is then 8192 clocks with the tone on bin 2081 at phase zero and -6 dBFS,
after trim.

Figures of the model, from hand runs of the model bench on commit 7e70383,
one run for each corner and fixed mismatch sample (the rows' five samples,
plus a nominal run for the stretch rows):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| SNDR after trim, -6 dBFS, 8192 clocks, five mismatch samples | 58.2 to 59.0 dB | 58.6 to 59.7 dB | 57.4 to 58.2 dB | at least 57 dB (`sndr`) |
| image rejection after trim, five mismatch samples | 79.0 to 92.9 dB | 79.5 to 91.2 dB | 77.0 to 92.7 dB | at least 55 dB (`image_rejection`) |
| trim code found, five mismatch samples (nominal devices) | -1 to +1 (0) | -1 to +1 (0) | -1 to +2 (0) | |
| SNDR and image rejection, nominal devices (stretch rows) | 58.9, 84.5 dB | 59.5, 85.0 dB | 57.7, 83.3 dB | 60 dB (missed) and 70 dB (met), printed only |
| ideal loop, same stimulus | 59.3 dB | 59.3 dB | 59.3 dB | |
| input branch against the DACs (`input_gain`) | 0.982 | 0.985 | 0.959 | |
| noise per path: kT/C, transfer phase, hold phase (nominal devices) | 0.72e-3 of full scale | 0.72e-3 | 0.79e-3 | |
| trip point less (2j - 8)/7, rms over the fourteen comparators, five samples (nominal devices) | 0.108 to 0.122 LSB (0.126) | 0.152 to 0.180 LSB (0.144) | 0.186 to 0.228 LSB (0.179) | |
| largest trip point error, five samples (nominal devices) | 0.21 to 0.24 LSB (0.21) | 0.21 to 0.36 LSB (0.21) | 0.36 to 0.51 LSB (0.24) | |

The error breakdown at tt with nominal devices, relative to the tone (same
CI run): the ideal loop's quantization error -59.3 dB, noise -66.2 dB,
element mismatch after shaping -102.5 dB, the image after trim -89.0 dB,
distortion -119.2 dB, and the comparators' trip point errors, finite gain and
settling below the run's scatter. Trip points, gain and settling only move
the loop's trajectory, so each is the difference of two chaotic runs and is
about as large as their scatter (a few tenths of a dB on the SNDR). The fast
corner has the lowest SNDR, because its noise is highest (-64.3 to -65.1 dB)
and its trip points lie farthest from the thresholds (their part reads
-78.8 dB with nominal devices).

Agreement with the transistors: the `modulator` bench's post script runs the
model at the same corner with the same stimulus (24 warm-up clocks, 256
measured, bin 65, -6 dBFS, phase zero, trim code 0), its OTA, DAC unit and
input figures taken from block runs on the transistor run's own netlist and
header, with no noise and no mismatch because the transistor run has none. It
prints `fundamental_error_db`, the magnitude of the difference of the two
fundamentals (`agreement`, at most 0.5 dB).

## Rotation logic through the flow

The rotation and swap logic (`rtl/rotation.sv`) goes through the kit's stock
OpenROAD flow by one script, `flow/run.sh` (`make flow`, about three minutes
on two threads), which the configuration also runs as its command bench
`flow`. The SDC constrains the path from the comparator outputs to the DAC
selects: the codes arrive 25.5 ns after P1 rises (P1E falls at 23.25 ns and
the comparators decide within 2 ns), and the selects must be settled when P2
rises, 31.75 ns after P1. The routed design is timed at the platform's slow
and fast Liberty corners, one at a time, with a 5% derate. `doc/flow.rst`
gives the settings, the constraints and the reports.

| figure | value | limit | from |
|---|---|---|---|
| setup slack, slow / fast Liberty | 1.81 / 4.37 ns | at least 0 | routed layout, `make flow` on the files of the flow's landing |
| hold slack, slow / fast Liberty | 0.29 / 0.12 ns | at least 0 | routed layout |
| detailed-route, antenna and DRC violations | 0 | 0 | routed layout, KLayout DRC |
| comparator code to DAC select delay, slow / typical / fast Liberty | 4.41 / 2.79 / 1.87 ns | within the 6.25 ns window | routed layout |
| cells (16 flip-flops), area | 517, 5,040 um2 | | routed layout |

The transistor bench's comparator bridges carry these path delays: 4.413 ns
at the slow corner, 2.792 ns at typical and 1.87 ns at fast (the flow's
1.867 ns rounded to 10 ps), chosen by the corner's supply in
`spice/rotation.spice`. Before the flow existed they were an estimate of
1.5 ns.

## Planted faults

Each fault is a patch in `tests/faults/` that the configuration's fault check
applies to a copy of the project. Its first lines say that it is a deliberate
test bug.

| fault | patch | must fail |
|---|---|---|
| one DAC2 unit (D2B5N) drawn 13.33 um long instead of 10 um, in the schematic and the layout, a 2.4% DAC2 gain error beyond the trim's reach | `dac2_unit_large.patch` | the model's `image_rejection` |
| the bias start-up's kick device with its gate on VSS, so the self-biased loop can stay at zero current | `bias_kick_gate.patch` | `bias_startup` |
| DAC2 taking its direction from m[1] alone, a rotation that alternates 1 - j z^-1 with 1 + j z^-1 | `rotation_alternating.patch` | `logic_bench` |
| a dummy unit's top plate wired to D2TP (in `signoff/integrator_core.toml`) | `layout_dummy_short.patch` | `lvs` |

Each was run by hand on a patched copy before it was listed. With the large
DAC2 unit the model read a DAC1/DAC2 gain mismatch of 2.34%, the trim search
ran into its end (code -31) and the image rejection fell to 43.8 dB at tt
(nominal run). With the kick device's gate on VSS the bias never started at
tt and -40 C (1,000 us, the bench's figure for a start-up that never ends)
and took 6.6 us at 27 C. With the alternating rotation the logic bench
counted 40,176 failures in 20,000 clocks. The configuration's fault check
reruns each one in CI.

## Tools

The project needs the chip image's ngspice 45 (with d_cosim and `vlnggen`),
Verilator, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
numpy, matplotlib and pytest, KLayout with its Python module in `$PYTHON_EXE`
(which also gets gdstk from PyPI), Magic and Netgen, OpenROAD-flow-scripts in
`$FLOW_HOME` with its Yosys and OpenROAD, and `signoff`, the
sign-off command of this workplace. `signoff run signoff/fogquadsdm.toml` runs every bench at the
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

Draw the integrator core and render its plot (`doc/integrator_core.png`):

    make layout layout-png

Put the rotation logic through the OpenROAD flow (about three minutes on two
threads, into `build/flow`), and draw the model's datasheet plots from the
block parameters in `doc/model_parameters_tt.json` (about two minutes):

    make flow
    make model-plots

Run the whole modulator at typical with two fixed mismatch samples, and the
short benches at the crossed corners of `benches/crossed.toml` (both outside
CI, results under `build/`):

    make modulator-mismatch
    make crossed

Run the tests (pytest, then `signoff run` on every configuration in
`signoff/`), which is what CI runs:

    make test

`.ci/run` installs the Python packages, checks that the tools are present,
prints the open items, builds the Verilator model of the rotation logic and
runs `make test`. The clean-clone CI run of commit 6774663 was stopped at
its 120 minutes on the machine that lands commits, where commit dbeb0ea, with
the same benches, had run in 95 (design notes, "CI stopped at its limit").
Commit 7e70383 moves the model bench's comparator searches to trapezoidal
integration and puts the project's rows with the longest runs first. The
clean-clone run of commit 6ad61f4 here (empty HOME, `../shared` beside the
clone, nothing else running) ended in 122 minutes on 8 cores, exit 0: 163
pytest cases passed, the lock check passed, SIGNOFF OPEN for
`signoff/fogquadsdm.toml`, whose only failing items are `modulator_cost` and
`quantizer_trip` on the pending list, and SIGNOFF PASS for
`signoff/integrator_core.toml`. Its spec check took 100 minutes: the model
bench's runs held the eight slots for the first 20 minutes, and the three
whole-modulator runs (64, 68 and 60 CPU minutes, against 51, 56 and 48 in
hand runs of the same netlist, so this machine ran about 1.2 times slower
than on those) ran beside the block benches, which ended 11 minutes after
them. Its fault check took 21 minutes, in which all three planted faults were
caught. A clean-clone run of commit 6774663 here, on a day of the same speed
(62, 68 and 58 CPU minutes), took 125 minutes for its spec check, and its
fault check had run 27 minutes without ending when it was read. The 110
minutes that CI is to keep on a slow machine were not met in this run
(pending `ci_length`).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `fogquadsdm` |
| `rtl/` | the rotation and swap logic in SystemVerilog, and its d_cosim wrapper |
| `benches/` | ngspice benches that `signoff` runs, their measurement scripts, and the configurations of the runs outside CI (crossed corners, mismatch) |
| `fogquadsdm/` | the spectrum, distortion, start-up and run-cost measurements, the model's driver and trim search, the model bench and the flow report reader |
| `model/` | the behavioural model in real-number SystemVerilog and its testbench |
| `flow/` | the ORFS configuration, SDC and flow script of the rotation logic |
| `layout/` | the gdstk script that draws `integrator_core` |
| `scripts/` | gm/ID table generator, spectrum, layout and model plots |
| `gmid/` | gm/ID tables, generated by `scripts/gmid_tables.py` |
| `tests/` | pytest tests, the logic benches, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the locked specification table, the configurations of the modulator and of the drawn core, and the pending list |
| `doc/` | the datasheet, ports, the flow page, review table, design notes and the attempts behind rows out of reach |
