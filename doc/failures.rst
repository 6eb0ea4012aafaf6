Design failures
===============

Each entry is a failure met while building tupelo-tile, with its cause and
the fix that went in. Tool facts learnt this way are kept here too.

Logic and cosimulation
----------------------

**Unknown values through the ADC bridge.** A toggle flop clocked through
``adc_bridge`` lost most of its edges in ngspice. The bridge reports an
unknown level between ``in_low`` and ``in_high``, and ``~x`` stays unknown.
Every bridge into the logic now has ``in_low`` equal to ``in_high`` (vdd/2).

**One Icarus run per ngspice process.** A second ``d_cosim`` instance for the
behavioural divider failed with "This VVP simulation has already run and can
not be reused". ngspice holds one libvvp simulation. The model now runs the
divider and the logic in one Icarus top, ``tupelo_model_cosim``.

**Icarus version.** A ``.vvp`` from ``/usr/bin/iverilog`` (12.0) is refused by
ngspice's libvvp (13.0). The Makefile builds with ``/usr/local/bin/iverilog``.

**Outputs unknown before the first divider edge.** The bench holds reset low
from time zero, which is no edge, so the asynchronous resets of the divider
domain waited for a divider edge while P was unknown. The cosimulation wrapper
now makes a power-on reset edge at 1 ps.

**Register writes lost in reset.** After the power-on change the wrapper
started its register writes while the register block was still held in reset.
It now waits for the bench's reset input itself.

**Pump enabled before the bias.** The first sequencer raised enable and the
pump enable on the same reference edge, and changed the band only at RUN. The
ring and pump would have started on an unsettled bias. A START state now
waits 32 reference cycles after enable, with the band already applied, before
the pump is enabled.

**Slope test blind to a missing carry delay.** With NFRAC = 16384 the
modulator's first stage is nearly periodic, and a missing carry delay still
gave 58 to 59.5 dB per decade. The tests add a slope case at NFRAC = 257 and an
exact error-cancellation check, which both fail for either missing delay.

**Lock detector locked 2% off.** When the first good window ended, the slip
range was cleared on the same edge, so a slow drift never spread the edge
counts by two and LOCKED rose on a loop 2% off. The range is now cleared only
when the run of good windows is broken or empty.

**Logic testbench hung at time zero.** Its behavioural divider spun while P
and the pump enable were still unknown. It now waits for known values and
samples on falling edges.

**Calibration cases outside the register's range.** With the redrawn ring
every target from 2.5 to 5.0 GHz is reached by some band at every corner, so
the logic bench's edge-recount and failed-search cases first used N = 9 and
7. The model's divider bookkeeping rejected the jump from its reset N of 19 to
those values, because a jump that large would make a false divided edge. The
two cases now keep N = 19.25 and 19 and run on the ss ring table scaled down
(by 0.728 and 0.617), as a ring slower than the corner's would be.

**Dither at the last stage.** Dither added at stage 3 left the sequence at
NFRAC = 16384 periodic, with no low-frequency spectrum to fit. It is added at
stage 1.

**Reference edges stepped over.** With ``ref_in`` driven straight from a
pulse source and no time point just ahead of its rising edge, ngspice stepped
over the source's corner in 158 of 1145 cycles of ``hop_tt`` (logic bench, model), and the bridges
saw the edge up to 90 ps late. A point 8 ps ahead of each edge stays. Leads of
40 and 80 ps let the step land 3 to 6 ps late in 45 of 486 cycles.

**A slow reference fall moved the start-up.** A reference that fell over 1 ns
moved the PFD's release at pump enable by up to 0.6 ns and changed which
pulse came first, so vctrl read 0.394 V instead of 0.379 V sixteen cycles
later (logic bench start-up, model). The fall stays at the pulse's 20 ps.

**Skew through an RC was loose.** Under a 50 ps step bound the logic saw the
divider edge delayed by an RC 30 to 80 ps late instead of 30 ps (logic bench
skew cases, model). The skew
cases delay the edge in the logic's own input bridge.

Loop simulation
---------------

**CPU time of the transistor loop.** The BSIM-CMG OSDI model costs about 7 µs
a device evaluation, and the loop needs about four Newton iterations a time
step at steps of 3 to 4 ps. At 736 FinFETs a time step cost 23 ms, so 1 µs of
closed loop would have taken over two hours a corner. The divider went from
360 FinFETs to 174 and the pump and PFD from 212 to 144. A 7 ps step limit
failed to converge within 2 ns at tt, and looser tolerances saved under 10%,
so the step stays at 50 points a VCO period.

