mixer output node impedance at 2.4425 GHz, lo at rest

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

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

* half an ampere into each output in opposite phase, so v(outp, outn) is the half-circuit impedance
iinjp 0 outp dc 0 ac 0.5 0
iinjn 0 outn dc 0 ac 0.5 180

.control
set num_threads=1
ac lin 1 2.4425g 2.4425g
let impedance = v(outp) - v(outn)
let admittance = 1 / impedance
let conductance = real(admittance)
let susceptance = imag(admittance)
let r = 1 / conductance
let c = 1e15 * susceptance / (2 * pi * 2.4425e9)
let pole = 1e-9 / (2 * pi * r * c * 1e-15)
echo "r_ohm = $&r"
echo "c_ff = $&c"
echo "pole_ghz = $&pole"
.endc

.end
