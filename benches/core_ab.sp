* Resonator A against resonator B in the core, centre code 32

.include spice/core.spice

vsup vdd 0 dc {vdd}

* Bias of both resonators, as the DACs give it at centre code 32 (one centre DAC output, both Q outputs)
ibf vdd ibf dc 51u
ibq vdd ibq dc 34u
xcore pa na pb nb pa2 na2 pb2 nb2 ibf ibq vdd 0 core

* Drive A with B held at AC ground through large capacitors, then the other way round. Both run
* on one core, because the kit draws mismatch per instance: a second core would bring its own
* ai_bias and compare two sets of masters instead of A with B.
iaca pa na dc 0 ac 1
iacb pb nb dc 0 ac 0
choldpa pa 0 1e-18
choldna na 0 1e-18
choldpb pb 0 1
choldnb nb 0 1

* Help each operating point: Newton alone fails on the bias loops of ai_bias. Gmin stepping from
* these levels, with more iterations a step and 1 Tohm from every node to ground, converges at
* tt, ss and ff.
.nodeset v(ibf)={vdd/2} v(xcore.vref)={vdd/2} v(pa)={vdd/2} v(na)={vdd/2} v(pb)={vdd/2} v(nb)={vdd/2}
.option rshunt=1e12 itl1=1000

.control
save v(ibf) v(pa) v(na) v(pb) v(nb) v(pa2) v(na2) v(pb2) v(nb2)

* Solve the operating point twice, with two lengths of the transient that ngspice falls back on
* when its DC methods fail. That transient leaves the held ports where their capacitors start,
* and a true DC solution does not depend on its length, so any difference refuses the run.
optran 0 1 1 100n 10u 0
op
set opFirst = $curplot
optran 0 1 1 100n 20u 0
op
let worst = 0
foreach node ibf pa na pb nb pa2 na2 pb2 nb2
  let shift = abs(v($node) - {$opFirst}.v($node))
  if shift > worst
    let worst = shift
  end
end
if worst > 1u
  echo "the operating point moved by $&worst V with the fallback transient: no DC solution"
  quit 1
end

* Find A's peak and then B's in a coarse sweep, checking both before use since a failed meas
* keeps its old value. A result is read from its own analysis by that analysis' name.
ac lin 2001 300meg 550meg
let za = mag(v(pa) - v(na))
let fa = -1
meas ac fa max_at za
set plotA = $curplot
alter iaca acmag = 0
alter iacb acmag = 1
alter choldpa = 1
alter choldna = 1
alter choldpb = 1e-18
alter choldnb = 1e-18
ac lin 2001 300meg 550meg
let zb = mag(v(pb) - v(nb))
let fb = -1
meas ac fb max_at zb
let fa = {$plotA}.fa
if fa < 301meg | fa > 549meg | fb < 301meg | fb > 549meg
  echo "a resonance lies outside 300 to 550 MHz: A $&fa Hz, B $&fb Hz"
  quit 1
end

* Sweep B again around both peaks in 5 kHz steps, then A
let low = min(fa, fb) - 1.5meg
let high = max(fa, fb) + 1.5meg
let points = floor((high - low) / 5k) + 1
set sweep = "$&points $&low $&high"
ac lin $sweep
let zb = mag(v(pb) - v(nb))
let fb = -1
meas ac fb max_at zb
set plotB = $curplot
alter iacb acmag = 0
alter iaca acmag = 1
alter choldpb = 1
alter choldnb = 1
alter choldpa = 1e-18
alter choldna = 1e-18
ac lin $sweep
let za = mag(v(pa) - v(na))
let fa = -1
meas ac fa max_at za
let fb = {$plotB}.fb
let first = real(frequency[0])
let last = real(frequency[length(frequency) - 1])
if fa <= first | fa >= last | fb <= first | fb >= last
  echo "a resonance left the fine sweep: A $&fa Hz, B $&fb Hz"
  quit 1
end
let mismatch = 100 * abs(fa - fb) / (0.5 * (fa + fb))
echo "centre of A $&fa Hz, centre of B $&fb Hz"
echo "ab_mismatch_pct = $&mismatch"
.endc
.end
