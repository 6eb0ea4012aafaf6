# Integer-mode jitter at ss (row jitter_int), at most 5 ps rms from 10 kHz to 100 MHz

Every figure here is an estimate from simulated device noise: the ring's
phase noise from its impulse sensitivity function and .noise at bias points
of its cycle (`model/ring_noise.py`), the other sources from .noise
(`model/block_noise.py`), combined in the model bench's noise budget.

Starting point. The model bench at ss (`signoff sim signoff/tupelo.toml model
--corner ss`, commit 3fa1e34, schematic netlists) gives 15.16 ps, 15.13 ps of
it from the ring (filter 0.77, pump 0.46, reference 0.01, divider 0.02 ps),
and 14.34 ps with wire loads doubled. The free-running ring reads L(1 MHz)
-65.1 dBc/Hz at ss. Almost all of it is white noise of the bias's
beta-multiplier core (N18, N12, N11, N17, R1, N10), which reaches all three
stages at once through vbn_ring and vbp_ring, mirrored about 13:1 into each
stage's fixed share; the tuning diode follows at -79 dBc/Hz and the three
stages alone give -79.5 dBc/Hz (2.8 ps through the loop).

Attempt 1. Inside the ring, local 40 uA diodes copy the bias voltages and
feed the fixed-share gates through 4 MOhm and 6 pF (a 6.6 kHz corner), with a
transmission gate across each resistor that is closed while pump_en is low,
so that start-up and band search see an unfiltered bias. The tuning diodes
were scaled to carry 32/14 of a stage's tuning share. ring_noise at ss:
L(1 MHz) -79.0 dBc/Hz; model bench at ss: 3.28 ps (ring 3.16 ps), 3.18 ps
with doubled wires; the ring bench rows and kvco_ratio held at tt, ss and ff.
A first try with 50 MOhm and 2 pF failed, because the mirror gates leak
about 0.25 nA at 125 C and put 11.7 mV on the filtered node (3% of frequency
at ss). The loop bench at tt (`signoff sim signoff/tupelo.toml loop --corner
tt` on that design) then failed: the filter capacitors charge through the
bypass far slower than the bench's start, so when the pump started at 51 ns
the ring ran at 3.1 GHz instead of 4.8 GHz and the loop slipped cycles ("no
edge within 2 ns"). The change was taken out; the diff is kept outside the
project. Next: a capacitor of 1 to 2 pF (corner 20 to 40 kHz, still far below
the loop's bandwidth) so that the bypassed node settles within about 20 ns,
checked on the loop bench's start and on the override path's 16-cycle bias
wait, at the cost of more resistor noise at 1 MHz.
