* comparator: PMOS StrongARM with an SR latch

.subckt comparator INP INN CLKB OUT VDD VSS

* tail
* The tail is kept weak (0.26 um) on purpose. A stronger tail pushes the input
* pair into triode once the drains rise, and the latch PMOS offset then reaches
* the input almost undivided.
xtail tail CLKB VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u

* input pair
* Four 24 um units a side (24 um2). The width sets how far the latch offset is
* divided down. The kit draws one 2 nm length error per instance, and with one
* instance a side it gave more offset than the Vt mismatch at fast, so the
* units are separate instances. At 0.25 um that error hardly moves the current
* when slow, where at 0.5 um it matched the Vt term.
xinp1 drain_a INP tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinp2 drain_a INP tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinp3 drain_a INP tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinp4 drain_a INP tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinn1 drain_b INN tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinn2 drain_b INN tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinn3 drain_b INN tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xinn4 drain_b INN tail VDD sg13_lv_pmos w=24u l=0.25u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* neutralization
* While the drains rise and part in evaluation, each input's gate-drain
* charge kicks its sum node in proportion to the comparator's own input. Seven
* such kicks summed on the adder's shared plates pulled every trip point 1.26
* times out from its threshold at tt. A cap from each drain to the other input
* cancels most of it. The pair's charge grows from slow to fast while the cap
* does not, so no size holds every corner: 100 fF (8.1 um square) leaves fast,
* 85 C 0.24 LSB outward and slow, -40 C 0.35 LSB inward, and it gave the
* model's fast corner 0.9 dB more SNDR than 80 fF, which is outward at fast by
* 0.31 LSB. It slows the decision at slow, 85 C from 1.63 to 1.92 ns.
xneutrala drain_a INN cap_cmim w=8.1u l=8.1u
xneutralb drain_b INP cap_cmim w=8.1u l=8.1u

* latch
* The pair drains are not reset. They settle one PMOS threshold above the reset
* outputs, which cancels part of the latch PMOS mismatch, where a reset to
* ground adds it.
* The PMOS pair regenerates before the NMOS pair conducts, so its mismatch is
* divided least. At 4 um x 0.13 um it was the second largest offset term.
xlatchpa latch_a latch_b drain_a VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlatchpb latch_b latch_a drain_b VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlatchna latch_a latch_b VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlatchnb latch_b latch_a VSS VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xreseta latch_a CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetb latch_b CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers
* The SR latch loads its two inputs differently in each state. Fed straight
* from the latch nodes, that gave 0.7 mV of hysteresis.
xbuffera set_a latch_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufferap set_a latch_a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufferb set_b latch_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufferbp set_b latch_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch
xnandan1 OUT set_b nand_a VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandan2 nand_a out_bar VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandap1 OUT set_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandap2 OUT out_bar VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbn1 out_bar set_a nand_b VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbn2 nand_b OUT VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbp1 out_bar set_a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbp2 out_bar OUT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
