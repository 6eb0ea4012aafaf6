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

**Dither at the last stage.** Dither added at stage 3 left the sequence at
NFRAC = 16384 periodic, with no low-frequency spectrum to fit. It is added at
stage 1.

Model
-----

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
