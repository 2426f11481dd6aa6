feedthrough deck cut for bench/study/paths.tcl
.param fif=20meg flo=2.465g
.param vlo=0.894427
vlop losp 0 sin(0 {vlo/2} {flo})
.end
