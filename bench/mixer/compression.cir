mixer output 1-dB compression, wanted output 2.4425 GHz

* start values for the operating point (see the file)
.include $ROOT/bench/mixer/nodeset.spice

* the 1-dB input scales as tail current times degeneration, which is the
* core's V_T ln 8 times 140 R_E / R_CORE; this factor over that voltage sets
* the expected 1-dB input, which must lie within about 1 dB of the result
* because the sweep spans -6 to +1 dB around it
.param expected_ratio=2.75

.param fif=20meg flo=2.4225g
.param vcm=1.2 vif=0.15
.param vlo=0.894427
.csparam expected_ratio={expected_ratio}
.csparam fif={fif}
.csparam fwanted={flo+fif}

xdut vcc vss ifp ifn lop lon outp outn mixer
vvcc vcc 0 {vdd}
vvss vss 0 0

* if, ideal and differential
vifp ifp 0 sin({vcm} {vif/2} {fif})
vifn ifn 0 sin({vcm} {-vif/2} {fif})

* lo, 0 dBm available from 100 ohm differential
vlop losp 0 sin(0 {vlo/2} {flo})
vlon losn 0 sin(0 {-vlo/2} {flo})
rlop losp lop 50
rlon losn lon 50

cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* probe lists
.include $ROOT/bench/mixer/probes.spice

* the sweep's vectors live in the const plot, which destroy all keeps
op
let expected = expected_ratio * (v(xdut.core_b) - v(xdut.core_c))
setplot const
let vexpected = op1.expected
destroy op1
echo "compression: expected 1-dB input $&vexpected V peak differential"

* negative values are bracketed, because compose reads -6 -4 as a subtraction
compose offsets values (-6) (-4) (-2) 1
let runs = length(offsets)
let drives = vexpected * 10^(offsets / 20)
let gains = 0 * drives
let run = 0
while run <= runs
  if run < runs
    let drive = drives[run]
    let number = run + 1
    set file = compression_{$&number}.dat
  else
    * quadratic fit of gain against x = (drive / largest)^2, by Cramer's rule
    let x = (drives / vecmax(drives))^2
    let s0 = runs
    let s1 = runs * mean(x)
    let s2 = runs * mean(x^2)
    let s3 = runs * mean(x^3)
    let s4 = runs * mean(x^4)
    let t0 = runs * mean(gains)
    let t1 = runs * mean(x * gains)
    let t2 = runs * mean(x^2 * gains)
    let det = s0 * (s2 * s4 - s3 * s3) - s1 * (s1 * s4 - s3 * s2) + s2 * (s1 * s3 - s2 * s2)
    let small = (t0 * (s2 * s4 - s3 * s3) - s1 * (t1 * s4 - s3 * t2) + s2 * (t1 * s3 - s2 * t2)) / det
    let slope = (s0 * (t1 * s4 - s3 * t2) - t0 * (s1 * s4 - s3 * s2) + s2 * (s1 * t2 - t1 * s2)) / det
    let curve = (s0 * (s2 * t2 - t1 * s3) - s1 * (s1 * t2 - t1 * s2) + t0 * (s1 * s3 - s2 * s2)) / det

    * least positive root of 1 + slope x + curve x^2, in a form that holds as curve goes to 0
    let denominator = -1
    let discriminant = slope^2 - 4 * curve
    if discriminant >= 0
      let denominator = sqrt(discriminant) - slope
    end
    if denominator <= 0
      echo "Error: the compression sweep never reaches 1 dB below its small-signal gain of $&small dB; raise expected_ratio"
      quit 1
    end
    let point = 2 / denominator
    if point > 1
      echo "Error: the compression sweep never reaches 1 dB below its small-signal gain of $&small dB; raise expected_ratio"
      quit 1
    end
    if point < x[0]
      echo "Error: the compression sweep starts past its 1-dB point; lower expected_ratio"
      quit 1
    end
    let drive = vecmax(drives) * sqrt(point)
    echo "compression: small-signal gain $&small dB, confirming run at $&drive V peak differential"
    set file = compression_confirm.dat
  end

  alterparam vif = $&drive
  reset
  tran 10p 70n 0 10p
  rusage time

  set nets = ( v(outp) v(outn) v(ifp) v(ifn) )
  foreach net $vce_pairs
    set nets = ( $nets v($net) )
  end
  linearize $nets
  let out = v(outp) - v(outn)
  let ifd = v(ifp) - v(ifn)
  set columns = ( out ifd )

  * probe pair k is written as columns 2k and 2k+1
  let index = 0
  foreach net $vce_pairs
    let ce{$&index} = v($net)
    set columns = ( $columns ce{$&index} )
    let index = index + 1
  end
  wrdata $file $columns

  * wanted sideband by in-phase and quadrature sums at its exact frequency over the last IF period
  let count = floor(1 / (fif * (time[1] - time[0])) + 0.5)
  let last = length(time) - 2
  let first = last - count + 1
  let span = time[first,last]
  let output = out[first,last]
  let inphase = mean(output * cos(2 * pi * fwanted * span))
  let quadrature = mean(output * sin(2 * pi * fwanted * span))
  let gain = 20 * log10(2 * sqrt(inphase^2 + quadrature^2) / drive)
  set measured = "$&gain"
  echo "compression: $file at $&drive V, gain $measured dB"
  destroy all

  if run < runs
    let gains[run] = $measured
  end
  let run = run + 1
end
.endc

.end
