study deck without its end
vvcc vcc 0 {vdd}
r1 vcc 0 1k
