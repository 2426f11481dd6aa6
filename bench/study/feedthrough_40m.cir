mixer LO feedthrough and HBT voltages at a 40 MHz IF, IF at -10 dBm, wanted output 2.485 GHz

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

.param fif=40meg flo=2.445g
.param vcm=1.2 vif=100m
.param vlo=0.894427

xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0

* if, ideal and differential
vifp ifp 0 sin({vcm} {vif/2} {fif})
vifn ifn 0 sin({vcm} {-vif/2} {fif})

* lo, 0 dBm available from 100 ohm differential
vlop losp 0 sin(0 {vlo/2} {flo})
vlon losn 0 sin(0 {-vlo/2} {flo})
rlop losp lop 50
rlon losn lon 50

cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* probe lists
.include $ROOT/bench/mixer/probes.spice

tran 10p 45n 0 10p
rusage time

set nets = ( v(outp) v(outn) v(ifp) v(ifn) )
foreach net $vce_pairs $vbc_quad_pairs $vbc_pair_pairs
  set nets = ( $nets v($net) )
end
linearize $nets
let out = v(outp) - v(outn)
let ifd = v(ifp) - v(ifn)
set columns = ( out ifd )

* probe pair k is written as columns 2k and 2k+1
let index = 0
foreach net $vce_pairs
  let ce{$&index} = v($net)
  set columns = ( $columns ce{$&index} )
  let index = index + 1
end
let index = 0
foreach net $vbc_quad_pairs
  let bcq{$&index} = v($net)
  set columns = ( $columns bcq{$&index} )
  let index = index + 1
end
let index = 0
foreach net $vbc_pair_pairs
  let bcp{$&index} = v($net)
  set columns = ( $columns bcp{$&index} )
  let index = index + 1
end

wrdata feedthrough.dat $columns
.endc

.end
