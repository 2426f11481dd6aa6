* Operating-point start values for the mixer benches. Each deck that starts
* from an operating point includes this file as
* .include $ROOT/bench/mixer/nodeset.spice. The start-up deck includes it
* too, for the operating point that it compares the end of its ramp with.
* Its ramp starts from an operating point with VCC at 0 V, not with uic,
* because in a uic run ngspice took these values as the state at the first
* time point, and that run failed at its first step.
*
* With KLU, the first Newton steps from all-zero node voltages can reach
* NaN in the HBT self-heating nodes. One mismatch sample (typical, seed 38)
* then found no operating point: gmin stepping, source stepping and the
* transient op all failed. The check of these values used the feedthrough
* deck's sources and netlist at each of the 4 corners and in each of the 40
* mismatch samples, solved twice: with KLU from these start values (a 0.2 ns
* transient), and with ngspice's default solver and no start values (an
* op). KLU from these values found the operating point in all 44 cases.
* The default solver found one in 43; at sample 15 gmin stepping, source
* stepping and the transient op failed. Wherever both found one, it was
* the same point within 6 uV on every node listed here.
*
* The values are the typical operating point of schematic/mixer.spice from
* an op with the default solver and no start values, rounded to 10 mV.
* .nodeset releases every node after the first solution, so no value is
* forced. Whether the block starts from a supply ramp is what the start-up
* bench (bench/mixer/startup.cir) shows, not these values.
.nodeset v(xdut.load)=2.43
.nodeset v(xdut.pass_gate)=2.33
.nodeset v(xdut.core_c)=0.68
.nodeset v(xdut.core_p)=1.82
.nodeset v(xdut.tail_ref)=0.50
.nodeset v(xdut.core_n)=1.74
.nodeset v(xdut.core_a)=0.73
.nodeset v(xdut.amp_bias)=0.39
.nodeset v(xdut.vbe)=0.75
.nodeset v(xdut.ref)=1.05
.nodeset v(xdut.out_sense)=0.99
.nodeset v(xdut.lobias)=1.89
.nodeset v(xdut.ln_x)=2.41
.nodeset v(xdut.lb_x)=2.41
.nodeset v(xdut.lb_out)=0.82
.nodeset v(xdut.tail)=0.40
.nodeset v(xdut.start)=0.00
.nodeset v(xdut.ref_d)=0.75
.nodeset v(xdut.qe_sense)=1.06
.nodeset v(xdut.qep)=1.07
.nodeset v(xdut.qen)=1.07
.nodeset v(xdut.lobp)=1.88
.nodeset v(xdut.lobn)=1.88
.nodeset v(xdut.load_target)=0.99
.nodeset v(xdut.ln_tail)=0.30
.nodeset v(xdut.lb_tail)=0.35
.nodeset v(xdut.ep)=0.45
.nodeset v(xdut.en)=0.45
.nodeset v(xdut.core_b)=0.73
.nodeset v(xdut.start_m)=2.91
.nodeset v(outp)=2.00
.nodeset v(outn)=2.00
