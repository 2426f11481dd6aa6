lna feasibility: noise-cancelling balun with ptat bias, planned circuit before sizing

* design values at 27 C
.param vt_design=25.865m source_r=50 load_c=100f hfe=780
.param cb_current=0.6m ce_current=2.44m cb_nx=4 ce_units=16 mirror_ratio=4
.param sink_r=1.2k cb_r=250 base_r=5k sense_r=20k
.param tap_cb=0.844 tap_ce=0.735 divider_r=66k

* effective transconductance with the kit's emitter and base resistances
.param cb_re={7.13*4/cb_nx} cb_rb={(6.93+22.0)*pwr(4/cb_nx, 0.95)}
.param ce_re={7.13*4/ce_units} ce_rb={(6.93+22.0)*pwr(4, 0.95)/ce_units}
.param cb_gm={1/(vt_design/cb_current + cb_re + cb_rb/(hfe+1))}
.param ce_gm={1/(vt_design/ce_current + ce_re + ce_rb/(hfe+1))}

* balance of gain and of the output poles
.param ce_r={cb_r/(ce_gm*source_r)}
.param pad_c={load_c*(cb_r/ce_r - 1)}
.param pad_side={(-0.16 + sqrt(0.0256 + 6*pad_c*1e15))/3*1u}

* rppd length for a value at typical (260 ohm/sq, 35 ohm um at each end)
.func rppd_l(r, w) {(r - 70e-6/w)*(w + 6n)/260}

.csparam cb_gm_ms={1e3*cb_gm}
.csparam ce_gm_ms={1e3*ce_gm}
.csparam cb_r_ohm={cb_r}
.csparam ce_r_ohm={ce_r}
.csparam pad_ff={1e15*pad_c}

vvcc vcc 0 {vdd}

* bench: 50 ohm source, coupling, pad and output loads
vs src 0 dc 0 ac 1
rs src drive {source_r} noisy=0
cblock drive pinside 100p
vprobe pinside in 0
cpin in 0 100f
cloadp outp 0 {load_c}
cloadn outn 0 {load_c}

* output drivers for the isolation runs, open in the forward runs
vdrivep dp 0 dc 0 ac 0
rdrivep dp dpr 1e12 noisy=0
cdrivep dpr outp 100p
vdriven dn 0 dc 0 ac 0
rdriven dn dnr 1e12 noisy=0
cdriven dnr outn 100p

* ptat currents: T/300.15 K times the current of 1 V across a sense rppd
vsense sense 0 1
xsense sense 0 0 rppd w=1u l={rppd_l(sense_r, 1u)} b=0
bcore vcc 0 I=-i(vsense)
bcb vcc refcb I={cb_current/mirror_ratio}*(temper+273.15)/300.15*(-i(vsense))*{sense_r}
bce vcc refce I={ce_current/mirror_ratio}*(temper+273.15)/300.15*(-i(vsense))*{sense_r}

* Each replica's base resistor is four times the stage's so that the base
* current drops cancel. This holds only while both have the same beta, and at
* typical the common-emitter stage's beta is about 1.5 times the replica's, so
* that stage runs some 17 % over its mirror ratio.

* common-base replica and input stage
xrefcb refcb refcbb ecbr 0 npn13G2 Nx={cb_nx/mirror_ratio}
xrrefcbb refcb refcbb 0 rppd w=1u l={rppd_l(mirror_ratio*base_r, 1u)} b=0
xrsinkr ecbr 0 0 rppd w=1u l={rppd_l(mirror_ratio*sink_r, 1u)} b=0
xrbcb refcb bcb 0 rppd w=1u l={rppd_l(base_r, 1u)} b=0
xcbcb bcb 0 cap_cmim w=40u l=40u
xcb ccb bcb in 0 npn13G2 Nx={cb_nx}
xrsink in 0 0 rppd w=1u l={rppd_l(sink_r, 1u)} b=0
xcbc outp tcb ccb 0 npn13G2 Nx={cb_nx}
xrcb vcc outp 0 rppd w=2u l={rppd_l(cb_r, 2u)} b=0

* common-emitter replica and noise-cancelling stage
xrefce refce refceb 0 0 npn13G2 Nx=1 m={ce_units/mirror_ratio}
xrrefceb refce refceb 0 rppd w=1u l={rppd_l(mirror_ratio*base_r, 1u)} b=0
xrbce refce bce 0 rppd w=1u l={rppd_l(base_r, 1u)} b=0
xcc in bce cap_cmim w=50u l=50u
xce cce bce 0 0 npn13G2 Nx=1 m={ce_units}
xcec outn tce cce 0 npn13G2 Nx=4
xrce vcc outn 0 rppd w=8u l={rppd_l(ce_r, 8u)} b=0
xpad outn 0 cap_cmim w={pad_side} l={pad_side}

