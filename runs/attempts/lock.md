# Lock at every corner on transistors (row lock), at most 100 ppm

Attempt 1. Loop of 736 FinFETs, pump enable gating its source bias, tt only,
0.4 us of closed loop (`model/run.py loop --closed-loop 0.4e-6`, exploratory,
not committed as a run file). 542.95 ppm: vctrl dipped from 0.378 V to 0.29 V
when the pump started, and the loop was still recovering. 3888 CPU seconds for
170,523 time steps.

Attempt 2. Loop of 464 FinFETs (trimmed divider and pump, pump enable by
steering), 0.5 us of closed loop, the `loop` bench in `signoff run` from a
clean clone. tt -28.36 ppm (row lock_tt met), tt with wires doubled
213.83 ppm, ss 328.01 ppm, ff aborted 2 ns after the reference source was
moved (time step too small). tt 2922 s for 205,655 steps, ss 2611 s for
182,711 steps.

Attempt 3, the specification's two-run form (`loop` bench in the clean-clone
`signoff run` of commit fce21dc). The settling run (model fitted at the
corner, 2 us from 0.5 ns off the settled phase) reads tt 7.07 ppm and ss
3.16 ppm; a direct run of the settling run at ff read 7.75 ppm. The 16-cycle
transistor runs at tt and ss show 0 count errors and 0 wrong-sign cycles for
a 0.10 ns step. At ff the transistor step run stopped with "time step too
small" at 77.2 ns under a 3.46 ps step bound, so the bench gave no figure at
ff and the row stays open there.

Attempt 4. The ff abort of attempt 3 is a Newton step that ends in NaN
inside the FinFET models and is retried from that guess; it comes back at
77.2 ns and again at 93.2 ns at 60 steps a VCO period, and no solver option
removed it. At 90 steps a period the ff step run and its twin finished in a
direct run of the bench with the reference placed at a pause in the run: lock
7.77 ppm, 0 count errors, 0 wrong-sign cycles, step 0.0999 ns, model error
5.67%, 2057 CPU-s (`model/run.py loop --corner ff`, schematic and model).
That way of placing the reference was not kept, because the reference must
not change during the run. The bench keeps its pre-run and places the
reference before the run starts, and runs ff at 90 steps a period; its ff
figures come from CI's `signoff run`.
