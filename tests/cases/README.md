# Test cases

The start-up run folders here (`startup_*`) are written by `make_cases.py` in this
folder, which uses the same table writer as the tests. Run it again after changing it,
and commit its output with it. `loop_two_pole.sp` is a hand-written ngspice deck of an
ideal two-pole loop whose phase margin is known.
