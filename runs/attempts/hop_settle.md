# 10% hop settles to 100 ppm within 1 us (row hop_settle), model

Attempt 1. `sequence` bench (model fitted at each corner, bias stand-in,
behavioural PFD and pump measured on their transistors), cold start at
N = 19.25, then a 10% hop down within the lock band, written through the host
port with gear on for 128 cycles. Settling is the time after the write from
which the frequency from the accumulated VCO phase, averaged over 64
reference cycles, stays within 100 ppm. ss 0.869 us (met), tt 1.094 us and ff 1.153 us (missed); with wires
doubled tt 0.909 us and ss 0.921 us (met) and ff 1.237 us (missed), in the
clean-clone `signoff run` of commit fce21dc. In lock the
64-cycle mean wanders 80 to 105 ppm in fractional mode, so the last crossing
of 100 ppm comes late and the figure is set by that wander rather than by the
loop's settling. `signoff sim signoff/tupelo.toml sequence` at ss and ff,
`model/run.py sequence --corner tt`.

Attempt 2. The wander of attempt 1 is phase noise rather than a frequency
error. In fractional mode the modulator moves the VCO phase at the reference
edges by 5.1 ps rms in the model at tt, and 98% of that power lies above
10 MHz, where the loop does not follow it. A flat 64-cycle mean of the
frequency is the phase difference of two instants, so it reads this noise in
full: locked at N = 17.5 in the model at tt it reads 28 ppm rms and 85 ppm at
worst, and locked at N = 19 in integer mode 0.0 ppm. A linear loop simulation
of the pump, filter and VCO at tt, driven by the modulator's own P sequence
(outside the benches), agrees with 5.0 ps and 27 ppm rms. The measure now
weights the frequency by a triangle over the same 64 cycles, which is the mean
phase over the second half of the window less that over the first. Each end
is then averaged over 32 cycles, and the same fractional lock reads 4 ppm rms
and 10 ppm at worst. The average N of the model's divider leaves out the
dither's mean of half an LSB, which only moves its accumulated error by under
5e-7 of a divided period a cycle, because every divided period is exactly P
VCO cycles. On the waveforms of attempt 1 at tt the new measure reads
0.852 us against 1.094 us. hop_settle_us: tt 0.852, ss 0.813 and ff 0.809 us,
and with wires doubled tt 0.846, ss 0.835 and ff 0.810 us, all met, from
`signoff sim signoff/tupelo.toml sequence --corner CORNER` for tt, ss and ff,
each of which runs the doubled-wire row too (model).

Attempt 3, tried and not kept. What sets the figure now is the release of
gear 128 cycles after the hop. The offset pulse sinks the normal DN current
in gear too, so in gear the divider lags the reference by about a quarter of
tos, and at the release the lag grows back to tos, a phase step of 0.51 ns at
tt. The loop pays for it with a dip of 2200 to 2800 ppm 500 to 600 ns after
the hop and reaches 100 ppm some 330 ns later. Releasing gear 64 cycles after
a hop, while the hop's own transient is still large, gave tt 0.426 us, ss
0.756 us and ff 0.551 us (the bench's decks at each corner with only that
change in the logic, model). The logic was left as it is, because the cause
lies in the pump. An offset sink that steps up with gear keeps the lock phase
across gear, and the linear loop simulation then settles in 0.36 us (tt),
0.47 us (ss) and 0.25 us (ff) with 128 cycles of gear, against 0.43, 0.71 and
0.25 us with 64. The bench's decks with the model's offset sinking the DN
current in gear for the same tos (Blocks.tos_gear equal to tos, ahead of a
measurement of such a pump) read tt 0.397 us, ss 0.490 us and ff 0.288 us
(model).

Attempt 4, kept. The pump's offset has a gear leg of its own (11 units beside
the gear leg's 12), so it sinks with DN in gear and the loop locks at the same
phase in and out of gear. On the transistors at tt the offset charge in gear
over the gear DN current reads 680 ps against 679 ps without gear
(`tests/test_pump_gear.py`). The model takes the offset width in gear from
the same measurement at each corner (`blocks.measure`, Blocks.tos_gear), and
the measure is the triangle-weighted one of attempt 2. hop_settle_us: tt
0.397, ss 0.498 and ff 0.526 us, with cold start at 2.949, 2.953 and 2.949 us,
from `model/run.py sequence --corner CORNER` at tt, ss and ff (model). At ss
the bench's hop goes from 4.974 to 4.522 GHz, because no 10% hop from
4.8125 GHz stays inside the lock band's window there.
