mixer tail current from the device currents of the tail mirror, a second simulation of the start-up bench's tail figure

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* the block at rest, as at the end of the start-up bench's ramp
.param vcm=1.2
xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0
vifp ifp 0 {vcm}
vifn ifn 0 {vcm}
rlop lop 0 50
rlon lon 0 50
cloadp outp 0 100f
cloadn outn 0 100f

* the sum of the drain currents of the 20 output units of the tail mirror
* (instance names of the schematic: run with signoff sim --schematic), and
* V_DS of the amplifier bias source XMAMP, the thick-oxide device nearest
* its limit in the start-up bench
.control
set num_threads=1
op
let itail = 0
let unit = 1
while unit <= 20
  let itail = itail + @n.xdut.xtail.xmd1_{$&unit}.nsg13_lv_nmos[ids]
  let unit = unit + 1
end
let tail_ids_ma = 1e3 * itail
let amp_vds_v = v(vcc) - v(xdut.amp_bias)
echo "tail_ids_ma = $&tail_ids_ma"
echo "amp_vds_v = $&amp_vds_v"
.endc

.end
