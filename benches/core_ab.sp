* Resonator A against resonator B in the core, centre code 32

.include spice/core.spice

vsup vdd 0 dc {vdd}

* Core 1 drives A, with B held at AC ground through large capacitors
ibfa1 vdd ibfa1 dc 42u
ibfb1 vdd ibfb1 dc 42u
ibqa1 vdd ibqa1 dc 17u
ibqb1 vdd ibqb1 dc 17u
xone pa1 na1 pb1 nb1 pa21 na21 pb21 nb21 ibfa1 ibfb1 ibqa1 ibqb1 vdd 0 core
iaca pa1 na1 dc 0 ac 1
cholda1 pb1 0 1
cholda2 nb1 0 1

* Core 2 drives B, with A held the same way
ibfa2 vdd ibfa2 dc 42u
ibfb2 vdd ibfb2 dc 42u
ibqa2 vdd ibqa2 dc 17u
ibqb2 vdd ibqb2 dc 17u
xtwo pa2 na2 pb2 nb2 pa22 na22 pb22 nb22 ibfa2 ibfb2 ibqa2 ibqb2 vdd 0 core
iacb pb2 nb2 dc 0 ac 1
choldb1 pa2 0 1
choldb2 na2 0 1

.control
save v(pa1) v(na1) v(pb2) v(nb2)
op
ac lin 2001 300meg 550meg
let za = mag(v(pa1) - v(na1))
let zb = mag(v(pb2) - v(nb2))

* Check both peaks before using them, since a failed meas keeps its old value
let fa = -1
let fb = -1
meas ac fa max_at za
meas ac fb max_at zb
if fa < 301meg | fa > 549meg | fb < 301meg | fb > 549meg
  echo "a resonance lies outside 300 to 550 MHz: A $&fa Hz, B $&fb Hz"
  quit 1
end

* Sweep again around both peaks in 5 kHz steps
let low = min(fa, fb) - 1.5meg
let high = max(fa, fb) + 1.5meg
let points = floor((high - low) / 5k) + 1
ac lin $&points $&low $&high
let za = mag(v(pa1) - v(na1))
let zb = mag(v(pb2) - v(nb2))
let first = real(frequency[0])
let last = real(frequency[length(frequency) - 1])
let fa = -1
let fb = -1
meas ac fa max_at za
meas ac fb max_at zb
if fa <= first | fa >= last | fb <= first | fb >= last
  echo "a resonance left the fine sweep: A $&fa Hz, B $&fb Hz"
  quit 1
end
let mismatch = 100 * abs(fa - fb) / (0.5 * (fa + fb))
echo "centre of A $&fa Hz, centre of B $&fb Hz"
echo "ab_mismatch_pct = $&mismatch"
.endc
.end