**A pre-run to place the reference.** The first lock bench ran the loop once
to find the divider's phase at the moment the pump starts, then again with
the reference shifted. The bench now stops the single run before the
reference moves, extrapolates the divider edges, moves the reference source
with ``alter`` and resumes. ``stop when`` must be cleared with ``delete all``
before ``resume``, or the run stops again at once. At ff the resumed run
failed with "time step too small" 2 ns later, at the first edge of the moved
pulse train. No judged run alters a source now, and the entries below show
that ff needed a shorter step in any case.

**The ff abort was not only alter.** Without any ``alter``, the transistor
run at ff still stopped with "time step too small" between pump pulses at a
4.16 ps step bound. It runs at 3.5 ps, so the loop bench takes 60 steps a VCO
period. The PFD and pump deck of ``model/blocks.py`` stalled the same way at
ff at a 4 ps bound, and on a bare bench node, and now runs at 3.5 ps with
0.5 fF on every bench node.

**The ff step run at 60 steps a period.** At ff the step run of the loop
bench still stopped with "time step too small" at 77.2 ns, and in a rerun at
93.2 ns, each time where an UP pulse rose while the divider switched. With
``set ngdebug`` every retry reported a node voltage of NaN: a Newton step ended
in NaN inside the FinFET models, and each retry at a shorter step started from
that guess. The sparse solver, ``rshunt``, ``gmin``, gear integration and
tighter tolerances only moved the abort. The loop bench runs ff at 90 steps a
VCO period, where the step run and its twin finish.

**Sign of an unresolved cycle.** Late in the step run the differenced lag
falls to a fraction of a picosecond (0.29 ps at cycle 15 at tt), and the
differenced charge there is within the spread between two time grids, so its
sign is chance. The sign check stops at the first cycle whose differenced lag
is under 2.5 ps, and always judges the step's own cycle.

**Placing the reference.** The ring and bias start on a reference edge, so
shifting the whole reference shifts the divider with it. The bench runs the
reference with short edges until the ring starts, places a separate 250 MHz
train from a pre-run of the same deck, and matches the pre-run's divider
edges to within 0.3 ps. No source of the step run or its twin changes during
the run.

