lna operating point at rest, with the specification's source and loads

.include $ROOT/bench/lna/nodeset.spice
.include $ROOT/schematic/lna.spice

xdut vcc 0 in outp outn lna
vvcc vcc 0 {vdd}

* 50 ohm source, ac-coupled, pad and output loads
vs src 0 dc 0 ac 1
rs src drive 50
cblock drive in 100p
cpin in 0 100f
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
op
let supply_ma = -1e3*i(vvcc)
let load_v = v(xdut.load)
let in_v = v(in)
let outp_v = v(outp)
let outn_v = v(outn)
let target_v = v(xdut.target)
let pass_gate_v = v(xdut.pass_gate)
echo "supply_ma = $&supply_ma"
echo "load_v = $&load_v"
echo "in_v = $&in_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "target_v = $&target_v"
echo "pass_gate_v = $&pass_gate_v"
* probes
.endc

.end
