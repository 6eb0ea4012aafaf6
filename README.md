# tupelo-tile

tupelo-tile is a fractional-N clock generator IP for the per-tile clocks of a
many-core accelerator, designed on the ASAP7 FinFET kit. It multiplies a
250 MHz reference to any frequency from 2.5 to 5.0 GHz. A third-order MASH
1-1-1 modulator dithers the divide value in steps of 250 MHz / 2^16, and an
integer mode holds it at zero. The loop is a charge-pump PLL with a
three-stage current-starved ring whose coarse frequency comes from a 4-bit
capacitor bank. In fractional mode the pump adds a fixed DN pulse at each
reference edge, so the loop settles with UP pulses of that width and the
pump never works across the point where UP and DN swap. That keeps pump
mismatch from folding the modulator's shaped noise back into the band.

The supply is 0.7 V ±5% over -40 to 125 °C. This is a pre-layout design on
predictive models.

## Block diagram

```
            +-------+  up/dn  +------+ ipump +--------+ vctrl +------------------+  ckp/ckn  +--------+
 ref_in --->|  pfd  |-------->|  cp  |------>|   lf   |------>| ring (4-bit bank)|---------->| clkbuf |--> clk_out (20 fF)
            +-------+         +------+       +--------+       +------------------+     |     +--------+
                ^             ofs, gear ^    gear, preset ^          ^ band[3:0]       |
                |  div_out     +----------------------------------------------+   +-----------+
                +--------------|  logic: sequencer, registers, MASH 1-1-1     |<--|  divider  |
                               |  (band search, lock detect to come)          |-->|  7 to 24  |
                               +----------------------------------------------+ P +-----------+
  bias (beta multiplier) feeds cp, ring and the vmid preset
```

## Results

Figures from the schematic netlists (estimated wire loads, no layout), at
the typical corner unless noted. Each names the run that made it. The full
table of every row at every corner is written by `signoff run` to
`build/signoff/tupelo/spec/table.md`.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| 1. Range, lowest band at 0.2 V | at most 2.5 GHz | 1.364 (tt), 0.799 (ss), 2.385 (ff) GHz | `ring` bench | schematic |
| 1. Range, highest band at 0.5 V | at least 5.0 GHz | 7.353 (tt), 5.464 (ss), 9.454 (ff) GHz | `ring` bench | schematic |
| 1. Band overlap | at least 10% | 53.3 (tt), 24.6 (ss), 76.1 (ff) % | `ring` bench | schematic |
| Lock on transistors, tt | at most 100 ppm | -28.4 ppm (ss 328 ppm, tt with wires doubled 214 ppm) | `loop` bench in `signoff run`, 0.5 µs of closed loop | schematic |
| 8. Power at 4.8125 GHz, tt | at most 20 mW | 0.803 mW (0.821 with wires doubled) | `loop` bench in `signoff run` | schematic |
| Divider counts across 7/8 and 15/16 | 0 miscounts | 0 at tt, ss and ff | `divider` bench | schematic |
| Logic outputs unknown after reset | 0 | 0 | `logic` bench (Icarus) | RTL |
| 2 to 7, model agreement, lock at every corner, logic bench, flow | | not built yet | see `signoff/pending` | |

The lock run starts from the band and vctrl that its own ring sweep finds
(band 13, 0.378 V at tt), presets vctrl and vc1 there, and starts the
reference 0.5 ns away from the settled phase, with tos included. An earlier
run with 0.4 µs of closed loop (736 FinFETs, before the divider and pump were
trimmed) still read 543 ppm: the pump's enable then gated its source bias,
which settled in 20 to 40 ns with DN ahead of UP, and the loop spent its first
100 ns recovering from the dip. That run took 3888 CPU seconds for 170,523
time steps, about 23 ms a step. The pump now steers both currents to its dummy
branch while disabled, with its sources always biased, and the CI run at tt
(464 FinFETs) took 2922 CPU seconds for 205,655 time steps. Its phase step at
loop closure came out at 0.18 ns rather than 0.5 ns, because the bench
extrapolates the divider edges across the modulator's wander. At ff the run
aborts 2 ns after the reference is moved; both are in `signoff/pending`.

Plots: `doc/plots/tuning_tt.png` shows the ring's 16 tuning curves on the
schematic at tt, made by `python3 model/ring.py --corner tt --vctrl 0.2 0.25
0.3 0.35 0.4 0.45 0.5 --plot doc/plots/tuning_tt.png`. `make loop` writes the
lock transient to `doc/plots/lock_tt.png`; no such run has been committed yet.

A transistor lock run takes more than 30 minutes a corner, so CI's run has
0.5 µs of closed loop and `make loop` has 1 µs at tt; both facts stand in
`signoff/pending`.


## Using it

Two commands do all the set-up on a fresh machine of this kind (the EDA tools
come with the machine image; `make` creates a Python venv in `build/`):

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs the closed loop on transistors at the typical corner, fractional N = 19.25, writing `doc/plots/lock_tt.png` |
| `make test` | builds everything, runs the pytest suite and `signoff run signoff/tupelo.toml`, and prints `signoff/pending` (this is what `.ci/run` calls) |

The project needs the `signoff` command of this machine. It is the project's
sign-off: only a last line of `SIGNOFF PASS` means signed off. While rows of
the specification are still open, the run ends in `SIGNOFF OPEN` and every
open item stands in `signoff/pending` with its reason.

Other targets: `make netlist` (xschem leaf cells to `build/netlist/`, with the
estimated wire load on every local net), `make rtl` (Icarus builds of the
logic for `d_cosim`), `make va` (the model's Verilog-A ring), `make schematics`
(regenerates the leaf-cell schematics from `analog/draw/`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | leaf cells as xschem schematics, `pll.spice` (the loop above them), project FinFET symbols |
| `rtl/` | SystemVerilog logic: modulator, registers, sequencer, and the `d_cosim` wrapper |
| `model/` | bench scripts (`run.py`, `ring.py`, `divider_bench.py`), the behavioural loop, the linear loop model and measurements |
| `signoff/` | the locked limits, the project configuration and the pending list |
| `tests/` | pytest tests, with the project's own test inputs in `tests/cases/` |
| `doc/` | design review table, design failures, plots |
| `runs/attempts/` | recorded attempts at limits still missed |
