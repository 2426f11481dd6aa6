test deck for bench/study/quad_area.tcl
.include $ROOT/bench/mixer/nodeset.spice
xdut a b mixer
.control
.include $ROOT/bench/mixer/probes.spice
.endc

.end