* cascode bases
xra vcc tcb 0 rppd w=1u l={rppd_l((1 - tap_cb)*divider_r, 1u)} b=0
xrb tcb tce 0 rppd w=1u l={rppd_l((tap_cb - tap_ce)*divider_r, 1u)} b=0
xrc tce 0 0 rppd w=1u l={rppd_l(tap_ce*divider_r, 1u)} b=0
xctcb tcb 0 cap_cmim w=40u l=40u
xctce tce 0 cap_cmim w=40u l=40u

.control
set num_threads=1

* rest
op
let supply_ma = -1e3*i(vvcc)
let cb_ma = 1e3*@q.xcb.qnpn13g2[ic]
let ce_ma = 1e3*@q.xce.qnpn13g2[ic]
let beta_ce = @q.xce.qnpn13g2[ic]/@q.xce.qnpn13g2[ib]
let load_cb_ohm = (v(vcc) - v(outp))/@q.xcbc.qnpn13g2[ic]
let load_ce_ohm = (v(vcc) - v(outn))/@q.xcec.qnpn13g2[ic]
let vce_cb_v = v(ccb) - v(in)
let vce_cb_cascode_v = v(outp) - v(ccb)
let vce_ce_v = v(cce)
let vce_ce_cascode_v = v(outn) - v(cce)
let vce = vector(6)
let vce[0] = vce_cb_v
let vce[1] = vce_cb_cascode_v
let vce[2] = vce_ce_v
let vce[3] = vce_ce_cascode_v
let vce[4] = v(refcb) - v(ecbr)
let vce[5] = v(refce)
let beta_replica = @q.xrefce.qnpn13g2[ic]/@q.xrefce.qnpn13g2[ib]
let vce_max_v = vecmax(vce)
let in_v = v(in)
echo "supply_ma = $&supply_ma"
echo "cb_ma = $&cb_ma"
echo "ce_ma = $&ce_ma"
echo "beta_ce = $&beta_ce"
echo "load_cb_ohm = $&load_cb_ohm"
echo "load_ce_ohm = $&load_ce_ohm"
echo "vce_max_v = $&vce_max_v"
echo "vce_cb_v = $&vce_cb_v"
echo "vce_cb_cascode_v = $&vce_cb_cascode_v"
echo "vce_ce_v = $&vce_ce_v"
echo "vce_ce_cascode_v = $&vce_ce_cascode_v"
echo "in_v = $&in_v"
echo "beta_replica = $&beta_replica"
echo "cb_gm_ms = $&cb_gm_ms"
echo "ce_gm_ms = $&ce_gm_ms"
echo "cb_r_ohm = $&cb_r_ohm"
echo "ce_r_ohm = $&ce_r_ohm"
echo "pad_ff = $&pad_ff"

* forward gain, match and balance
ac lin 3 2.4g 2.485g
let gain = db((v(outp) - v(outn))/v(in))
let gain_p = db(v(outp)/v(in))
let gain_n = db(v(outn)/v(in))
let zin = v(in)/i(vprobe)
let s11 = db((zin - 50)/(zin + 50))
let phase = 180/pi*ph(v(outp)/v(outn))
let gain_min_db = vecmin(gain)
let gain_flatness_db = vecmax(gain) - vecmin(gain)
let s11_max_db = vecmax(s11)
let imbalance_max_db = vecmax(abs(gain_p - gain_n))
let phase_error_max_deg = vecmax(180 - abs(phase))
echo "gain_min_db = $&gain_min_db"
echo "gain_flatness_db = $&gain_flatness_db"
echo "s11_max_db = $&s11_max_db"
echo "imbalance_max_db = $&imbalance_max_db"
echo "phase_error_max_deg = $&phase_error_max_deg"

* reverse isolation, each output driven from 50 ohm
alter @vs[acmag]=0
alter @vdrivep[acmag]=1
alter rdrivep = 50
ac lin 3 2.4g 2.485g
let isolation_p_db = vecmin(-db(2*v(in)))
echo "isolation_p_db = $&isolation_p_db"
set isolation_p = "$&isolation_p_db"
alter @vdrivep[acmag]=0
alter rdrivep = 1e12
alter @vdriven[acmag]=1
alter rdriven = 50
ac lin 3 2.4g 2.485g
let isolation_n_db = vecmin(-db(2*v(in)))
echo "isolation_n_db = $&isolation_n_db"
let isolation_min_db = isolation_n_db
if $isolation_p < isolation_min_db
  let isolation_min_db = $isolation_p
end
echo "isolation_min_db = $&isolation_min_db"
alter @vdriven[acmag]=0
alter rdriven = 1e12
alter @vs[acmag]=1

* noise with the source at 290 K
* the integrated noise plot is left current, the spectrum is the one before it
noise v(outp,outn) vs lin 3 2.4g 2.485g
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf)
echo "nf_max_db = $&nf_max_db"
.endc

.end
