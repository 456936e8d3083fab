* driver fixture without outputs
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
rload vdd 0 1k
