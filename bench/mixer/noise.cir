mixer double-sideband noise figure, 100 ohm differential IF source, LO frozen at 16 phases

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* The LO is frozen: a floating source between the quad bases holds them at
* the LO's instantaneous difference, one phase at a time over half an LO
* period (the other half mirrors it), and .noise gives the output noise of
* the circuit linearised there. The average over the phases of each noise
* source's output density is its time-averaged contribution, which for
* white sources folds in every sideband of the LO (Parseval). The noise
* figure is the total over the two IF source resistors' share. The source
* between the bases is noiseless and shorts the LO network's own noise,
* which the coupling capacitors shunt at the LO frequency in the block.
.param vcm=1.2 flo=2.4225g fnoise=1meg
.param vlo=0.894427 vfrozen=0
.csparam vlo={vlo}

* ngspice's noise analysis does not run with KLU, which the other benches use
.options sparse

xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0

* 100 ohm differential source at the IF common mode
vifp ifsp 0 dc {vcm} ac 1
vifn ifsn 0 dc {vcm}
rifp ifsp ifp 50
rifn ifsn ifn 50

* lo port: the source network of the other benches, at rest, and a small
* signal to find the peak that reaches the bases
vlop losp 0 dc 0 ac 0.5
vlon losn 0 dc 0 ac -0.5
rlop losp lop 50
rlon losn lon 50
* the frozen LO: open for the small-signal run, closed at each phase
rbases xdut.lobp bases 1e12
vbases bases xdut.lobn dc {vfrozen}

cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set numdgt=10

* peak LO difference at the bases from the 0 dBm source, small signal
op
ac lin 1 2.4225g 2.4225g
let base_peak = vlo * mag(v(xdut.lobp) - v(xdut.lobn))
echo "lo_base_peak_v = $&base_peak"
set peak = "$&base_peak"
destroy all

* the IF source is the noise input; the LO port carries no ac
alter vlop ac = 0
alter vlon ac = 0
alter rbases resistance = 1e-3
let phases = 16
let total = 0
let source = 0
let index = 0
while index < phases
  let phase = pi * (index + 0.5) / phases
  let level = $peak * cos(phase)
  alter vbases dc = $&level
  op
  noise v(outp,outn) vifp lin 1 1meg 1meg 1
  let const.total = const.total + onoise_spectrum^2
  let const.source = const.source + onoise_rifp^2 + onoise_rifn^2
  destroy $curplot
  setplot const
  let index = index + 1
end

let nf_db = 10 * log10(total / source)
let output_nv = 1e9 * sqrt(total / phases)
echo "nf_db = $&nf_db"
echo "output_noise_nv = $&output_nv"
.endc

.end
