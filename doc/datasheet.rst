tupelo-tile datasheet
=====================

tupelo-tile takes a 250 MHz reference and makes a tile clock from 2.5 to
5.0 GHz. The divide value is N = NINT + NFRAC/2^16, with NINT from 10 to 20.
In fractional mode a MASH 1-1-1 modulator dithers the instantaneous divide
value between NINT - 3 and NINT + 4, and the pump's offset pulse keeps the
phase detector away from the point where UP and DN swap. In integer mode the
modulator is held at zero and the offset is off.

Every figure below names the run that made it. "Schematic" means the xschem
netlists with estimated wire loads, simulated in ngspice with the kit's
BSIM-CMG models. Nothing here comes from an extracted layout, since the IP
has none yet.

Ports
-----

The analog top is ``tupelo_pll`` in ``analog/pll.spice``. Logic controls
arrive at 0 or vdd and enter each block through an inverter of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V ±5%
   * - ref_in
     - in
     - 250 MHz reference
   * - clk_out
     - out
     - tile clock, drives 20 fF
   * - div_out
     - out
     - divider output, at the reference rate, to the logic
   * - vctrl, vc1
     - analog
     - loop filter nodes, for test and preset
   * - p0 to p4
     - in
     - instantaneous divide value P, 7 to 24
   * - b0 to b3
     - in
     - ring band, 15 is the highest frequency
   * - enable
     - in
     - bias and ring on
   * - pump_en, gear, ofs, os0, os1
     - in
     - pump on, gear (4× current, half R1), offset pulse on, offset width code
   * - preset, psel_lo, psel_hi
     - in
     - tie vctrl and vc1 to vdd/2, or to the window's low or high edge

Registers
---------

The registers sit on the reference clock and are written through a
synchronous port (``addr``, ``wdata``, ``write``).

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - [0] enable, [1] fractional, [2] dither, [3] restart (reads 0),
       [4] offset enable, [5] gear enable
   * - 1
     - NINT
     - [4:0] integer part, reset value 19
   * - 2
     - NFRAC
     - [15:0] fraction
   * - 3
     - BAND
     - [3:0] override value, [4] override enable (needs vctrl already
       inside 0.2 to 0.5 V, see Start-up)
   * - 4
     - OFFSET
     - [1:0] pump offset code
   * - 5
     - LOCKCFG
     - [3:0] count tolerance of a lock window, [7:4] good windows before
       LOCKED; reset value 0x21
   * - 6
     - STATUS
     - [0] locked, [1] search_fail, [2] loss_of_lock, [6:3] band,
       [9:7] state (0 off, 1 preset, 2 search, 3 run, 4 start, 5 edge
       recount, 6 search failed, 7 arm)

Start-up
--------

After enable the sequencer waits 16 reference cycles in START for the bias to
settle (the bias starts within 9 ns at every corner). It then presets vctrl
and vc1 to vmid for 48 cycles (192 ns), which covers the preset's settling
into the filter at ss (73 ns from rest, ``runs/preset_settle.txt``).

Band search makes four successive-approximation decisions and a fifth that
keeps whichever of the last two bands counts nearer the target. Each decision
waits 8 cycles and counts divider edges over 64 reference cycles with the
modulator held, against 64·N/NINT. A search that ends on the top or bottom
band short of its target counts once more with vctrl preset to the window's
edge (psel_hi or psel_lo), and sets SEARCH_FAIL only if the target is out of
reach there too. SEARCH_FAIL leaves the pump off.

In ARM the preset still holds while the modulator and the offset start on the
full N. The pump is then enabled in gear (four times the current, half of R1
shorted) for 128 cycles. The offset sinks four times its current in gear as
well, so the loop locks at the same phase in gear and out of it, and the
release of gear disturbs nothing. LOCKED rises after two 64-cycle windows whose count
is within the LOCKCFG tolerance of the expected one with no cycle slip. A slip
counts only when the running difference of reference and divider edges has
moved by two, since the modulator moves single divider edges across
reference edges in fractional mode. A slip or a window off by two or more
clears LOCKED and sets loss_of_lock. A write of new N words (a hop) takes
effect at the next divider cycle with gear for 128 cycles and no new search.

