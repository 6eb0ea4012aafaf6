# tupelo-tile

tupelo-tile is a fractional-N clock generator IP for the per-tile clocks of a
many-core accelerator, designed on the ASAP7 FinFET kit. It multiplies a
250 MHz reference to any frequency from 2.5 to 5.0 GHz. A third-order MASH
1-1-1 modulator dithers the divide value in steps of 250 MHz / 2^16, and an
integer mode holds it at zero. The loop is a charge-pump PLL with a
three-stage current-starved ring whose coarse frequency comes from a 4-bit
capacitor bank and whose fine frequency is near-linear in vctrl. In
fractional mode the pump adds a fixed DN pulse at each reference edge, so the
loop settles with UP pulses of that width and the pump never works across the
point where UP and DN swap. That keeps pump mismatch from folding the
modulator's shaped noise back into the band.

The supply is 0.7 V ±5% over -40 to 125 °C. This is a pre-layout design on
predictive models. At start-up the logic finds the band itself, presets the
filter, locks in gear and reports LOCKED.

## Block diagram

```
            +-------+  up/dn  +------+ ipump +--------+ vctrl +------------------+  ckp/ckn  +--------+
 ref_in --->|  pfd  |-------->|  cp  |------>|   lf   |------>| ring (4-bit bank)|---------->| clkbuf |--> clk_out (20 fF)
            +-------+         +------+       +--------+       +------------------+     |     +--------+
              ^  ^ en         ofs, gear ^    gear, preset ^          ^ band[3:0]       |
              |  |  div_out    +----------------------------------------------+   +-----------+
              |  +-------------|  logic: sequencer, band search, lock detect,  |<--|  divider  |
              +----------------|  registers, MASH 1-1-1 (d_cosim in sim)      |-->|  7 to 24  |
                               +----------------------------------------------+ P +-----------+
  bias (beta multiplier) feeds cp, ring and the vmid and window-edge presets
```

## Results

Every figure comes from the schematic netlists (estimated wire loads on every
local net, no layout) or from the behavioural model fitted to them at the same
corner, as the Source column says. The figures are those of the `signoff run`
of commit 44e031d, made from a clean clone by `.ci/run` on this machine (8
cores), which writes the whole table of every row at every corner to
`build/signoff/tupelo/spec/table.md`. The doubled-wire column names its worst
corner.

| Row | Limit | tt | ss | ff | Worst, wires doubled | Run | Source |
|---|---|---|---|---|---|---|---|
| 1. Range, lowest band at 0.2 V | at most 2.5 GHz | 1.381 | 1.084 | 1.935 | 1.930 (ff) | `ring` | schematic |
| 1. Range, highest band at 0.5 V | at least 5.0 GHz | 7.838 | 7.007 | 8.861 | 6.622 (ss) | `ring` | schematic |
| 1. Band overlap | at least 10% | 39.6 | 19.5 | 62.2 | 22.3 (ss) | `ring` | schematic |
| Kvco/f, largest over smallest along the window (project row) | at most 1.4 | 1.213 | 1.299 | 1.185 | 1.297 (ss) | `ring` | schematic |
| 2. Cold start to LOCKED, band search included | at most 5 µs | 2.949 | 2.953 | 2.949 | 2.953 (ss, ff) | `sequence` | model |
| 3. 10% hop within one band, to 100 ppm | at most 1 µs | 0.397 | 0.498 | 0.526 | 0.674 (ss) | `sequence` | model |
| 4. Bandwidth at the lock point | 6 to 14 MHz | 9.77 | 8.28 | 10.65 | 8.21 (ss) | `model` | model (measured Kvco, Icp, R, C) |
| 4. Bandwidth over the lock band's window (project rows) | 6 to 14 MHz | 6.87 to 9.90 | 6.64 to 8.51 | 7.01 to 10.77 | 6.36 (ss) | `model` | model (measured Kvco, Icp, R, C) |
| 4. Peaking at the lock point | at most 2 dB | 1.07 | 0.95 | 1.37 | 1.38 (ff) | `model` | model (measured Kvco, Icp, R, C) |
| 8. Power at 4.8125 GHz | at most 20 mW | 0.508 | | | 0.527 (tt) | `loop`, twin of the transistor run | schematic |
| Lock, mean frequency error over 64 cycles | at most 100 ppm | 6.84 | 3.32 | 7.74 | 5.47 (tt) | `loop`, settling run | model fitted at the corner |
| Divider periods off the P sequence (project row) | 0 | 0 | 0 | 0 | 0 (tt) | `loop`, transistor run | schematic |
| Cycles corrected with the wrong sign (project row) | 0 | 0 | 0 | 0 | 0 (tt) | `loop`, transistor run and twin | schematic |
| Achieved phase step (project row) | 0.08 to 0.12 ns | 0.1002 | 0.0998 | 0.0999 | 0.0999 (tt) | `loop`, transistor run and twin | schematic |
| Model against transistors on the phase step | at most 20% | 4.91 | 3.95 | 6.07 | 4.77 (tt) | `loop`, model replay | model and schematic |
| Logic bench failures | 0 | 0 of 26 | | | | `logic`, run once | RTL and model |
| Logic outputs unknown after reset | 0 | 0 | | | | `logic`, Icarus | RTL |
| Divider counts across 7/8 and 15/16 (project row) | 0 | 0 | 0 | 0 | | `divider` | schematic |

