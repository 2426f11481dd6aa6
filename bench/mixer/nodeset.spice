* Operating-point start values for the mixer benches.
*
* With KLU, the first Newton steps from all-zero node voltages can reach
* NaN in the HBT self-heating nodes. One mismatch sample (typical, seed 38)
* then found no operating point: gmin stepping, source stepping and the
* transient op all failed. Starting from these values, each of the 4 corners
* and the 40 mismatch samples of the feedthrough deck converged at once.
* Each reached the operating point that ngspice's default solver finds
* without start values, within 7 uV on every node listed here.
* These values are the typical operating point of schematic/mixer.spice,
* rounded to 10 mV, from an op run with the default solver. .nodeset
* releases every node after the first solution, so no value is forced.
* signoff/mixer.toml includes this file in every simulation. A .nodeset
* on a node that a deck does not have is ignored, so the leaf benches do
* not notice it.
*
* These start values steer the benches to the biased state. Whether the
* block starts from a supply ramp is a question for the start-up bench
* (see signoff/pending, cell:mixer), not for these benches.
.nodeset v(xdut.load)=2.46
.nodeset v(xdut.pass_gate)=2.33
.nodeset v(xdut.core_c)=0.68
.nodeset v(xdut.core_p)=1.82
.nodeset v(xdut.tail_ref)=0.50
.nodeset v(xdut.core_n)=1.74
.nodeset v(xdut.core_a)=0.73
.nodeset v(xdut.amp_bias)=0.39
.nodeset v(xdut.vbe)=0.75
.nodeset v(xdut.ref)=1.06
.nodeset v(xdut.out_sense)=0.99
.nodeset v(xdut.lobias)=1.88
.nodeset v(xdut.ln_x)=2.41
.nodeset v(xdut.lb_x)=2.41
.nodeset v(xdut.lb_out)=2.58
.nodeset v(xdut.tail)=0.40
.nodeset v(xdut.start)=0.01
.nodeset v(xdut.ref_d)=0.75
.nodeset v(xdut.qe_sense)=1.06
.nodeset v(xdut.qep)=1.06
.nodeset v(xdut.qen)=1.06
.nodeset v(xdut.lobp)=1.87
.nodeset v(xdut.lobn)=1.87
.nodeset v(xdut.load_target)=0.99
.nodeset v(xdut.ln_tail)=0.30
.nodeset v(xdut.lb_tail)=0.36
.nodeset v(xdut.ep)=0.45
.nodeset v(xdut.en)=0.45
.nodeset v(xdut.core_b)=0.73
.nodeset v(outp)=2.03
.nodeset v(outn)=2.03
