* biequad_trim step response at the highest Q code

.include spice/dac_f.spice
.include spice/dac_q.spice
.include spice/core.spice
.include spice/biequad_trim.spice

* Supply with a 20 mV step at 5 ns
vsup vdd 0 pwl(0 {vdd} 5n {vdd} 5.05n {vdd+0.02})

* Centre code driven from one node, Q code 31
vcode fcode 0 dc 0
vhigh qhigh 0 dc {vdd}

* 10 mV differential step at 5 ns, 50 ps edges, through 100 ohm
vsp sp 0 pwl(0 0 5n 0 5.05n 5m)
vsn sn 0 pwl(0 0 5n 0 5.05n -5m)
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn fcode fcode fcode fcode fcode fcode qhigh qhigh qhigh qhigh qhigh biequad_trim
cloadp outp 0 200f
cloadn outn 0 200f

* Trapezoidal rule at a 250 ps step
* Gear's numerical damping acts as a loss, which at 400 MHz equals a 1/Q of 0.039 at a 200 ps step
* and 0.001 at 50 ps, and can hide a ring that grows. The trapezoidal rule adds no damping. At
* 250 ps it reads the decay rate about 9 % low, which errs towards failing.
.option method=trap reltol=1e-4

.control
* Windows and limits
* Both windows are 142 ns long, two periods of a 14 MHz common-mode ring. Their starts lie 120 ns
* apart, as did those of the earlier 30 ns windows, so the two overlap.
* Ringing under 10 uV rms in the early window is judged against 10 uV, so that a quantity that the
* step barely moves is not judged on its numerical noise.
let start_early = 30n
let stop_early = 172n
let start_late = 150n
let stop_late = 292n
let stop_time = 295n
let ring_floor = 10u
let level_low = 0.15
let level_high = 0.8
let supply = @vhigh[dc]

* Residual of a window after its cubic fit
* The fit takes out each node's DC level and the settling of the slow common-mode loop (under
* 1 MHz), which would otherwise read as a ring. It also takes out part of a ring slower than about
* 10 MHz, which fills less than 1.4 periods of a window. The basis is made orthogonal over the window.
define project(x, b) mean(x * b) / mean(b * b) * b
define residual(x, b0, b1, b2, b3) x * b0 - project(x, b0) - project(x, b1) - project(x, b2) - project(x, b3)
define meansquare(x, b0, b1, b2, b3) mean(residual(x, b0, b1, b2, b3) * residual(x, b0, b1, b2, b3)) / mean(b0)

save v(outp) v(outn) v(xdut.pa) v(xdut.na) v(xdut.pa2) v(xdut.na2) v(xdut.pb) v(xdut.nb) v(xdut.pb2) v(xdut.nb2)
set worst = 0
set failed = 0
foreach code 0 63
  * set the centre code and run the step
  if $code = 0
    alter vcode dc = 0
  else
    alter vcode dc = $&supply
  end
  destroy all
  let reached = 0
  tran 250p $&stop_time 0 250p
  let reached = time[length(time) - 1]
  if reached < stop_time
    echo "step failed: the transient at centre code $code stopped at $&reached s"
    set failed = 1
  end
  wrdata step_code_{$code}.txt v(outp) - v(outn)
  linearize v(xdut.pa) v(xdut.na) v(xdut.pa2) v(xdut.na2) v(xdut.pb) v(xdut.nb) v(xdut.pb2) v(xdut.nb2)
  let points = length(time)
  if points < stop_time / 250p
    echo "step failed: the transient at centre code $code gave $&points points on its grid"
    set failed = 1
  end

  * preset every result to a value that the checks refuse, which a failed let leaves in place
  foreach name differential a1 a2 b1 b2
    let early_$name = -1
    let late_$name = -1
    let ratio_$name = -1
  end
  foreach node pa na pa2 na2 pb nb pb2 nb2
    let level_$node = -1000
  end

  * differential and common-mode voltage of each port
  let differential_a1 = v(xdut.pa) - v(xdut.na)
  let differential_a2 = v(xdut.pa2) - v(xdut.na2)
  let differential_b1 = v(xdut.pb) - v(xdut.nb)
  let differential_b2 = v(xdut.pb2) - v(xdut.nb2)
  let common_a1 = (v(xdut.pa) + v(xdut.na)) / 2
  let common_a2 = (v(xdut.pa2) + v(xdut.na2)) / 2
  let common_b1 = (v(xdut.pb) + v(xdut.nb)) / 2
  let common_b2 = (v(xdut.pb2) + v(xdut.nb2)) / 2

  * ringing in each window
  foreach window early late
    let b0 = (time ge start_$window) and (time le stop_$window)
    let centred = (time - (start_$window + stop_$window) / 2) / ((stop_$window - start_$window) / 2) * b0
    let b1 = centred
    let b1 = b1 - project(b1, b0)
    let b2 = centred * centred
    let b2 = b2 - project(b2, b0) - project(b2, b1)
    let b3 = centred * centred * centred
    let b3 = b3 - project(b3, b0) - project(b3, b1) - project(b3, b2)

    * Take the stored energy of both resonators, the sum over all four ports, which stays smooth
    * through the beat of the pair's two modes (about 80 ns at ss and 0 C).
    let energy = 0
    let terms = 0
    foreach port a1 a2 b1 b2
      let square = -1
      let square = meansquare(differential_$port, b0, b1, b2, b3)
      if square >= 0
        let energy = energy + square
        let terms = terms + 1
      end
    end
    if terms = 4
      let {$window}_differential = sqrt(energy)
    end
    foreach port a1 a2 b1 b2
      let {$window}_$port = sqrt(meansquare(common_$port, b0, b1, b2, b3))
    end
  end

  * node levels in the late window
  let b0 = (time ge start_late) and (time le stop_late)
  foreach node pa na pa2 na2 pb nb pb2 nb2
    let level_$node = mean(v(xdut.$node) * b0) / mean(b0)
  end

  * ratio of each quantity
  if early_differential >= ring_floor
    let ratio_differential = late_differential / early_differential
  else
    if early_differential >= 0
      echo "centre code $code: the step leaves under 10 uV of differential ringing"
      let ratio_differential = 100
    end
  end
  foreach port a1 a2 b1 b2
    if early_$port >= ring_floor
      let ratio_$port = late_$port / early_$port
    else
      let ratio_$port = late_$port / ring_floor
    end
  end

  * print them and keep the largest
  let code_ratio = 0
  foreach name differential a1 a2 b1 b2
    if early_$name >= 0 and late_$name >= 0 and ratio_$name >= 0
      let early = early_$name
      let late = late_$name
      let ratio = ratio_$name
      echo "centre code $code $name: early $&early V late $&late V ratio $&ratio"
      if ratio > code_ratio
        let code_ratio = ratio
      end
    else
      echo "step failed: no ringing figure for $name at centre code $code"
      set failed = 1
    end
  end

  * count a node outside its window as a latch
  foreach node pa na pa2 na2 pb nb pb2 nb2
    let level = level_$node
    if level > -100
      if level >= level_low and level <= level_high
        echo "centre code $code level of $node: $&level V"
      else
        echo "centre code $code level of $node: $&level V, outside $&level_low to $&level_high V, a latch"
        let code_ratio = 100
      end
    else
      echo "step failed: no level for $node at centre code $code"
      set failed = 1
    end
  end
  echo "centre code $code: ratio $&code_ratio"
  if code_ratio > $worst
    set worst = "$&code_ratio"
  end
end

if $failed = 0
  echo "decay_ratio = $worst"
else
  echo "step failed: no figure"
  quit 1
end
.endc
.end
