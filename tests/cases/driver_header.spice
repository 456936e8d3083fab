* driver header
* written by tests/cases/write_cases.py
.temp 27
.param vdd=1.2
