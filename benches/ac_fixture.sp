* Small-signal fixture of the macro

.include ../spice/dac_f.spice
.include ../spice/dac_q.spice
.include ../spice/core.spice
.include ../spice/biequad_trim.spice

* Supply and code pins
* Each source carries a constant PWL as well, so that a transient can ramp it with alter.
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vf0 f0 0 dc 0 pwl(0 0 1 0)
vf1 f1 0 dc 0 pwl(0 0 1 0)
vf2 f2 0 dc 0 pwl(0 0 1 0)
vf3 f3 0 dc 0 pwl(0 0 1 0)
vf4 f4 0 dc 0 pwl(0 0 1 0)
vf5 f5 0 dc 0 pwl(0 0 1 0)
vq0 q0 0 dc 0 pwl(0 0 1 0)
vq1 q1 0 dc 0 pwl(0 0 1 0)
vq2 q2 0 dc 0 pwl(0 0 1 0)
vq3 q3 0 dc 0 pwl(0 0 1 0)
vq4 q4 0 dc 0 pwl(0 0 1 0)

* 1 V differential source through 100 ohm, with two idle tones for transients
vsp sp tonep dc 0 ac 0.5 sin(0 0 398meg)
vtonep tonep 0 dc 0 sin(0 0 402meg)
vsn sn tonen dc 0 ac -0.5 sin(0 0 398meg)
vtonen tonen 0 dc 0 sin(0 0 402meg)
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 biequad_trim

* Output load
cloadp outp 0 200f
cloadn outn 0 200f

* Start the operating point at the running state of the bias loop and of the masters' drain loops,
* which the start-up bench shows are reached from a supply ramp. Without it the search can fail at ss.
* The nodes named here exist by the same names in the schematic, the extracted core and the model
* filter, since libngspice refuses a nodeset on a node that the netlist does not have.
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)={vdd-0.55} v(xdut.xbias.degeneration)=0.1
+ v(xdut.xbias.cascode_gate)=0.65 v(xdut.xbias.cascode_source)=0.3 v(xdut.xbias.shift)=0.1 v(xdut.xbias.startup)=0
+ v(xdut.ibf_core)={vdd/2}