**A pre-run that halts.** The pre-run now halts once a divider period until
the divider's pins show the modulator's first P other than NINT, and adds the
next link point to its own reference at each halt, before the run reaches
it. ngspice only takes a PWL's next breakpoint when the run passes one of its
points, so after an ``alter`` the new points were not breakpoints (a toy deck
showed no time point at them). The old and new point lists therefore share a
low link point after each halt, and the step run and its twin carry the same
link points from the start, so their time grids match the pre-run's up to the
train. At N = 19.25 the first modulated divider period starts 44.5 to 46 ns
into the run, because the pins cannot show the modulator's earlier start
(NINT's reset value is also 19), so shorter wait edges save little.

**CPU time of an ngspice run.** The "Transient analysis time" that rusage
prints is elapsed time, not CPU: the pre-run, twin and step of one loop bench
added up to 1957 s against the bench's 1874 CPU-seconds. The loop bench reads
each run's CPU from the kernel (``os.wait4``). The logic bench printed the same
figure as each model case's CPU, 340 s for ``hop_tt`` on a loaded machine
against about 100 s of CPU, and reads ``os.wait4`` too.

**Last period of the model's pre-run.** With doubled wires the replay failed
with "no divider period starts at 60.87 ns": the model pre-run's last divider
edge starts a period that ends after the run, so the cycle file has no row for
it. That period is left out of the lookup.

**A correct loop overshoots inside the step run.** The differenced lag of the
0.1 ns step crosses zero at cycle 14 or 15 with the redrawn ring, and at
cycle 11 with the first one, so a sign check over all 12 cycles after the
step fails a correct loop. ``wrong_sign_cycles`` judges the cycles until the
differenced lag first changes sign, and also fails a cycle whose lag did not
shrink, which catches a reversed VCO gain.

**Transistor PFD and pump in the settling run.** With the behavioural VCO and
divider and the PFD and pump on transistors, the run stopped with "time step
too small" just after the first UP pulse ended, outside a 1.2 ns window of
short steps after each reference edge. UP pulses last up to 1.7 ns there. A
2 ns window runs, at about 2 CPU-seconds a nanosecond, so for a while the
settling run in CI used the model's PFD and pump measured at the corner. The
entries under Model below say how it came onto transistors.

**Reference inverters at ff, -40 C.** In the model the bench's reference
inverters stalled the time step when a 50 ps step landed on a reference edge.
The VCO module first bounded the step to 5 ps for 80 ps around every
reference edge of a plain pulse train. The behavioural-PFD decks now put a
breakpoint 8 ps before every reference edge instead, which costs two steps an
edge where the window cost about 45.

Model
-----

**Bias stand-in.** The model's bias is a stand-in measured on the bias cell
at the corner (tap voltages, start-up delay, preset settling into the lf
cell). Its first start-up delay, a clamped integrator node, left a singular
operating point and, under KLU, twelve Newton iterations a step. An RC delay
of the enable and 1 fF gate loads on psel_lo and psel_hi fixed it. The preset
settling deck starts from an operating point with preset on and the filter
held by ``.ic``, because a preset edge after the operating point stalled the
time step at ss and ff.


**Behavioural divider loaded its next period too early.** The model divider
wrote the new period into the count it was still running, so every other P
was lost and the model loop settled 3.75% high. The next period is now held
apart and taken at the wrap.

**PFD one-shot clocked by a flop output.** In the XSPICE PFD, a one-shot flop
clocked by the UP flop's output drove the time step to its minimum. The
one-shot now takes the reference edge, where UP rises too.

**Bare driver nodes.** A bench inverter whose output had no capacitance but
the BSIM-CMG device's own drove the time step to its minimum near reference
edges. Every bench node now carries a load (the next stage's gate, or 0.5 fF).

**Quadrature oscillator under trap integration.** A Verilog-A ring written as
two coupled integrators ran 0.12% slow at 4 ps steps, the frequency warping of
trapezoidal integration. The ring integrates its phase instead.

**d_cosim and wide output ports.** ngspice's d_cosim with Icarus hangs on an
output port wider than 32 bits. The model's wrapper uses three output ports,
which d_cosim maps in order, each MSB first.

**d_cosim drops values at time zero.** It passes on changes only, so a word
set at time zero never reached the analog side and N̄ read 0. N̄ is sent as an
offset from 19.

**Hard thresholds in Verilog-A.** Sharp thresholds on the enable and band
inputs collapsed the time step. They go through a smooth step.

**Edge jitter of the ADC bridge.** The bridge samples up to one step late,
which moved divided edges by up to 0.06 VCO cycles. The module first halved
the step towards each divided edge and each strobe. ngspice checks
``$bound_step`` at the trial point and rejects a trial whose own bound is below
0.9 of the step, so that crawl rejected a step at almost every point. With the
behavioural PFD the module now lands the step 1 ps past each divided edge and
5 ps past each strobe, predicted from the present rate, and takes a point up
to 0.5 ps short as landed. Landing 0.2 ps past the edge left ``div_out`` below
the threshold behind its RC, so some edges were seen one step late, and the
1 fF on ``div_out`` is dropped in that mode.

**Error jump into a transistor PFD.** Switching the accumulated error made a
steep falling edge that stalled a transistor PFD. The error bits ramp over
400 ps and the step stays short on both sides of each edge.

**OpenVAF and ceil().** OpenVAF crashes on ``ceil()``. The module uses
``floor()``.

**Bias start-up in the model.** The bias cell's start-up fails with "time step
too small" above steps of about 50 ps and under trap integration, so runs
that carry it bound the step for 20 ns after enable.

**Divided output stuck at the threshold.** With the ring off, the module's
divided output sat at the ADC bridge's threshold and stalled the run. It now
starts low, and the first edge comes 5 VCO cycles after the ring starts.

**Phase shift at a change of N̄.** The bridge latency shifted the divided
phase by 0.058 VCO cycles whenever N̄ changed. The bookkeeping compensates for
the 11 ps of bridge delay.

**Plusargs as expressions.** ngspice parses a quoted ``+a=b.txt`` in
``sim_args`` as an expression, so the per-cycle file of the model has a fixed
name.

**Behavioural divider one period ahead.** The model's divider gives its first
edge at the ring's enable, about one divider period before the transistor
chain, so its modulator ran one cycle ahead. The loop bench's replay is placed
on the divider edge with the transistor run's modulator index.

**Resume after an aborted analysis.** In a staged model run a ``resume``
after an aborted analysis restarted the run from zero and once hung in
d_cosim. The sequence bench resumes only after a stage that ended normally,
and its log check catches "simulation aborted".

**Tests that could not fail.** ``pytest.approx`` adds an absolute tolerance of
1e-12 unless told otherwise, so comparisons of femtocoulombs, picoseconds,
picofarads and noise densities passed whatever the value. tests/conftest.py
now makes every comparison relative unless a test gives an absolute
tolerance, and the whole suite still passes.

**Steps of the behavioural PFD.** The model took about 256 time steps a
reference cycle (rejected ones counted), 80 of them from a 50 ps bound that
held everywhere. The bound is now 1 ns between events (``model/sequence.py``),
and three more causes went: the PFD's outputs and pump switches moved 1 ps
apart from the logic's outputs through d_cosim, and each bridge ramp cut the
step to 0.1 ps (they now move 6 ps after their input, with the logic); 1 fF
on ``up`` and ``dn`` held the step near 5 ps after every pump edge; and the
pump switches ramped over 10 ps, so a gear step across the end of a ramp took
the full current for the whole step and moved vctrl by up to 0.2 mV (they ramp
in 1 ps). A time point 43 fs before the end of an offset pulse missed its
breakpoint, and the gear step across it raised the hop residual to 30 ppm, so
a breakpoint sits before every offset end too. The model now takes about 98
steps a cycle (``runs/model_cpu.txt``). The reference inverters, d_cosim's
cut to 1.67 ps after each change of a logic output, and the logic's 20 ps
output ramps take most of what is left.

**One quadratic for every band.** The VCO module took one quadratic in
vctrl, fitted to five points of the lock band, for every band. Against seven
points of the ring bench its Kvco was 19 to 25% high at 0.2 V and 11 to 13%
high at 0.5 V, so the settling, cold-start and hop runs had loop gain near the
window's edges that the transistors lack. Each band now holds ln f at the
ring bench's seven points, joined by a cubic Hermite whose slope at each point
is the bench's own three-point slope, limited so that the curve keeps rising
(``tests/test_vco_fit.py`` holds the module's Kvco within 5% of the bench's).

**OpenVAF and functions in a case.** OpenVAF 23.5 crashed ("entered
unreachable code" in its small-signal network) on a module that called the
band table's analog function in each branch of a case on the band. The case
now only picks the band's seven values, and the function is called twice.

**Unknown model parameters run on.** ngspice drops a model parameter that the
OSDI module does not know with a warning and runs the module at its default.
Runs started before the module's parameters were renamed ran every band at
the default table, and band search ended one band low. The log check now
fails on such a warning for any model but the kit's BSIM-CMG cards, which
always carry a few (capmod, coremod, version, nseg).

**Transistor PFD and pump in the settling run, again.** With a 1.2 ns window
of short steps after each reference edge the settling run with the bias, PFD
and pump on transistors stopped with "time step too small" at 109 ns at tt,
after 172 CPU-seconds. The step had grown back to 9 ps when the PFD's reset
and the fall of UP and DN came, about 110 ps after a late divided edge.

**Where the transistor PFD and pump need short steps.** The VCO module now
bounds the step only near the pump's events, and each event that stalled the
run named its own window:

- A divided falling edge inside one 50 ps step diverged Newton in the PFD's
  input pair (``div``, ``divb``, ``divd``, the last loaded only by its wire).
  The same two inverters behind the module failed at 12 ps and ran at 6 ps.
  ngspice named unrelated nodes as singular, and itl4, rshunt and gear
  integration did not help, because the divergent iterate spoiled every
  retry. The step is short around both divided edges, from 40 ps ahead of
  each predicted one.
- The PFD's reset after a late divided edge needs 200 ps of short steps
  after each rising divided edge.
- The offset pulse ends 93 ps after tos at tt, 171 ps at ss and 75 ps at ff,
  so a window at tos + 90 ps failed at ss. The window runs from tos + 30 to
  tos + 230 ps after each reference edge.
- The release of the PFD's clear at the first falling reference edge after
  the pump's enable takes up to 160 ps at ss, and an 80 ps window failed at
  tt. A single 200 ps window covers it.
- Inside the windows 5 ps failed at ff at the pump's enable. The fine step is
  4 ps at tt and ss and 3 ps at ff.
- Clock edges that fell between long steps moved the lock figure by up to
  8 ppm at ss, so over the last 65 cycles a time point lands on every rising
  edge of ``ckp``.

The run takes about 365 steps a reference cycle at tt (432 at ff), 0.71 to
0.89 CPU-seconds a nanosecond on a loaded machine. About a third of its steps
are the bias start-up window and the first 105 ns that its pre-run repeats.

**Settling check against the last window.** The check held every 32-cycle
mean within 20 ps of the last one, so one outlier at the end called a locked
loop unsettled. It now compares with the mean of the last 64 cycles, within a
tenth of a VCO period. A drift rule on the last two windows was tried too and
dropped, because it called the settled ss run unsettled on the modulator's
noise.

**Kicks that waited for each other.** Consecutive charge kicks of the ring's
impulse-sensitivity run were a twentieth of a cycle apart in phase, so each
waited 3.05 periods for its phase where 2.25 would do, about a quarter of the
kick transient (model bench at ss, ring schematic). The kicks now step by about
a third of a cycle, with the same
phases, charges and time step.

Ring
----

The entries up to the S-shaped tuning curve describe the first ring, whose
footer was driven by vctrl directly. The ring was then redrawn with a fixed
share from the bias and a transconductor share from vctrl, and the entries
after it belong to the redrawn ring.


**Stalled at the window's low edge.** With vctrl alone on an lvt footer the
ring barely oscillated at 0.2 V (about 0.6 V of differential swing), because
the footer sits below threshold there. A fixed footer in parallel (gate at vdd,
l = 130 nm) keeps every stage running.

**Top band too fast.** With l = 40 nm inverters the top band ran at 12 GHz,
which wastes bank ratio. The main inverters are l = 75 nm, giving 7.35 GHz at
tt.

**Bottom band above 2.5 GHz at ff.** Scaling the ring up shrank its own
capacitance against the bank, and a 4.3 fF LSB left the bottom band at
2.547 GHz at ff. The LSB is 5.04 fF (2.385 GHz).

**Enable fought the latch.** The first enable forced stage 0's outputs through
its shared rails and drew 55 µA with the ring stopped. Stage 0's halves are
now NAND and NOR gates with en, and the stopped ring leaks about 3 µA.

**A three-point fit hid the S-shaped tuning curve.** A quadratic through 0.2,
0.35 and 0.5 V put 4.8125 GHz at 0.393 V, where the ring ran at 4.93 GHz. The
operating point is found by interpolating log f over five points and refining
with runs at ±15 mV.

**Compressed tuning of the redrawn ring.** A starved stage's frequency rises
only about as its current to the power 0.8, because the head and foot nodes
act as small charge reservoirs and the sources partly leave saturation. An
affine tuning current therefore gave a Kvco/f ratio of 1.6 to 2.2 along the
window. A lightly degenerated slvt transconductor, whose weak-inversion bend
offsets the compression, brings it to 1.18 to 1.30. Capacitors on the foot
nodes made the compression worse and were dropped.

**Ideal bias in the ring bench.** With a fixed share mirrored from vbn, ideal
10 µA bias sources hid the bias's own corner spread (9.0, 10.8 and 13.75 µA
at ss, tt and ff). The ring bench now runs the bias cell.

**Time step at the ring's enable edge.** Some sweep points stopped with "time
step too small" at the bench's enable driver. A load on its inner node, a
source resistance with a small capacitor and a stronger second driver fixed
it. A switch in the tuning path caused the same at ff and was removed, so the
stopped ring draws 2 to 15 µA through that path.

**Time step at ff.** Trap integration at a 6.8 ps step failed in the bottom
band at ff. Ring runs cap the step at 4 ps. The same holds for the whole loop:
a 7 ps cap failed within 2 ns at tt.

**Ring bench cost.** The bench spent about 70% of its steps in the lower
bands under a 4 ps cap, at 100 to 180 steps a period, and re-read the models
at every point. Each point now runs at 45 steps of its own period (at most
9 ps), skips the edges of 0.8 ns at its band's top frequency (at least two)
and averages four whole periods, and the sweep sets its sources with
``alter`` between points. A point fails if its last skipped period differs
from the window by more than 0.3%. The bench costs about half as much, and
its figures moved by at most 0.11% in frequency and 0.0033 in kvco_ratio.

**Ring bench stalls at larger steps.** At ff, steps of about 7 ps stalled at
the enable edge ("timestep too small" on the driver's input), and steps of
about 12 ps stalled while the ring oscillated. The enable ramp has extra
corners every 10 ps while the inverters switch, and the step is capped at
9 ps.

**Bank nodes drift after start-up.** The bank capacitors whose switches are
off have no DC path, so the frequency falls by 0.1 to 0.2% over tens of
nanoseconds after the ring starts. The earlier short windows caught the ss
overlap early in that drift, about 0.4 points low. With one step for a whole
band, points landed on different grid alignments and Kvco/f scattered by 50
to 100 ppm, and choosing the enable source per deck moved a point by up to
57 ppm. One enable source now serves the whole sweep.

**Ring phase noise from the bias core.** The free-running ring gives L(1 MHz)
of -65.1 dBc/Hz at ss, about 15 ps rms through the loop against the 5 ps
integer-mode limit, nearly all of it white noise of the bias's
beta-multiplier core (N18, N12, N11, N17, R1, N10), which reaches all three
stages at once through vbn_ring and vbp_ring (``ring_noise`` and the
``model`` bench, estimates from simulated device noise on the schematic). A
low-pass inside the ring (4 MΩ and 6 pF on local copies of the bias,
bypassed by a transmission gate while pump_en is low) brought it to
-79.0 dBc/Hz and 3.3 ps, but its capacitors charge through the bypass far
slower than the loop bench's start, so the ring ran at 3.1 GHz instead of
4.8 GHz when the pump started and the loop slipped. It was taken out, and
the row stays open (``runs/attempts/jitter_int.md``). A first filter of
50 MΩ and 2 pF failed because the mirror gates leak about 0.25 nA at 125 °C,
which put 11.7 mV on the filtered vbp and moved the ring by 3% at ss.

**Ring sweep stalls at ff.** With steps of 8 to 9 ps BSIM-CMG stopped about
one band run in six at ff (ring bench runs, schematic) with "timestep too small" at node enraw, mostly past
14 ns and once at 0.3 ns, repeatably for a given deck. A 20 fF enable
capacitor and a smooth vctrl source did not cure it. The sweep caps the step
at 8 ps, runs at most 12 ns, and reruns a stalled run once at 0.7 times the
step, which has always gone through.

**vctrl settles slowly from 0.2 V.** With one transient a band and vctrl
stepped through its points, the settling check tripped on the 0.25 V point at
ff (band 11) and at ss with doubled wires (band 12), ring bench on the schematic.
The wait after a step
from 0.2 V is twice the others.

Divider
-------

**No operating point.** The dynamic TSPC nodes have no usable DC solution,
so divider benches and the loop start from rest (``uic``) with the supply
ramping from 0 V.

**Bench clock breakpoints.** A pulse source's breakpoints next to XSPICE
events aborted a run at ss. The bench clock is a sine through two inverters,
with ``minbreak`` set.

**First crossing after power-up.** The first 15 to 16 crossing after power-up
counted 8 instead of 16, because the bypassed fourth cell had seen no clock
edge yet and so was not yet held in its start state. Every later crossing is
right. In the trimmed divider the first output period after the supply ramp
lasts 27 to 28 clock periods and every later one is right. The bench holds P
at 16 through the supply ramp, so no cell powers up bypassed, and skips only
the first output period.

**Charge sharing in a TSPC first stage.** The first trimmed netlist miscounted
22 of 37 periods at tt. In cell 2 a stacked pull-down turned on just after the
edge, and its middle node lifted the floating first-stage node to 0.3 V, so Q1
flipped back. In every stack the P and bypass inputs now sit next to that node
and the flop outputs next to the rail.

**P latch written too slowly at high clock.** At 13.5 GHz (tt) and 12 GHz (ss)
a 16 to 7 step counted 23. The latch nodes also drove 100 nm keepers, and the
input inverter was a single fin. The keepers are 20 nm, the input inverters
2/2, and the enable gate stronger, which raised the limits to 17, 12 and
20 GHz at tt, ss and ff.

**Divider bench step.** With a 4 ps bound the late case at 9.6 GHz (ff)
stopped with "timestep too small" at 3.86 ns, where the bench clock's inverter
crossed half the supply within one step, and an 8 ps bound at tt stopped in
the supply ramp. The bound is 3 ps at ff and 4 ps elsewhere, and the out edges
moved by less than 1.3 ps against 2 ps runs (divider bench, schematic).

Pump and PFD
------------

**Bare FinFET sources.** A single FinFET source changes about 13% over 0.15 to
0.5 V of drain voltage, and a longer channel does not help. The pump's sources
are set by a replica loop that holds the replica node at vctrl.

**Replica amplifier swing.** The first amplifier's output sat on its input
pairs' drains and could not reach 0.5 V, giving 1.7% mismatch at tt. Folding
both input pairs onto near-rail output mirrors brought it to 0.15%.

**Replica loop too slow.** A 5 pF compensation capacitor on 2.5 µA would take
about 800 ns to settle at ff. It is 1 pF with a ×2 output mirror.

**Reset delay short at ff.** Five l = 40 nm inverters gave a 35 ps reset delay at
ff. Seven give 45 ps.

**Unequal output edges.** Drivers of 4 N and 6 P fins shortened upb's low pulse
by 10 ps. Equal fins bring the skew under 4 ps.

**Pump enable gated the source bias.** The first pump switched en on the gates
of its output sources. At en rising, the NMOS gates settled in about 20 ns and
the PMOS gates, behind the replica amplifier, in about 40 ns, so DN ran ahead
of UP. In the first transistor loop (tt) this pulled vctrl from 0.378 V to
0.29 V within 30 ns of closing the loop, and after 0.4 µs of closed loop the
frequency was still 543 ppm high. The sources now stay biased, and en steers
both currents to the dummy branch through one NAND or NOR gate per switch. A
pump, PFD, filter and bias deck at tt shows the first pulse after en at full
current and no dip.

**PFD never released.** The first release flop of the PFD's clear took its
reset from the PFD's own reset, so it could never let go and no pulses came
after enable. It now takes its reset from the buffered en.

**Preset settling run aborted at ss.** Trap integration stopped at the preset
edge with "time step too small". ``model/preset_settle.py`` uses gear
integration, which needs no oscillator accuracy there.

**Preset settling run stalled at tt and ff.** With the supplies ramped from
zero under ``uic``, and logic levels driven through 200 Ω into 0.5 fF (0.1 ps),
the run stopped with "time step too small" at the supply ramp or the enable
edge at tt and ff, so only ss had been recorded. The deck now starts from an
operating point with the supplies up, the bias disabled and the filter held at
rest by ``.ic``, drives its levels through 2 kΩ and 2 fF with 50 ps edges, and
bounds the step at 5 ps. The ss figures did not move.

**Gear moved the lock phase.** The offset pulse sank the normal DN current
only, so in gear (four times the pump current) the loop locked with UP pulses
of a quarter of the offset width, and releasing gear moved the divider phase
by three quarters of it (about 0.5 ns). After a hop the model's frequency
jumped by about 2200 ppm at the release. The offset now has a gear leg of its
own beside the gear leg, so it sinks with DN in both modes. It has 11 units
against the gear leg's 12, set from the offset charge measured in gear at tt,
because 12 units gave 7% too much. The offset charge in gear over the gear DN current reads 680,
707 and 600 ps against 679, 710 and 595 ps without gear (tt, ss, ff), so
releasing gear now moves the phase by at most 5 ps. These come from
``blocks.pfd_and_offset`` run with and without gear at each corner, a run
that is not kept; ``tests/test_pump_gear.py`` repeats the tt case.

**Operating point of the PFD state.** A node held only by an NMOS keeper
floated and the ff operating point failed. A weak PMOS keeper makes it static.

**MOS capacitors in the delay chain.** They made the ff operating point
singular. The chain uses capacitors scaled by cscale.

**Enable on the amplifiers.** Turning the amplifiers and the delay chain off
with en left nodes floating. en and gear switch only the output sources'
gates.

**Pump mismatch from short sources.** With the replica and the output sources
drawn as bias-contract units (l = 40 nm, 4 fins), the pump bench's worst of 30
mismatch seeds was 25.2% at tt (schematic), and moving one device at a time by
its sigma put 99% of the variance in the replica's and the main leg's sources,
which run at a gm/I of 13 to 17 /V. The replica is now a 40 µA copy of the main
leg, both are drawn in long units (UP l = 240 nm with 20 fins, DN l = 306 nm
with 24 fins per 10 µA), and the replica amplifier has 16 times its former
area, because at ss its offset moves the UP source's drain where only about
100 mV is left at vctrl 0.5 V. The worst seed is now 3.1% at tt and 3.7% at ss
on the bench's mismatch deck (schematic), with UP and DN at 0.35 V within 1% of
their former values. The gear leg keeps bias-contract units, because long units
there put drain capacitance on the steering nodes and shortened the offset
pulse by 5% with gear off and 14% in gear (``blocks.pfd_and_offset`` at tt).

**Mismatch seeds lost at ff.** With the long sources one seed's DC operating
point (seed 26) was not found at ff under KLU, although the sparse solver
finds it. The pump bench's mismatch decks run each seed under KLU and, where that
fails, once more under the sparse solver (seed 10 at ff needs KLU). The
pump's DC currents in gear (``model/pump_dc.py``, used by every bench that
measures the blocks) lost their operating point at ff the same way, which
stopped the loop bench there; a 1 TΩ shunt on every node (under 1 pA against
40 µA) restored it at every corner, with and without doubled wires.

**Offset pulse that eats into the folding.** The charge-against-phase curve
with the offset on has a bump of about +0.33 fC at the lock lag, because the
loop settles with UP pulses of the offset's width, so the divider edge, and
with it the PFD's reset, falls where the offset pulse ends. The modulator moves
the divider edge across that point every cycle. The noise budget reads a
folded floor of -103.5 dBc/Hz and a worst integer-boundary spur of -28.3 dBc at
ss with the offset, against -123 dBc/Hz and -45.8 dBc without it (``model``
bench, model with the curve measured on the pump before its sources were
resized). With the resized pump the bump is smaller and the same bench reads
-40.3 dBc at ss. The fractional-mode jitter row is met with the offset on.

**Offset width under mismatch.** The offset one-shot's ramp runs on a
one-fin source, so the offset width spreads from 459 to 1089 ps over the spur
bench's 10 seeds at tt (nominal 668 ps, ``make spur-frac`` on the pump before
its sources were resized). The narrow end lies under the 2.5 VCO periods
that keep the pump off its kink at 4.8125 GHz.

**Offset width measured before the pump had settled.** The block measure ran
the PFD and pump from rest, and the replica loop and dummy node needed more
than 20 ns (tt) and 25 ns (ss) to settle, so the cycles without the offset
were taken too early. tos read 3% low at tt and 10.6% low at ss (660 and 691 ps
against 681 and 764 ps, block measure on the schematic). The measure starts from
the operating point, and the
loop bench's settled-lag estimate at ss moved from 0.690 to 0.762 ns against
the transistor settling run's 0.753 ns.

**Floating offset code section.** A section of the offset delay line that the
code switches off floats, so the offset depends on its history. From the
operating point it sits near vdd, where the first offset cycle carries 20%
more charge and the settled offset is 1.2% higher than from rest (tt, block
measure on the schematic). The
block measure holds it at 0 V for the operating point, as after power-up. The
cell itself still lets it float.

**Charge measurements that depend on history.** A cycle's charge depends on
the phases before it by 0.01 to 0.1 fC through the offset delay line.
Changing the warm-up of the charge-against-phase grid moved ``ibs_dbc`` by
0.4 dB at tt and 0.7 dB at ff, and dropping one inner grid point moved it by
3 to 9 dB at ff, where the margin is 1.2 dB (model bench, with the curve
measured on the pump schematic). The grid keeps every cycle's
history. A fitted or repeated curve would remove the sensitivity.

**Mismatch seeds lost at ff cost a minute each.** Under KLU seeds 3 and 4 of
the pump bench (schematic) failed gmin and source stepping, then spent about 37,000
iterations in ngspice's transient operating point, which failed too, before
the other solver was tried. That fallback is off, and every seed's sweep
starts from the nominal pump's operating point as a nodeset, so each seed
converges in about 30 iterations.

**Spur seed lost with doubled wires.** When the ring's lock vctrl moved by
1 mV (0.3694 to 0.3684 V), seed 4 of the spur bench (schematic) found no
operating point at ff with doubled wires with either solver. A seed whose first run fails retries from the nominal
copy's operating point.

**Step windows that fade in.** Holding the step short only near the PFD's
edges, through a sine into a dummy capacitor switched on around each edge,
stalled the block measure when windows were merged, since a long window's
sine fades in over a tenth of its width, and at ss with 80 ps windows on the
falling edges. Windows stay separate and 200 ps long after every edge, and
the run ends 300 ps past the last edge, since with doubled wires at ss UP and
DN fall 200 ps after the reference edge.

Bias, filter and buffer
-----------------------

**CTAT resistor across the core diode.** It steepened the temperature slope,
since it feeds the logarithmic term. The CTAT share is a separate Vgs/R branch
behind a follower, summed with half the PTAT current.

**Start-up oscillated.** Sensing the diode node with a NOR gate whose trip
point sat near the operating point made a relaxation oscillation with a
114 ns period. The start-up senses a mirrored copy of the core current.

**Start-up formed a ring.** Pulling the PMOS gate down while sensing the same
gate made three inversions in a loop. The start-up injects into the NMOS diode
node instead, gated by en.

**Long channels are not weak here.** An rvt device at l = 200 nm with one fin
still sinks 15 µA. The start-up pull-down is a 500 kΩ resistor.

**Preset window edges off by 18 to 37 mV.** The tap switches dropped voltage and
the follower's replica ran out of headroom. Larger switches, half the replica
density, and edge taps moved outward fixed it.

**Filter leakage of 7.3 nA at ss.** The vmid follower's junction leakage holds
the idle vmid near mid-rail, and lvt preset switches conduct across the
difference. SRAM-threshold preset switches bring it to 0.85 nA, at the cost of
preset settling (80 ns at ss against a 30 ns aim).
