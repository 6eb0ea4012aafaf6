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

Attempt 2. Each bench's CPU was cut inside the bench, with every row, case,
seed, corner and printed figure kept:

- Divider bench: an 11-value sequence (sum 144) that still crosses 7/8 and
  15/16 both ways, jumps across both at once both ways and reaches 7 and 24,
  P held at 16 through the supply ramp so that only the first period goes
  unchecked, and steps of 4 ps (3 ps at ff) in place of 2 ps. Out edges moved
  by less than 1.3 ps against 2 ps runs, and a swapped P input and weak P
  input inverters still miscount. 555 to 687 CPU-seconds a corner became
  131 to 173.
- Block measures (`model/blocks.py`, called by every model, sequence and
  loop run): the PFD and pump start from their operating point, the step is
  short only around the edges, the pump tables come from one deck, and the
  bias runs are shorter. About 125 CPU-seconds a call became 46 to 56 in the
  loop bench (about 66 with gear in the sequence bench). The offset width tos
  rose by 3% at tt and 10.6% at ss, because the old runs from rest took the
  cycles without the offset before the pump had settled.
- Ring sweeps: one transient a band with vctrl stepped through its points,
  32 steps a period with the trapezoidal lag taken out. The ring bench went
  from 352 to 579 CPU-seconds a run to 238 to 377, and its sweep in the loop
  bench from about 87 to 53.
- Logic and sequence runs: the reference driven straight into the model's
  bridges, the skew cases delayed in the logic's own bridge, and each case's
  CPU read from the kernel (the figures printed before were wall-clock).
  The logic bench went from 887 to 501 CPU-seconds, the sequence bench from
  531 to 673 a run to 356 to 526.
- Pump and spur: every seed starts from the nominal pump's operating point,
  and ngspice's transient operating point is no longer tried after gmin and
  source stepping. The pump bench went from 172 to 344 CPU-seconds a run to
  128 to 184, the spur bench from 169 to 316 to 169 to 270.
- Model bench: the offset scan is bracketed before it is widened, and the
  ring's charge kicks step by a third of a cycle. 299 to 641 CPU-seconds a
  run became 268 to 511.

Outcome, from the clean-clone `.ci/run` of commit 4553c57 on this machine's
8 cores: 62 minutes in all (the specification's checks 2959 s, the three
planted faults 723 s, pytest beside them) and 385 CPU-minutes, of which the
specification's bench runs took 341 and the faults' reruns 37. Against
attempt 1's run that is 17 minutes and 110 CPU-minutes less. The loop bench
is now over half of the bench CPU: 2281 (ss), 2621 (tt), 2562 (tt, doubled
wires) and 3462 (ff) CPU-seconds, 182 CPU-minutes in all. Of the tt run, the
transistor settling run took 636 and its pre-run 109, the transistor pre-run
360, the twin 702 and the step run 704, the ring sweep 53 and the block
measures 46. These transistor runs were not changed: 225 ns of the whole
transistor loop (the pre-run's 45 ns and two runs of 90 ns, each spending its
first 47 ns before the pump starts, because the modulator's first P other
than NINT comes about eight divider periods after the ring starts) at about
8 CPU-seconds a nanosecond, and the transistor settling run at about 1 CPU
second a nanosecond. Missed: CI still takes 62 minutes and 385 CPU-minutes
against 40 and 250, and the benches 341 against 180.

The signoff run starts the four loop runs last, 10 to 28 minutes into the
run, so the wall time follows the last loop run (tt with doubled wires,
about 32 minutes from its start) and then the faults.

Figures that moved in this run and stay met: the hop's settling time fell
from 0.53 to 0.63 us to 0.28 to 0.41 us at tt and ff (0.56 and 0.67 at ss),
because the small frequency bump when gear is released, 512 ns after the
hop, now stays inside the 100 ppm band (81 ppm at ff, where it read 136 ppm):
with tos measured on a settled pump, tos and tos_gear differ by 7 ps at tt
where they differed by 12 ps.

What is left to try: a reference train that the same run places from its own
divider edges, through the logic's cosimulation, which would drop the
transistor pre-run (300 to 490 CPU-seconds a corner); a charge-against-phase
curve that needs short steps only at its edges without the extra
cycle-to-cycle charge noise that the first try added (125 to 180
CPU-seconds in each pump and model run); a ring warm-up that starts the bank
nodes at their steady charge.
