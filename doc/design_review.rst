Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
each working concrete cases through it. A second reading of the plan added
the cases R1 to R5. Every row below names its failing case, how serious it
is, the fix, and the test or run that covers it. The last column says whether
that test or run exists in the project today.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 14 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - The loop gain was short by 2π: Icp·R1·Kvco/N in rad/s was read as the
       crossover in Hz. With 10 µA, 2.5 kΩ, 4.8 GHz/V and N = 19.25 the
       crossover is 1.16 MHz and rows 2, 3 and 4 fail.
     - serious
     - T(s) = (Icp/2π)·Z(s)·(2π·Kvco/s)/N. Icp 40 µA, R1 4.3 kΩ, C1 34 pF,
       C2 1.5 pF give 7.1 to 12.5 MHz and at most 1.8 dB over the spread.
     - ``tests/test_loop.py`` (closed form, 2π case, spread); ``model``
       bench
     - test yes, bench no
   * - 2
     - Band search judged the end bands at vmid. At ss the top band gives
       4.26 GHz at vmid, so 4.8125 GHz fails the search and the pump stays
       off.
     - serious
     - Counts are compared with the full N. A search that ends on an end
       band counts again with vctrl preset to the window's edge.
     - logic bench, range ends at ss and ff; ``sequence`` cold start
     - no
   * - 3
     - Four search decisions left vctrl outside the pump's window (ss,
       3.5 GHz lands at 0.135 V).
     - serious
     - A fifth decision keeps the nearer of the two final bands.
     - logic bench, rounding edges; ``sequence`` prints the lock vctrl
     - no
   * - 4
     - A zero at fc/7 leaves an R1·C1 tail, so a 10% hop at ss settles in
       1.18 to 1.30 µs.
     - serious
     - Zero at fc/6, and gear (Icp ×4, half of R1 shorted) during acquisition
       and for 128 cycles after a hop. The gear legs of the pump and the gear
       switch of the filter are built.
     - ``sequence`` hop at every corner
     - hardware yes, bench no
   * - 5
     - The lock detector missed a loop slipping by less than 3%.
     - serious
     - A cycle-slip detector, and loss of lock at a window off by 2 or more.
     - logic bench, loop 2% off
     - no
   * - 6
     - Rows 2 and 3 read figures that no bench printed.
     - serious
     - Benches are named as the rows read them (``loop`` now; ``ring``,
       ``pump``, ``spur``, ``model``, ``sequence``, ``logic`` and ``flow``
       later).
     - ``signoff run`` (a missing figure fails)
     - yes
   * - 7
     - The 600 ns lock run ended before a 1.52 ns phase step had settled.
     - serious
     - The lock run starts 0.5 ns from the settled phase (tos included),
       runs about 1 µs and prints its step count and CPU time.
     - ``loop`` bench at every corner
     - yes
   * - 8
     - A weak-inversion bias makes Icp·R1 PTAT, and a linear control current
       gives Kvco/f from 1.17 to 0.86 /V, so at ff the bandwidth can fall
       below 6 MHz.
     - serious
     - The bias adds a CTAT share so that Icp·R1 is flat, and the ring keeps
       Kvco/f within ±15%. The linear check uses the measured Kvco.
     - ``model`` bench at the lock point and both window edges
     - no
   * - 9
     - A continuous offset sink puts 21 fC a cycle on C2, a reference spur
       near -27 dBc.
     - serious
     - The offset is a DN pulse of width tos started by the reference edge,
       overlapping the UP pulse.
     - ``cp`` schematic; ``spur`` bench in fractional mode
     - pump yes, bench no
   * - R1
     - N = 15.5 moves P between 12 and 19. A cell bypassed at P = 15 rejoins
       at P = 16 in whatever state it holds, so an output cycle can last 8
       periods instead of 16 and the loop can't hold lock. No run crossed
       7/8 or 15/16.
     - serious
     - Bypassed cells are held in the state that begins a full cycle. The
       ``divider`` bench checks every output period while P alternates
       across 7/8 and 15/16. On transistors, a copy without the hold gave 3
       miscounts a run at every corner (7 to 24 counted as 16, 8 to 16 as 8);
       the divider as built gives none.
     - ``divider`` bench, row ``divider_count``
     - yes
   * - R2
     - In integer mode the edges nearly coincide (about 2 ps apart). Two
       divider edges on either side of their reference edges read as a cycle
       slip, so LOCKED would drop at random in silicon.
     - serious
     - A slip is flagged only when the running difference of reference and
       divider edge counts has moved by two or more.
     - logic bench, integer mode with edges in both orders
     - no (lock detection is not built)
   * - R3
     - Cold start at ss, N = 10.98: the pump first locks in integer mode at
       2.5 GHz, which needs 0.17 V in the chosen band, so frequency lock is
       never seen and the modulator never starts.
     - serious
     - The modulator and the offset start with the full N when the pump is
       enabled in gear, without waiting for integer-mode lock.
     - logic bench; ``sequence`` cold start at N = 10.98, ss
     - no (the sequencer's search path is not built)
   * - R4
     - Band search needs vctrl presets of 0.2 and 0.5 V, but the bias made
       only vmid and no select existed.
     - serious
     - The preset divider in the bias has taps at the window's edges,
       chosen by ``psel_lo`` and ``psel_hi``. The model takes the preset
       voltages measured on the bias.
     - bias schematic; logic bench end-band cases
     - taps yes, logic no
   * - R5
     - Averaging over 16 reference cycles lets the model-agreement row pass
       with a 50% loop-gain error.
     - serious
     - Both runs use the same modulator sequence and are compared cycle by
       cycle, with the vctrl deviation normalised to its peak response.
     - ``loop.model_error_pct``
     - no (the comparison is not built)
