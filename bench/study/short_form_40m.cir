mixer short form, IF 40 MHz with a 1.6 mV differential offset, wanted output 2.485 GHz

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

.param fif=40meg flo={2.485g - fif}
.param vcm=1.2 vif=100m vos=1.6m
.param vlo=0.894427
.csparam fif={fif}

xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0

vifp ifp 0 sin({vcm + vos / 2} {vif/2} {fif})
vifn ifn 0 sin({vcm - vos / 2} {-vif/2} {fif})

vlop losp 0 sin(0 {vlo/2} {flo})
vlon losn 0 sin(0 {-vlo/2} {flo})
rlop losp lop 50
rlon losn lon 50

cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* only the written nodes are kept, because 312,500 points of every node do not fit in memory
save v(outp) v(outn) v(ifp) v(ifn)
let stop = 20e-9 + 1 / fif
tran 10p $&stop 20n 10p
rusage time
linearize v(outp) v(outn) v(ifp) v(ifn)
let out = v(outp) - v(outn)
let ifd = v(ifp) - v(ifn)
wrdata offset.dat out ifd
.endc

.end
