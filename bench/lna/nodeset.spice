* Operating-point start values for the LNA benches, included as
* .include $ROOT/bench/lna/nodeset.spice. The values are the typical operating
* point of schematic/lna.spice, rounded to 10 mV, and .nodeset releases every
* node after the first solution. From them the typical and cold_high points
* are found directly. At slow, fast and ff, bcs, 3.6 V, 125 C the first Newton
* steps still reach NaN in the npn13G2 self-heating nodes, and ngspice finds
* the point by gmin stepping.
.nodeset v(xdut.ccb)=1.30
.nodeset v(xdut.bcb)=1.30
.nodeset v(xdut.tcb)=2.10
.nodeset v(xdut.core_p)=2.04
.nodeset v(xdut.refcb)=1.30
.nodeset v(xdut.refcbb)=1.30
.nodeset v(xdut.ecbr)=0.49
.nodeset v(xdut.cce)=0.76
.nodeset v(xdut.bce)=0.78
.nodeset v(xdut.refce)=0.79
.nodeset v(xdut.refceb)=0.78
.nodeset v(xdut.tce)=1.61
.nodeset v(xdut.tce_r)=0.84
.nodeset v(xdut.ce_d)=0.77
.nodeset v(xdut.core_a)=0.73
.nodeset v(xdut.core_c)=0.68
.nodeset v(xdut.core_n)=1.85
.nodeset v(xdut.core_b)=0.73
.nodeset v(xdut.start)=0.00
.nodeset v(xdut.start_m)=2.92
.nodeset v(xdut.amp_bias)=1.12
.nodeset v(xdut.target)=1.99
.nodeset v(xdut.target_m)=1.22
.nodeset v(xdut.target_r)=0.45
.nodeset v(xdut.ln_tail)=1.03
.nodeset v(xdut.ln_x)=2.04
.nodeset v(xdut.out_sense)=1.99
.nodeset v(xdut.pass_gate)=2.06
.nodeset v(xdut.load)=2.14
.nodeset v(in)=0.49
.nodeset v(outp)=1.98
.nodeset v(outn)=1.99
