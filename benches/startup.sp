* biequad_trim bias start-up after a supply ramp

.include spice/dac_f.spice
.include spice/dac_q.spice
.include spice/core.spice
.include spice/biequad_trim.spice

* Supply: op takes the DC value, tran the ramp from 0 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* Code pins at 0, the input quiet behind 100 ohm
rsp inp 0 50
rsn inn 0 50
xdut vdd 0 inp inn outp outn 0 0 0 0 0 0 0 0 0 0 0 biequad_trim
cloadp outp 0 200f
cloadn outn 0 200f

* Running state of the bias loop
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)={vdd-0.55} v(xdut.xbias.degeneration)=0.1
+ v(xdut.xbias.cascode_gate)=0.65 v(xdut.xbias.cascode_source)=0.3 v(xdut.xbias.shift)=0.1 v(xdut.xbias.startup)=0

.option method=gear reltol=1e-4
.control
save v(vdd) v(xdut.xbias.degeneration)

* Take the reference from the operating point
op
let vref_op = v(xdut.xbias.degeneration)
echo "operating point: supply $&v(vdd) V, reference drop $&vref_op V"
if vref_op < 0.05
  echo "operating point missed the running state"
  quit 1
end
set opplot = $curplot

* Ramp the supply over 10 us and hold it for 10 us
tran 50n 20u
if abs(v(vdd)[0]) > 1m
  echo "transient did not start from 0 V"
  quit 1
end
let vref_end = -1
meas tran vref_end find v(xdut.xbias.degeneration) at=20u
if vref_end < 0
  echo "no reference drop at 20 us"
  quit 1
end
let ratio = vref_end / {$opplot}.vref_op
echo "after the ramp: reference drop $&vref_end V"
echo "iref_ratio = $&ratio"
.endc
.end
