mixer conversion gain, IF at -30 dBm, wanted outputs 2.400, 2.4425 and 2.485 GHz

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

.param fif=20meg flo=2.4225g
.param vcm=1.2 vif=10m
.param vlo=0.894427
.csparam fif={fif}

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

* bias levels at rest, lo and if at zero
op
let qe_v = (v(xdut.qep) + v(xdut.qen)) / 2
let lobias_v = v(xdut.lobias)
let load_v = v(xdut.load)
let out_v = (v(outp) + v(outn)) / 2
let ref_v = v(xdut.ref)
let tail_v = v(xdut.tail)
echo "qe_v = $&qe_v"
echo "lobias_v = $&lobias_v"
echo "load_v = $&load_v"
echo "out_v = $&out_v"
echo "ref_v = $&ref_v"
echo "tail_v = $&tail_v"
destroy all

foreach lo 2.38e9 2.4225e9 2.465e9
  alterparam flo = $lo
  reset
  tran 10p 70n 0 10p
  rusage time

  set nets = ( v(outp) v(outn) v(ifp) v(ifn) v(xdut.lobp) v(xdut.lobn) )
  foreach net $mos_lv $mos_hv
    set nets = ( $nets v($net) )
  end
  linearize $nets vvcc#branch
  let out = v(outp) - v(outn)
  let ifd = v(ifp) - v(ifn)
  let lobase = v(xdut.lobp) - v(xdut.lobn)
  let supply = -vvcc#branch
  set columns = ( out ifd lobase supply )

  * mos triple k of each oxide is written as columns 3k, 3k+1 and 3k+2
  let index = 0
  foreach net $mos_lv
    let mlv{$&index} = v($net)
    set columns = ( $columns mlv{$&index} )
    let index = index + 1
  end
  let index = 0
  foreach net $mos_hv
    let mhv{$&index} = v($net)
    set columns = ( $columns mhv{$&index} )
    let index = index + 1
  end
  let band = floor(($lo + fif) / 1e6)
  wrdata conversion_{$&band}.dat $columns
  destroy all
end
.endc

.end
