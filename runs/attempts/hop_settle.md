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
