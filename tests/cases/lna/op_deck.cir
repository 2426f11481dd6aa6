operating-point deck for the runner tests
.include $ROOT/schematic/lna.spice
.control
op
* probes
.endc
.end
