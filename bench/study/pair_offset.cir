mixer IF pair offset from the operating point, for the LO feedthrough of each mismatch sample

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* The block at rest with the IF inputs at their common level and the LO
* ports terminated, as at the start of the feedthrough bench. The
* differential current of the IF pair, the sum of the collector currents of
* its 64 units on side A less those of side B (instance names of the
* schematic: run with signoff sim --schematic), is read at rest and with a
* differential input of dvin (1 mV); their difference over dvin is the pair's
* transconductance, and the rest current over it the input-referred offset.
* The sign is that of the IF input, IFP less IFN, that would give the rest
* current.
*
* quad_imbalance is the drawn emitter area of quad transistors Q1 and Q2
* less that of Q3 and Q4, over the area of one transistor, from the
* mismatch draws of their units (instance parameter area of the kit's
* npn13G2): Q1 and Q3 feed OUTP from LOP and LON, Q2 and Q4 feed OUTN from
* LON and LOP, so this is the share of a collector capacitance that reaches
* the output at the LO frequency. It reads the mismatch draws only and
* takes every unit's Nx as drawn, so with no mismatch it is 0; the quad
* emitter fault (Q1 at half its area) would be -0.5 in the same measure.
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

* each op makes a plot of its own, so the rest figures are kept in
* variables between the two
set dvin = 1e-3
op
let ia = 0
let ib = 0
let unit = 1
while unit <= 64
  let ia = ia + @q.xdut.xpair.xqa_{$&unit}.qnpn13g2[ic]
  let ib = ib + @q.xdut.xpair.xqb_{$&unit}.qnpn13g2[ic]
  let unit = unit + 1
end
let rest = ia - ib
let sum = ia + ib
set rest = "$&rest"
set sum = "$&sum"
let quad = @q.xdut.xquad.xq1_1.qnpn13g2[area] + @q.xdut.xquad.xq1_2.qnpn13g2[area]
let quad = quad + @q.xdut.xquad.xq2_1.qnpn13g2[area] + @q.xdut.xquad.xq2_2.qnpn13g2[area]
let quad = quad - @q.xdut.xquad.xq3_1.qnpn13g2[area] - @q.xdut.xquad.xq3_2.qnpn13g2[area]
let quad = quad - @q.xdut.xquad.xq4_1.qnpn13g2[area] - @q.xdut.xquad.xq4_2.qnpn13g2[area]
let quad_imbalance = quad / 2
set quad = "$&quad_imbalance"

let half = $dvin / 2
let minushalf = -half
alter vifp dc = $&half
alter vifn dc = $&minushalf
op
let ia = 0
let ib = 0
let unit = 1
while unit <= 64
  let ia = ia + @q.xdut.xpair.xqa_{$&unit}.qnpn13g2[ic]
  let ib = ib + @q.xdut.xpair.xqb_{$&unit}.qnpn13g2[ic]
  let unit = unit + 1
end
let gm = (ia - ib - $rest) / $dvin

let pair_offset_mv = 1e3 * $rest / gm
let pair_gm_ms = 1e3 * gm
let pair_current_ma = 1e3 * $sum
echo "pair_offset_mv = $&pair_offset_mv"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_current_ma = $&pair_current_ma"
echo "quad_imbalance = $quad"
.endc

.end
