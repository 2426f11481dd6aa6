gilbert flat timing, IF 20 MHz, LO 2.465 GHz, tmax 10 ps

.param fif=20meg flo=2.465g
.param vcm=1.2 vif=10m vos=1.6m
.param vlo=0.894427

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include gilbert_flat.spice

vvcc vcc 0 3.3
vvss vss 0 0

* if at -30 dBm with a 1.6 mV offset
vifp ifp 0 sin({vcm+vos/2} {vif/2} {fif})
vifn ifn 0 sin({vcm-vos/2} {-vif/2} {fif})

* lo, 0 dBm available from 100 ohm differential
vlop losp 0 sin(0 {vlo/2} {flo})
vlon losn 0 sin(0 {-vlo/2} {flo})
rlop losp lop 50
rlon losn lon 50

.options seed=1

.control
set num_threads=1
set numdgt=10
tran 10p 70n 20n 10p
rusage trantime tranpoints accept rejected traniter
linearize v(outp) v(outn) v(ifp) v(ifn) v(qbp) v(qbn)
let out = v(outp) - v(outn)
let ifd = v(ifp) - v(ifn)
let lobase = v(qbp) - v(qbn)
set wr_singlescale
set wr_vecnames
wrdata tran_if20m_tmax10p.dat out ifd lobase
.endc

.end
