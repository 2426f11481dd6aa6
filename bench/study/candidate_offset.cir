mixer IF transconductor offset from the operating point, for any candidate pair

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* The block at rest, as in bench/study/pair_offset.cir, but the pair's side
* currents are read from the zero-volt sources VSENSEA and VSENSEB that the
* candidate netlist puts in series with its two collector or drain nodes, so
* the deck serves an npn13G2 pair of any unit count and an sg13_lv_nmos
* pair alike. The rest current over the transconductance from a 1 mV step
* is the input-referred offset, signed as the IF input that would give it.
* The step is on IFP alone, which moves the common mode by 0.5 mV.
.param vcm=1.2
xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0
vcm cm 0 {vcm}
vifp ifp cm 0
vifn ifn cm 0
rlop lop 0 50
rlon lon 0 50
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set numdgt=10

* a DC sweep of 1 mV on IFP from the rest point: its second point starts
* from the first, where a second op from scratch found no operating point
* in some samples at slow
dc vifp 0 1e-3 1e-3
let difference = i(v.xdut.xpair.vsensea) - i(v.xdut.xpair.vsenseb)
let sum = i(v.xdut.xpair.vsensea) + i(v.xdut.xpair.vsenseb)
let gm = (difference[1] - difference[0]) / 1e-3

let pair_offset_mv = 1e3 * difference[0] / gm
let pair_gm_ms = 1e3 * gm
let pair_current_ma = 1e3 * sum[0]
echo "pair_offset_mv = $&pair_offset_mv"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_current_ma = $&pair_current_ma"
.endc

.end
