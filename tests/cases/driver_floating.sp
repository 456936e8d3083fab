* driver deck with a node that only capacitors reach
* written by tests/cases/write_cases.py
v1 a 0 1
c1 a b 1p
c2 b c 1p
.end
