mixer load-node pass device and its amplifier output at the operating point, and the load node against VCC

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* the block at rest
.param vcm=1.2
.csparam vsupply={vdd}
xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0
vifp ifp 0 {vcm}
vifn ifn 0 {vcm}
rlop lop 0 50
rlon lon 0 50
cloadp outp 0 100f
cloadn outn 0 100f

* device quantities by schematic instance name: run with signoff sim
* --schematic. pass_margin_v is |V_DS| less the saturation voltage of one
* of the 20 pass devices, amp_margin_v the same for the amplifier device
* that pulls the pass gate down (XMLNY); both must be positive
.control
set num_threads=1
op
let pass_vsd_v = abs(@n.xdut.xmpass_1.nsg13_hv_pmos[vds])
let pass_vdsat_v = abs(@n.xdut.xmpass_1.nsg13_hv_pmos[vdss])
let pass_margin_v = pass_vsd_v - pass_vdsat_v
let pass_vsg_v = v(vcc) - v(xdut.pass_gate)
let pass_ma = 20e3 * abs(@n.xdut.xmpass_1.nsg13_hv_pmos[ids])
let amp_vds_v = abs(@n.xdut.xmlny.nsg13_hv_nmos[vds])
let amp_vdsat_v = abs(@n.xdut.xmlny.nsg13_hv_nmos[vdss])
let amp_margin_v = amp_vds_v - amp_vdsat_v
let load_v = v(xdut.load)
echo "pass_vsd_v = $&pass_vsd_v"
echo "pass_vdsat_v = $&pass_vdsat_v"
echo "pass_margin_v = $&pass_margin_v"
echo "pass_vsg_v = $&pass_vsg_v"
echo "pass_ma = $&pass_ma"
echo "amp_vds_v = $&amp_vds_v"
echo "amp_vdsat_v = $&amp_vdsat_v"
echo "amp_margin_v = $&amp_margin_v"
echo "load_v = $&load_v"

* the load node against VCC: load_slope is its rise per volt of supply over
* the last 0.3 V below the corner's supply
dc vvcc 2.4 $&vsupply 0.01
let load = v(xdut.load)
let supply = v(vcc)
let last = length(load) - 1
let first = last - 30
let load_slope = (load[last] - load[first]) / (supply[last] - supply[first])
echo "load_slope = $&load_slope"
wrdata pass_device.dat load v(xdut.pass_gate)
.endc

.end
