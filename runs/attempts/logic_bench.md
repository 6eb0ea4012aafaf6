# Self-checking logic bench around the model (row logic_bench)

Attempt 1. `model/logic_bench.py`: 15 RTL cases (testbench, modulator against
a Python MASH 1-1-1, reset test) pass; 9 of 11 model cases pass. The two that
fail, edge_recount_bottom_ff (N = 9) and search_fail_ff (N = 7), use targets
below the register range because with the redrawn ring every target from 2.5
to 5.0 GHz is reached by some band at every corner. At 88.05 ns, where the
logic loads the new N, the model's divider bookkeeping rejects the correction
(-0.50 and -0.77 of a divided period) from its reset N of 19, because a jump
that large would make a false divided edge.

Attempt 2, met. The two cases now stay in the register's range and run on
the ss ring table scaled down, as a ring slower than the corner's would be:
by 0.728 for the edge recount (N = 19.25 lies beyond the top band's vmid
frequency; LOCKED at 3.17 us in band 15 after the psel_hi recount) and by
0.617 for the failed search (N = 19 lies out of the top band's reach;
SEARCH_FAIL at 2.07 us with the pump off). `model/logic_bench.py`: 26 cases,
0 failures.
