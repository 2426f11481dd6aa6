mixer start-up, VCC ramped from 0 V in 10 us with every node discharged, LO and IF at rest

* ramp = 0 holds VCC and the IF common mode at their full values, for the
* operating point that the ramp must reach; ramp = 1 starts both at 0 V
.param ramp=0 tramp=10u vcm=1.2

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* gear integration: with the trapezoidal rule the ramp at cold_high stopped
* at 4.9 us with "timestep too small", with KLU and with the default solver
.option method=gear

xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 pwl(0 {vdd * (1 - ramp)} {tramp} {vdd})
vvss vss 0 0

* the IF driver's common mode comes up with the supply
vifp ifp 0 pwl(0 {vcm * (1 - ramp)} {tramp} {vcm})
vifn ifn 0 pwl(0 {vcm * (1 - ramp)} {tramp} {vcm})

* lo source at rest, 100 ohm differential
rlop lop 0 50
rlon lon 0 50

cloadp outp 0 100f
cloadn outn 0 100f

* a replica of the degeneration array at the same corner, one side carrying
* 1 mA, so that the post script reads R_E and turns the drop across the
* block's degeneration into the tail current
xredeg rea 0 reb 0 0 rppd_array_degen
irea 0 rea 1m
ireb 0 reb 1m

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* probe lists
.include $ROOT/bench/mixer/probes.spice

* the settled state, found from the start values of the benches
op
let qe_op = (v(xdut.qep) + v(xdut.qen)) / 2
let load_op = v(xdut.load)
let lobias_op = v(xdut.lobias)
let drop_op = v(xdut.ep) + v(xdut.en) - 2 * v(xdut.tail)
let supply_op = -vvcc#branch
let re_op = v(rea) / 1m
wrdata startup_op.dat qe_op load_op lobias_op drop_op supply_op re_op
destroy all

* the ramp: with VCC and the IF at 0 V the operating point at the first
* time point has every node at 0 V
alterparam ramp = 1
reset
tran 10n 30u 0 20n
rusage time

let qe = (v(xdut.qep) + v(xdut.qen)) / 2
let load = v(xdut.load)
let lobias = v(xdut.lobias)
let drop = v(xdut.ep) + v(xdut.en) - 2 * v(xdut.tail)
let supply = -vvcc#branch
let re = v(rea) / 1m
set columns = ( qe load lobias drop supply re )
let index = 0
foreach net $vce_pairs
let ce{$&index} = v($net)
set columns = ( $columns ce{$&index} )
let index = index + 1
end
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
wrdata startup.dat $columns
.endc

.end
