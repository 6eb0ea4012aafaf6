# CI within its time (project row ci_time): at most 40 minutes on eight cores and about 250 CPU-minutes

The clean-clone `.ci/run` of commit bedf35c took 54 minutes on eight cores.
Before the work below, a clean-clone run cost 61 minutes and 395 CPU-minutes,
of which the benches took 328: loop 136, sequence 72, model 33, ring 32,
logic 21, spur 18 and pump 16.

Attempt 1. Changes, each with what it was measured to save on its own:

- The behavioural model steps at its events: about 98 time steps a reference
  cycle from 256 (rejected steps counted), 16.7 CPU-seconds a microsecond
  from 40.6 (`runs/model_cpu.txt`). The sequence bench's model transients
  went from 204 to 68 CPU-seconds at tt, 242 to 114 at ss and 172 to 86 at ff
  (single runs of the bench with only this change).
- The sequence bench sweeps every band at 0.2, 0.35 and 0.5 V and only the
  bands that may hold its target at all seven points, each run sized like the
  ring bench's, beside its block measures: 395 CPU-seconds at tt in a single
  run with the model change, against 716 in the clean-clone run before.
- The loop bench's transistor runs: 10 reference cycles with the step at
  cycle 2 (16 and 4 before), one seven-point sweep of the lock band for both
  the placement and the model's fit, and a pre-run that halts once the
  modulator has started. Its time steps at tt went from 109,093 (pre-run
  21,614, twin 43,751, step 43,728) to 77,794 (15,266, 31,280, 31,248).
- Against these savings the settling run now has the bias, PFD, pump and
  filter on transistors, as the specification asks: about 790 CPU-seconds a
  corner with its pre-run (117 and 673 at tt), where the model's PFD and pump
  took about 210.

The loop bench at tt cost 2832 CPU-seconds in one run of the tree just before
commit ddb4226 on a loaded machine (1874 before this attempt), so the loop
bench did not get cheaper: the transistor settling run and the pre-run that
keeps the judged runs' reference fixed cost more than the shorter transistor
runs saved.

Outcome, from the clean-clone `.ci/run` of commit 40fe49d on this machine's
8 cores: 79 minutes in all (the specification's checks 3980 s, the three
planted faults 716 s, pytest beside them) and 495 CPU-minutes, of which the
specification's bench runs took 440 and the faults' reruns 47
(`tools/cpu_table.py` on its sign-off folder). Up
to 24 processes shared the 8 cores while the loop, model, sequence and ring
benches overlapped, so each run's CPU time is stretched against the single
runs above (the sequence bench at tt: 531 CPU-seconds here, 395 alone). The
loop benches took 2608 (ss), 2861 (tt), 2812 (tt, doubled wires) and 3788
(ff) CPU-seconds and ended last, about 70 minutes in. The divider bench, which
printed no CPU time before, costs 555 to 687 CPU-seconds a corner. Missed:
wall time and CPU both grew. The row stays open.

What is left to try: a divider bench of fewer periods a case; one ngspice
process a bench where signoff already runs the benches side by side; a
settling run whose pre-run does not repeat the start-up (about a third of its
steps); and a logic output that shows the modulator running, so that the
transistor runs' pump starts about 12 ns earlier.