With the band override the sequencer skips the preset and the search and
enables the pump after the bias wait, with the modulator already on the full
N. The override needs vctrl already inside the 0.2 to 0.5 V window, as after
an earlier lock (a restart keeps the filter's charge). From an uncharged
filter, as after power-up, the override flow fails to start. The pump's UP
source is then off, because the replica amplifier that biases it has its NMOS
input at vctrl, which is near 0 V. The default flow, with its preset and
search, is not affected.

Offset width
------------

The offset pulse must be at least 2.5 VCO periods wide: 520 ps at
4.8125 GHz and 1 ns at 2.5 GHz. Widths measured on the pump schematic, with
the pulse started by the rising edge of UP:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - 00
     - 412 ps
     - 438 ps
     - 398 ps
   * - 01
     - 674 ps
     - 735 ps
     - 634 ps
   * - 10
     - 990 ps
     - 1082 ps
     - 931 ps
   * - 11
     - 1236 ps
     - 1363 ps
     - 1148 ps

Code 01 serves 4.8125 GHz at every corner. Near 2.5 GHz code 11 is needed at
tt and ff, and code 10 or 11 at ss.

Block figures
-------------

Figures from each block's own testbench on its schematic, at tt unless noted.
The ring figures come from the ``ring`` bench (``model/ring.py --bench``), the
lock point and the pump currents there from the ``model`` bench, both in the
clean-clone ``signoff run`` of commit 44e031d, and the pump's rows from that
of commit bedf35c, after its sources were resized. The preset settling comes from
``model/preset_settle.py`` at each corner (``runs/preset_settle.txt``). The
bias currents, the filter leakage and the buffer come from block decks run
while those blocks were designed, which are not kept and not part of CI.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - ss
     - ff
   * - ring
     - lowest band at 0.2 V, highest band at 0.5 V
     - 1.381, 7.838 GHz
     - 1.084, 7.007 GHz
     - 1.935, 8.861 GHz
   * - ring
     - largest over smallest Kvco/f along the window, Kvco/f at 0.35 V
     - 1.21, 1.02 /V
     - 1.30, 0.85 /V
     - 1.19, 1.13 /V
   * - ring
     - band and vctrl for 4.8125 GHz, Kvco there
     - 13, 0.342 V, 4.95 GHz/V
     - 14, 0.301 V
     - 11, 0.361 V
   * - ring
     - power at 4.80 GHz (band 13, 0.34 V)
     - 0.270 mW
     -
     -
   * - cp
     - UP and DN current at the lock point (``model`` bench, commit
       bedf35c)
     - 39.3, 39.3 µA at 0.342 V
     - 32.6, 32.6 µA at 0.301 V
     - 50.7, 50.6 µA at 0.361 V
   * - cp
     - UP/DN mismatch over 0.2 to 0.5 V, worst of 30 seeds (``pump`` bench,
       commit bedf35c)
     - 3.10%
     - 3.72%
     - 3.89%
   * - bias
     - unit current, start-up from en, power
     - 10.0 µA, 0.7 ns, 53 µW
     - 8.38 µA, 0.7 ns, 46 µW
     - 12.6 µA, 0.6 ns, 68 µW
   * - bias
     - unit current times rscale (flat within ±1.3%)
     - 10.01 µA
     - 10.06 µA
     - 10.07 µA
   * - bias
     - preset settling into the filter from rest, to the high tap, to the
       low tap (``runs/preset_settle.txt``)
     - 54.3, 32.1, 40.0 ns
     - 73.0, 55.0, 63.1 ns
     - 34.6, 16.4, 21.7 ns
   * - lf
     - preset switch leakage at 0.5 V, 125 °C
     -
     - 0.85 nA
     -
   * - clkbuf
     - rise and fall into 20 fF, duty, power
     - 5.1, 4.5 ps, 50.6%, 0.092 mW
     - 7.5, 6.5 ps, 50.9% (5 GHz)
     - 3.6, 3.3 ps, 50.5% (5 GHz)

Noise and spurs
---------------

Jitter and phase noise are estimates from simulated device noise, made by the
``model`` bench's noise budget at ss (commit bedf35c): the ring's impulse
sensitivity function and .noise of its devices, .noise of the pump, filter,
PFD inputs and divider output, the modulator's shaped quantization noise, and
the folding of that noise by the pump's measured charge-against-phase curve.
Integer-mode jitter from 10 kHz to 100 MHz is 15.2 ps against the 5 ps limit,
nearly all from the ring's bias, and fractional-mode jitter is 15.3 ps
against 20 ps. The worst fractional integer-boundary spur reads -39.9 dBc at
tt, -40.3 dBc at ss and -36.2 dBc at ff (stretch row, -35 dBc). The
integer-mode reference spur (``spur`` bench, transistors, 10 mismatch seeds)
is -82.2 dBc at tt, -74.2 dBc at ss and -76.5 dBc at ff.

The ring's starving current is a fixed share mirrored from the bias plus a
share from a degenerated transconductor driven by vctrl, so its tuning is
close to affine and Kvco/f falls as 1/f along each band
(``doc/plots/tuning.png``). The loop's bandwidth is judged from the measured
Kvco and pump current at every corner by the ``model`` bench.
