* driver fixture with a coupled pair
* written by tests/cases/write_cases.py
vsup vdd 0 dc {vdd}
vf0 f0 0 dc 0
rf0 f0 0 100k
vf1 f1 0 dc 0
rf1 f1 0 100k
vf2 f2 0 dc 0
rf2 f2 0 100k
vf3 f3 0 dc 0
rf3 f3 0 100k
vf4 f4 0 dc 0
rf4 f4 0 100k
vf5 f5 0 dc 0
rf5 f5 0 100k
vq0 q0 0 dc 0
rq0 q0 0 100k
vq1 q1 0 dc 0
rq1 q1 0 100k
vq2 q2 0 dc 0
rq2 q2 0 100k
vq3 q3 0 dc 0
rq3 q3 0 100k
vq4 q4 0 dc 0
rq4 q4 0 100k
vinp sp 0 dc 0 ac 0.5
vinn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
la inp inn 2e-09
ca inp inn 7.63866736e-11
ra inp inn 10000
csp inp bp 5.54100223e-12
csn inn bn 5.54100223e-12
lb bp bn 2e-09
cb bp bn 7.63866736e-11
rb bp bn 99.009901
rgp bp 0 1e+06
rgn bn 0 1e+06
eoutp outp 0 bp 0 1.25
eoutn outn 0 bn 0 1.25
clp outp 0 200f
cln outn 0 200f
xprobe vdd t driver_probe
