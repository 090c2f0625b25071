* test case: not a run (doc/plots.py's tests, tests/test_plots.py)
.temp 27
.param vdd=1.8
