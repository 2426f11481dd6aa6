study deck for the runner tests
vvcc vcc 0 {vdd}
r1 vcc 0 1k
.end
