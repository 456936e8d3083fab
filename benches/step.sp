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

.option method=gear reltol=1e-4
.control
save v(qhigh) v(outp) v(outn) v(xdut.pa) v(xdut.na) v(xdut.pb) v(xdut.nb)
let worst = 0
let high = 0
foreach code 0 63
  if $code = 63
    alter vcode dc = $&high
  end
  tran 50p 190n
  let high = v(qhigh)[0]
  let out = v(outp) - v(outn)
  wrdata step_code_{$code}.txt out
  meas tran early_max max out from=30n to=60n
  meas tran early_min min out from=30n to=60n
  meas tran late_max max out from=150n to=180n
  meas tran late_min min out from=150n to=180n
  meas tran level_a avg v(xdut.pa) from=150n to=180n
  meas tran level_b avg v(xdut.pb) from=150n to=180n
  let early = early_max - early_min
  let late = late_max - late_min
  let ratio = late / early
  if early < 1e-6
    let ratio = 100
  end
  if level_a < 0.15 or level_a > 0.8 or level_b < 0.15 or level_b > 0.8
    echo "latched resonator at centre code $code"
    let ratio = 100
  end
  echo "centre code $code: early $&early late $&late ratio $&ratio level_a $&level_a level_b $&level_b"
  if ratio > worst
    let worst = ratio
  end
end
echo "decay_ratio = $&worst"
.endc
.end