Every row in the table is met. The loop bench runs at tt, ss, ff and at tt
with doubled wires. At ff its transistor runs take 90 steps a VCO period,
because at 60 a Newton step inside the FinFET models ended in NaN and the run
stopped (`runs/attempts/lock.md`). The sign check judges the cycles from the
step until the differenced lag falls below 2.5 ps.

Rows not in the table (jitter, reference spur, pump mismatch, the logic's
flow) are not built yet and stand in `signoff/pending` with their reasons, as
does every other open item.

The lock rows use the specification's two-run form at every corner, because
the whole transistor loop costs about 5 CPU-seconds a nanosecond. The settling
run has the ring and divider behavioural, fitted to the ring bench at that
corner, and the PFD, pump and bias of the model with parameters measured on
their transistors at that corner; it starts 0.5 ns from the settled phase and
runs 2 µs. The transistor run has every block on transistors, starts in lock,
moves the reference by 0.1 ns at cycle 4 and runs 16 reference cycles beside a
twin without the step; its checks are taken on the difference of the two.

The ring's tuning curves at tt, ss and ff (schematic, made by
`python3 model/ring.py --plot-tables` from three `model/ring.py --bench
--table` runs):

![Ring tuning curves at tt, ss and ff](doc/plots/tuning.png)

The whole loop on transistors at tt (schematic), made by `make loop-full` at
commit a297405 and recorded in `runs/loop_tt.txt`: from the preset, 0.513 ns
off the settled phase, the mean divider lag settles within 20 ps in 212 ns,
and over the last 64 cycles the frequency is 11.5 ppm low, with no divider
count error in 383 periods and 0.507 mW drawn (591,387 time steps, 9005
CPU-seconds):

![Whole loop on transistors at tt](doc/plots/lock_tt.png)

The loop bench at tt, made by `make loop`: the settling run (model fitted at
tt) and the transistor run's response to the 0.1 ns phase step, taken on the
difference from its twin, with the model's replay beside it:

![Loop bench at tt](doc/plots/loop_tt.png)

## Using it

Two commands do all the set-up on a fresh machine of this kind (the EDA tools
come with the machine image; `make` creates a Python venv in `build/`):

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs the loop bench at the typical corner in its two-run form (fractional N = 19.25), writing `doc/plots/loop_tt.png` |
| `make test` | builds everything, runs the pytest suite beside `signoff run signoff/tupelo.toml`, and prints each bench's CPU time and `signoff/pending` (this is what `.ci/run` calls) |

The project needs the `signoff` command of this machine. It is the project's
sign-off: only a last line of `SIGNOFF PASS` means signed off. While rows of
the specification are still open, the run ends in `SIGNOFF OPEN` and every
open item stands in `signoff/pending` with its reason.

The clean-clone run of `.ci/run` named above took 50 minutes on this
machine's 8 cores, over the 30 to 40 minutes aimed at, with two other ngspice
runs sharing the cores for its first 35 minutes. Every bench prints its CPU
time (`cpu_s`), and `make test` lists them. In that run the loop bench cost
1610 to 2260 CPU-seconds a corner (its transistor pre-run, the step run and
its twin, 34 minutes of wall time at ff), the sequence bench
530 to 630, the ring bench 185 to 365, the logic bench 1054 and the model bench
about 60.

Other targets: `make loop-full` (the whole transistor loop at tt for 1.5 µs
from the preset with a 0.5 ns phase step, about 2.6 hours of one core; it
writes `runs/loop_tt.txt` and `doc/plots/lock_tt.png` and gates nothing),
`make netlist` (xschem leaf cells to `build/netlist/`, with the estimated wire
load on every local net), `make rtl` (Icarus builds of the logic for
`d_cosim`), `make va` (the model's Verilog-A VCO), `make schematics`
(regenerates the leaf-cell schematics from `analog/draw/`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | leaf cells as xschem schematics, `pll.spice` (the loop above them), project FinFET symbols |
| `rtl/` | SystemVerilog logic: modulator, registers, sequencer with band search and lock detection, and the `d_cosim` wrapper |
| `model/` | bench scripts (`run.py`, `ring.py`, `loop_bench.py`, `linear_bench.py`, `sequence.py`, `logic_bench.py`, `divider_bench.py`), the behavioural model (`behavioural.py`, `blocks.py`, `va/`) and measurements |
| `signoff/` | the locked limits, the project configuration and the pending list |
| `tests/` | pytest tests, with the project's own test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, plots |
| `runs/` | recorded runs and, in `runs/attempts/`, attempts at limits still missed |
