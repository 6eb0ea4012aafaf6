Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
each working concrete cases through it. A second reading of the plan added the
cases R1 to R5. Rows 10 to 19 came from reading and rerunning the first loop
and from a review of the changed plan. Rows P1 to P4 came from the project's
own runs (the hop runs of the model, the noise budget and the pump bench).
Rows 20 to 34 came from a review of the loop over its corners, made by
rerunning it from a clean clone and reading its netlists, logic and benches,
and row 35 from runs of what three statements of the documents describe.
Every row below names its failing case, how serious it is, the fix, and the
test or run that covers it. The last column says whether that test or run
exists in the project today.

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
     - yes
   * - 2
     - Band search judged the end bands at vmid. At ss the top band gives
       4.26 GHz at vmid, so 4.8125 GHz fails the search and the pump stays
       off.
     - serious
     - Counts are compared with the full N. A search that ends on an end
       band counts again with vctrl preset to the window's edge.
     - logic bench, range ends at ss and ff; ``sequence`` cold start
     - yes
   * - 3
     - Four search decisions left vctrl outside the pump's window (ss,
       3.5 GHz lands at 0.135 V).
     - serious
     - A fifth decision keeps the nearer of the two final bands.
     - logic bench, rounding edges; ``sequence`` prints the lock vctrl
     - yes
   * - 4
     - A zero at fc/7 leaves an R1·C1 tail, so a 10% hop at ss settles in
       1.18 to 1.30 µs.
     - serious
     - Zero at fc/6, and gear (Icp ×4, half of R1 shorted) during acquisition
       and for 128 cycles after a hop. The gear legs of the pump and the gear
       switch of the filter are built.
     - ``sequence`` hop at every corner
     - yes
   * - 5
     - The lock detector missed a loop slipping by less than 3%.
     - serious
     - A cycle-slip detector, and loss of lock at a window off by 2 or more.
     - logic bench, loop 2% off
     - yes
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
     - yes
   * - 9
     - A continuous offset sink puts 21 fC a cycle on C2, a reference spur
       near -27 dBc.
     - serious
     - The offset is a DN pulse of width tos started by the reference edge,
       overlapping the UP pulse.
     - ``cp`` schematic; ``spur`` bench in fractional mode
     - yes (``make spur-frac``)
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
     - yes
   * - R3
     - Cold start at ss, N = 10.98: the pump first locks in integer mode at
       2.5 GHz, which needs 0.17 V in the chosen band, so frequency lock is
       never seen and the modulator never starts.
     - serious
     - The modulator and the offset start with the full N when the pump is
       enabled in gear, without waiting for integer-mode lock.
     - logic bench; ``sequence`` cold start at N = 10.98, ss
     - yes
   * - R4
     - Band search needs vctrl presets of 0.2 and 0.5 V, but the bias made
       only vmid and no select existed.
     - serious
     - The preset divider in the bias has taps at the window's edges,
       chosen by ``psel_lo`` and ``psel_hi``. The model takes the preset
       voltages measured on the bias.
     - bias schematic; logic bench end-band cases
     - yes
   * - R5
     - Averaging over 16 reference cycles lets the model-agreement row pass
       with a 50% loop-gain error.
     - serious
     - Both runs use the same modulator sequence and are compared cycle by
       cycle, with the vctrl deviation normalised to its peak response.
     - ``loop.model_error_pct``
     - yes
   * - 10
     - The ring's tuning was S-shaped because vctrl drove the footer gate
       directly and the bias outputs for the ring drove nothing. Along the
       top band at tt Kvco/f ran from 0.45 to 1.6 /V, and with the plan's
       filter the bandwidth came out at 15.5 MHz at tt and 19.7 MHz at ff.
     - serious
     - The starving current is a fixed share mirrored from ``vbn_ring`` plus
       a share from a degenerated transconductor driven by vctrl. Icp, R1,
       C1 and C2 are set from the measured Kvco.
     - ``ring.kvco_ratio`` (project row); ``model`` bench bandwidth at the
       lock point and over the window
     - yes
   * - 11
     - A transistor lock run costs about 14 ms a time step, so CI's 0.5 µs
       run left ss at 328 ppm and put the loop run on CI's critical path.
     - serious
     - The lock rows use the two-run form at every corner. The settling run
       has the bias, PFD, pump and filter on transistors and only the ring
       and divider behavioural, fitted at that corner. It starts from the
       preset band and vctrl with the reference 0.5 ns from the settled
       phase, runs 0.6 µs, and reads the signed frequency error of the
       behavioural VCO's clock edges over its last 64 reference cycles. The
       transistor run has every block on transistors, starts near lock and
       runs 10 reference cycles with a 0.1 ns phase step at cycle 2, beside
       a twin without it. The whole transistor loop at tt is
       ``make loop-full``, recorded in ``runs/loop_tt.txt``.
     - ``loop`` bench at every corner; rows ``count_errors`` and
       ``wrong_sign_cycles``
     - yes; the whole transistor loop at tt is recorded once
       (``runs/loop_tt.txt``)
   * - 12
     - The phase step was placed by moving the reference with ``alter`` in
       mid-run. At ff the run aborted 2 ns later, and elsewhere the step came
       out at 0.18 to 1.12 ns against 0.5 ns.
     - serious
     - The reference is fixed before the run starts, and the bench prints
       the achieved step, which must lie within ±20% of 0.1 ns.
     - ``loop.phase_step_ns`` (project row ``phase_step``) at ff and every
       other corner
     - yes
   * - 13
     - vmid settles in about 80 ns at ss, while each search decision waited
       32 ns, so the first decisions counted with vctrl still moving.
     - serious
     - The preset wait is sized from the settling time measured on the bias
       and filter at ss, with margin.
     - ``model/preset_settle.py`` (``runs/preset_settle.txt``);
       ``sequence`` cold start at ss with the lock vctrl printed
     - yes
   * - 14
     - Affine tuning makes Kvco/f fall as 1/f, so holding it within ±15% of
       its mid-window value limits a band to a 26% span, and the top band
       would reach only 4.85 GHz at ss.
     - serious
     - The bound is the loop's: the largest over the smallest Kvco/f along
       the window is at most 1.4 in every band, and Kvco/f at 0.35 V is
       within ±15% of 1 /V over corners.
     - ``ring.kvco_ratio`` and ``ring.kvco_per_f_035``; ``model`` bench
       rows ``bandwidth_window_min`` and ``bandwidth_window_max``
     - yes; Kvco/f at 0.35 V is 0.845 /V at ss, against the plan's 0.85
   * - 15
     - A behavioural divider that updates its error half a period after the
       rising edge makes false edges in 36 to 65% of cycles near N = 10 and
       11.
     - serious
     - The error is switched at about 0.4 of the divided period, timed by
       the model's own phase, while the divided output is still high.
     - ``tests/test_model_divider.py`` (N = 10.01, 10.99 and 19.25 with
       dither)
     - yes
   * - 16
     - Dividing the whole VCO phase by the average N steps the divided phase
       whenever N changes, by 2 ns in a hop from 19.25 to 17.5.
     - serious
     - The model integrates the divided phase at the rate f/N̄, so a change
       of N̄ changes the rate only.
     - ``tests/test_model_divider.py`` across a change of N
     - yes
   * - 17
     - The modulator moves the pump's net charge by up to ±14 fC a cycle
       against the 0.1 ns step's 4 fC, so a correct loop shows the wrong
       sign in 5 of 12 cycles and the agreement row fails.
     - serious
     - Every 16-cycle case runs with a twin without the step, on transistors
       and in the model, and signs, step and agreement are taken on the
       differences.
     - ``loop.wrong_sign_cycles`` and ``loop.model_error_pct``
     - yes
   * - 18
     - The CPU table did not close: a 16-cycle transistor run costs about 5
       CPU-minutes and its twin as much, and the doubled-wire rows repeat
       every analog bench.
     - serious
     - The ``model`` and ``loop`` benches sweep only their lock band, and
       every bench prints its CPU time.
     - CI's recorded time (at most 40 minutes)
     - CPU time printed; CI over 40 minutes
   * - 19
     - The PFD ran while the pump was off and held the DN branch from its
       history. At ss the loop started with DN high for 3 ns of every cycle,
       vctrl fell by 100 mV and the loop slipped a cycle.
     - serious
     - The PFD is held cleared while the pump is off and released on the
       reference's falling edge. The model's PFD does the same.
     - ``loop`` bench, first enabled cycles' UP and DN widths at every
       corner
     - yes
   * - P1
     - The offset pulse sank the normal DN current in gear too, so the loop
       locked in gear with UP pulses a quarter of the offset width, and the
       release of gear 128 cycles after a hop moved the divider phase by
       about 0.5 ns and the frequency by about 2200 ppm (model, tt).
     - serious
     - An offset gear leg sinks with the gear leg, so the locked UP width is
       the offset width in both modes. The model's offset follows DN in gear.
     - ``tests/test_pump_gear.py`` (offset width in gear within 3% of normal,
       transistors at tt) and ``sequence.hop_settle_us``
     - yes
   * - P2
     - The bias core's white noise reaches all three ring stages at once
       through vbn_ring and vbp_ring. The free-running ring gave
       -65.1 dBc/Hz at 1 MHz at ss, about 13 ps rms through the loop against
       the 5 ps integer-mode jitter limit (``ring_noise``, schematic, an
       estimate from simulated device noise).
     - serious
     - Open. A low-pass on local copies of the bias (4 MΩ and 6 pF, bypassed
       while pump_en is low) gave about -79 dBc/Hz and 3.3 ps at ss, but its
       capacitors did not settle before the pump started in the loop bench,
       and it was taken out (``runs/attempts/jitter_int.md``).
     - ``model/ring_noise.py``; ``model`` bench (jitter_int_ps,
       jitter_int_ring_ps)
     - open
   * - P3
     - The pump's replica was one 10 µA unit and every source a short
       bias-contract unit at a gm/I of 13 to 17 /V, so threshold mismatch
       gave a worst of 30 seeds of 25.2% UP/DN mismatch at tt against the
       5% limit (``pump`` bench, schematic).
     - serious
     - The replica is a 40 µA copy of the main leg, the sources are long
       units (UP 240 nm, 20 fins, DN 306 nm, 24 fins per 10 µA), and the
       replica amplifier has 16 times its area.
     - ``pump`` bench (``mismatch_pct``, 30 seeds, every corner and doubled
       wires); ``tests/faults/replica_length.patch``
     - yes
   * - P4
     - With the offset on, the loop settles with the divider edge where the
       offset pulse ends, and the charge-against-phase curve has a 0.33 fC
       bump there. The modulator sweeps the edge across it, so the folded
       floor rises from -123 to -103.5 dBc/Hz and the worst
       integer-boundary spur from -45.8 to -28.3 dBc at ss (``model``
       bench, model from the curve of the pump before its sources were
       resized).
     - moderate
     - The resized pump (row P3) shrinks the bump, and the worst
       integer-boundary spur reads -40.3 dBc at ss. Keeping the end of the
       offset pulse clear of the divider edge by about ±2.4 VCO periods (a
       shorter, stronger pulse or a separate sink) is the remaining
       candidate.
     - ``model`` bench (``ibs_dbc``, folded floor with and without the
       offset)
     - open
   * - 20
     - A single cycle slip is never flagged. In lock the divider edge stays
       on one side of the reference edge, so one lost divider edge moves the
       running difference of edge counts by 1, which the rule of R2 ignores.
       LOCKED stayed high for 1000 cycles after one dropped edge at N = 19
       and 19.25.
     - serious
     - A slip is seen when the running difference leaves the band it showed
       over the first good window.
     - logic bench: one dropped divider edge at N = 19 and 19.25
     - open
   * - 21
     - LOCKED rises on a loop 1% off, because one count in 64 is 1.56% and
       both 64-cycle windows pass before the difference moves by two.
     - serious
     - LOCKED needs five good 64-cycle windows with no slip (row 31).
     - logic bench: loops 0.5%, 1% and 1.2% off over 1000 cycles
     - open
   * - 22
     - The modulator's P path gives -292 ps of setup slack at ss on a
       1058 ps divider period, through the 16-bit ripple from the
       accumulators to P (synthesis on the kit's cells, ideal clock).
     - serious
     - Pipeline P, which the divider reads late in its cycle, or shorten the
       carry path.
     - flow rows ``flow_setup_slow`` with the divider clock from the ring
       bench's top band at N = 10
     - open
   * - 23
     - The lock rows rested on a settling run with the model's PFD, offset
       one-shot, pump and bias, and read the VCO's phase node.
     - serious
     - The settling run has the bias, PFD, pump and filter on transistors
       (row 11). The VCO module bounds the time step only near the pump's
       events: the reference edge, the divided edge, the PFD's reset after
       the later of the two, the end of the offset pulse and the
       reference's falling edge. The lock figure comes from the module's
       clock edges.
     - ``loop`` bench at every corner (``lock_error_ppm``, rows ``lock``,
       ``lock_tt``, ``lock_2x``)
     - yes
   * - 24
     - Peaking was held only at the lock point. At ff with vctrl at 0.2 V
       the lock band gives 1.84 dB against the 2 dB limit.
     - serious
     - Project rows on the greatest peaking over 0.2 to 0.5 V in the lock
       band, with doubled-wire twins, beside the bandwidth-window rows.
     - ``model`` bench, rows ``peaking_window`` and ``peaking_window_2x``
       (and ``bandwidth_window_min_2x``, ``bandwidth_window_max_2x``)
     - yes
   * - 25
     - The VCO module was one quadratic in vctrl for every band, fitted to
       five points of one band. Its Kvco was 19 to 25% high at 0.2 V and 11
       to 13% high at 0.5 V against seven points of the ring bench.
     - serious
     - Each band holds ln f at the ring bench's seven points, joined by a
       cubic Hermite with the bench's own three-point slopes, limited so
       that the curve keeps rising. The loop bench sweeps its lock band at
       those seven points, and the sequence bench sweeps every band at 0.2,
       0.35 and 0.5 V and the bands that may hold its target at all seven.
     - ``tests/test_vco_fit.py`` (the module's Kvco within 5% of the
       bench's at 0.2, 0.35 and 0.5 V in band 13 and band 0 at tt and ff;
       a fit with twice the slope fails); ``sequence`` and ``loop`` at every
       corner
     - yes
   * - 26
     - The integer jitter misses its limit three times over (15.2 ps at ss
       against 5 ps). Of the bias figure at 1 MHz, 64% comes from the core
       and its CTAT branch, 27% from the output mirrors and 8% from the
       ring's tuning mirror.
     - serious
     - A low-pass on the fixed share's gates inside the ring, bypassed until
       the pump starts, and a larger tuning mirror. The noise report splits
       the ring's noise by node and device.
     - ``model`` bench ``jitter_int`` and ``jitter_int_2x`` at ss
     - open
   * - 27
     - The pump's offset width spreads from 459 to 1089 ps over mismatch
       seeds, because the one-shot's ramp source is one fin, and the narrow
       end is under 2.5 VCO periods at 4.8125 GHz.
     - serious
     - Size the ramp source for matching, or time the offset from the VCO's
       own edges.
     - ``pump`` bench offset width over its seeds; ``make spur-frac``
     - open
   * - 28
     - CI cost 61 minutes on eight cores and 395 CPU-minutes, and a machine
       of two cores could not finish it within two hours. The model took
       about 220 time steps a reference cycle.
     - serious
     - The model steps at its edges (about 98 steps a cycle, from 256,
       ``runs/model_cpu.txt``). The loop bench sweeps its lock band once, its
       transistor runs start near lock and run 10 cycles, and its runs that
       do not depend on each other run side by side. The sequence bench
       sweeps only the points its model needs. Every other bench was then
       cut inside itself (divider, block measures, ring sweeps, logic,
       sequence, pump, spur and model), and the clean-clone run of commit
       4553c57 took 62 minutes and 385 CPU-minutes, where attempt 1 took 79
       and 495. ``make test`` prints every bench run's CPU time and the
       totals.
     - CI's printed CPU table; ``runs/attempts/ci_time.md`` (two attempts)
     - partly: the CPU is still over its aim, and the loop bench's
       transistor runs are over half of it (``signoff/pending``, row
       ``ci_time``)
   * - 29
     - On the override path START goes to RUN without the modulator
       running, and any write of NINT or NFRAC, the same value included,
       clears LOCKED and applies gear.
     - minor
     - START goes through ARM on the override path, a write of the N in
       force changes nothing, and a write of a different N during band
       search restarts it.
     - logic bench cases for each
     - open
   * - 30
     - The CPU budget did not close at the measured rates: the loop bench
       alone would need about 135 CPU-minutes.
     - serious
     - Every run is budgeted at its measured rate (``runs/attempts/ci_time.md``).
     - CI's printed CPU table
     - partly, as row 28
   * - 31
     - A phase check for lock qualification rejects a correctly locked
       fractional loop below about 3 GHz, where the UP pulse runs past the
       reference's falling edge.
     - serious
     - No phase check. LOCKED needs five good 64-cycle windows with no
       slip.
     - logic bench: loops 0.5%, 1% and 1.2% off; fractional lock at
       N = 10.01; ``sequence`` cold start
     - open
   * - 32
     - A write of NINT during band search, held until the search ends,
       becomes a hop onto a band chosen for the old N, and LOCKED never
       rises.
     - serious
     - A write of a different N during band search restarts the search.
     - logic bench: a write of NINT = 10 during the search locks at 2.5 GHz
     - open
   * - 33
     - Near the bottom of the range at ff the transistor run aborted at
       18 ns, because its step bound, 90 points a VCO period, was 4.3 ps
       there, above the 3.5 ps that the FinFET models need at ff.
     - serious
     - The transistor runs' step is 50 points a VCO period and at most
       4.2 ps (2.3 ps at ff). ``make loop-ends`` runs the loop bench near
       both ends of the range at ss and ff.
     - ``make loop-ends`` (``runs/loop_ends.txt``)
     - yes
   * - 34
     - Near the bottom of the range the offset width is a register code that
       the host must choose by frequency (code 01 gives 1.56 VCO periods at
       2.6 GHz). The model took tos at code 01 whatever code was in force,
       and the settling check held every window within 20 ps of the last
       one, so one outlier called a locked loop unsettled.
     - serious
     - The model takes tos measured at the code in force, and the settling
       check compares with a mean over several windows in a band of a tenth
       of a VCO period. The offset that follows the frequency by itself is
       row 27's.
     - ``loop`` bench near both ends of the range (``make loop-ends``);
       ``tests/test_loop_bench.py`` (settling check)
     - partly: the offset width that holds without a code chosen by the
       host is open
   * - 35
     - The documents let the band override start from an uncharged filter
       (UP source off), called the pump's miss at ss -40 °C a solver
       failure, and left the hop's measure unstated.
     - minor
     - Datasheet, pending row ``crossings`` and README corrected.
     - the documents
     - yes
