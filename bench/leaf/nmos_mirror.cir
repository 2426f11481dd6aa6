nmos_mirror output current at 0.4 mA reference, typical corner, extracted

* run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/nmos_mirror.spice
.temp 27

* diode-connected reference, output held at 1.0 V
iref vdd gate 0.4m
vdd vdd 0 1.5
vout drain 0 1.0
xmirror gate 0 gate drain 0 nmos_mirror

.control
set num_threads=1
op
let iout = -i(vout) * 1000
let current_ratio = iout / 0.4
let vgs = v(gate)
echo "nmos_mirror.iout_ma = $&iout"
echo "nmos_mirror.current_ratio = $&current_ratio"
echo "nmos_mirror.vgs_v = $&vgs"

* with the output at the reference's drain voltage the ratio is the drawn
* 20 units over 2
alter vout $&vgs
op
let matched = -i(vout) * 1000 / 0.4
let hand = 20 / 2
let ratio = matched / hand
echo "nmos_mirror.matched_ratio = $&matched"
echo "nmos_mirror.hand_ratio = $&hand"
echo "nmos_mirror.ratio = $&ratio"
.endc

.end
