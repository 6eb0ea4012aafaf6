// tupelo_logic around a behavioural loop: band search, lock detection, slips and a hop
`timescale 1ps/1fs

module logic_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [2:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        write = 1'b0;
  logic [15:0] rdata;
  logic [4:0]  p;
  logic [3:0]  band;
  logic        enable, pump_en, preset, gear, ofs, psel_lo, psel_hi;
  logic [1:0]  os;
  logic        locked, search_fail, loss_of_lock;
  logic [2:0]  state;

  tupelo_logic dut (.*);

  localparam real REF_PERIOD_PS = 4000.0;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] RUN = 3'd3;
  localparam logic [2:0] FAIL = 3'd6;

  always #(REF_PERIOD_PS / 2) ref_clk = !ref_clk;

  // Behavioural ring: band b runs at 2 GHz · 1.1^b · scale at 0.35 V, and
  // the frequency moves by 100% per volt about that point.
  real scale = 1.0;

  function automatic real ring_hz(input int band_code, input real vctrl);
    return 2.0e9 * scale * (1.1 ** band_code) * (1.0 + (vctrl - 0.35));
  endfunction

  function automatic real preset_volts();
    return psel_hi ? 0.5 : psel_lo ? 0.2 : 0.35;
  endfunction

  // The preset pulls vctrl to its tap with a 20 ns time constant, so it
  // settles to 5 mV from rest in 85 ns, a little slower than the bias and filter at ss
  // (73 ns in runs/preset_settle.txt).
  real vctrl = 0.0;
  always #100 if (preset === 1'b1) vctrl = vctrl + (preset_volts() - vctrl) * (100.0 / 20000.0);

  // every search window must open on a settled preset
  integer unsettled_windows = 0;
  always @(posedge dut.window_count.window)
    if (preset === 1'b1 && (vctrl - preset_volts()) ** 2 > 0.005 ** 2)
      unsettled_windows++;

  // N in force in the modulator
  function automatic real modulator_n();
    return real'(dut.load_active[20:16]) + (dut.load_active[22] ? real'(dut.load_active[15:0]) / 65536.0 : 0.0);
  endfunction

  // Behavioural loop. With the pump off the divider divides the band table's
  // frequency at vctrl by P. With the pump on the loop is taken as locked: the VCO runs
  // at N·fref·(1 + offset), with divider edges placed from the accumulated P,
  // aligned to a reference edge plus phase_ps, and moved by jitter_ps with
  // alternating sign, so that edges fall on both sides of the reference edges.
  real    offset = 0.0;
  real    phase_ps = 0.0;
  real    jitter_ps = 0.0;
  real    next_edge, period;
  integer edge_index;
  logic   aligned = 1'b0;

  initial begin
    forever begin
      if (^{p, band, pump_en, psel_hi, psel_lo} === 1'bx || p == 5'd0) begin
        div_clk = 1'b0;
        #100;
      end else if (pump_en !== 1'b1) begin
        aligned = 1'b0;
        period = real'(p) * 1.0e12 / ring_hz(band, vctrl);
        div_clk = 1'b1;
        #(period / 2.0) div_clk = 1'b0;
        #(period / 2.0);
      end else begin
        if (!aligned) begin
          @(posedge ref_clk);
          next_edge = $realtime + phase_ps;
          edge_index = 0;
          aligned = 1'b1;
        end
        if (next_edge + jitter_ps * ((edge_index % 2) ? 1.0 : -1.0) > $realtime)
          #(next_edge + jitter_ps * ((edge_index % 2) ? 1.0 : -1.0) - $realtime);
        div_clk = 1'b1;
        period = real'(p) * REF_PERIOD_PS / (modulator_n() * (1.0 + offset));
        next_edge = next_edge + period;
        edge_index++;
        #(period / 2.0) div_clk = 1'b0;
      end
    end
  end

  // case bookkeeping
  string  case_name;
  integer case_failed, cases_run, cases_failed;
  string  case_detail;

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = 0;
    case_detail = "";
  endtask

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      if (case_failed == 0)
        case_detail = what;
      case_failed++;
    end
  endtask

  task automatic end_case();
    cases_run++;
    if (case_failed == 0)
      $display("# case %s: passed", case_name);
    else begin
      cases_failed++;
      $display("# case %s: failed (%s)", case_name, case_detail);
    end
  endtask

  // host port
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
  endtask

  // A fresh start from reset with the loop's N and the behavioural ring's scale.
  task automatic cold_start(input real ring_scale, input int nint, input int nfrac, input logic fractional);
    rst_n = 1'b0;
    vctrl = 0.0;
    unsettled_windows = 0;
    scale = ring_scale;
    offset = 0.0;
    phase_ps = fractional ? 500.0 : 0.0;
    jitter_ps = 0.0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    write_register(3'd1, 16'(nint));
    write_register(3'd2, 16'(nfrac));
    // enable, fractional, dither, offset enable, gear enable
    write_register(3'd0, {10'd0, 1'b1, 1'b1, 1'b0, fractional, fractional, 1'b1});
  endtask

  // Waits for the end of band search and returns the cycles it took.
  task automatic wait_search(output int cycles);
    cycles = 0;
    while (!(state == RUN || state == FAIL) && cycles < 2000) begin
      @(negedge ref_clk);
      cycles++;
    end
  endtask

  // The band the search should find: nearest at vmid, from the same table.
  function automatic int nearest_band(input real target_hz);
    int best = 0;
    for (int b = 1; b < 16; b++)
      if ((ring_hz(b, 0.35) - target_hz) ** 2 < (ring_hz(best, 0.35) - target_hz) ** 2)
        best = b;
    return best;
  endfunction

  // Band search ending in RUN on the expected band, with the preset released,
  // no window-edge tap and the pump starting in gear.
  task automatic search_case(input string name, input real ring_scale, input int nint, input int nfrac,
                             input int expected_band);
    int cycles;
    real n;
    begin_case(name);
    n = nint + nfrac / 65536.0;
    cold_start(ring_scale, nint, nfrac, nfrac != 0);
    wait_search(cycles);
    check(state == RUN, $sformatf("ended in state %0d", state));
    check(band == 4'(expected_band), $sformatf("band %0d, expected %0d", band, expected_band));
    check(nearest_band(n * 250.0e6) == expected_band, "expected band is not the nearest at vmid");
    check(pump_en && gear && !preset && !psel_lo && !psel_hi && !search_fail,
          "pump, gear or preset wrong at the end of search");
    check(dut.mash.run == (nfrac != 0), "modulator not on the full N when the pump starts");
    check(unsettled_windows == 0, $sformatf("%0d windows opened before the preset settled", unsettled_windows));
    end_case();
  endtask

  // Search that must end on an end band through the window-edge recount.
  task automatic edge_case(input string name, input real ring_scale, input int nint, input int nfrac,
                           input logic top, input logic reachable);
    int cycles, tap_cycles;
    begin_case(name);
    cold_start(ring_scale, nint, nfrac, nfrac != 0);
    tap_cycles = 0;
    cycles = 0;
    while (!(state == RUN || state == FAIL) && cycles < 2000) begin
      @(negedge ref_clk);
      cycles++;
      if (top ? psel_hi : psel_lo) tap_cycles++;
      check(!(psel_hi && psel_lo), "both taps at once");
      check(!pump_en || state == RUN, "pump on during search");
    end
    check(tap_cycles >= 48 + 8 + 64, $sformatf("window-edge tap held only %0d cycles", tap_cycles));
    check(unsettled_windows == 0, $sformatf("%0d windows opened before the preset settled", unsettled_windows));
    check(band == (top ? 4'd15 : 4'd0), $sformatf("ended on band %0d", band));
    if (reachable) begin
      check(state == RUN && pump_en && !search_fail, "reachable target did not start the pump");
      check(!psel_hi && !psel_lo && !preset, "preset or tap still on in RUN");
    end else begin
      check(state == FAIL && search_fail, "unreachable target did not set SEARCH_FAIL");
      repeat (600) begin
        @(negedge ref_clk);
        check(!pump_en && !gear && search_fail && !locked, "pump or lock came on after SEARCH_FAIL");
      end
      write_register(3'd6, 16'd0);
      @(negedge ref_clk) addr = 3'd6;
      @(negedge ref_clk);
      check(rdata[1] && rdata[9:7] == FAIL, $sformatf("STATUS reads %h", rdata));
    end
    end_case();
  endtask

  // Gear released before lock detection, then LOCKED after two good windows.
  task automatic wait_lock(output int cycles, output int gear_cycles);
    cycles = 0;
    gear_cycles = gear;
    while (!locked && cycles < 3000) begin
      @(negedge ref_clk);
      cycles++;
      if (gear) gear_cycles++;
      check(!(gear && locked), "LOCKED while in gear");
    end
  endtask

  task automatic lock_case();
    int cycles, gear_cycles;
    begin_case("lock_fractional");
    cold_start(1.0, 19, 16384, 1'b1);
    wait_search(cycles);
    wait_lock(cycles, gear_cycles);
    check(locked, "never locked");
    check(gear_cycles == 128, $sformatf("gear on for %0d cycles", gear_cycles));
    check(cycles >= 128 + 2 * 64 && cycles <= 128 + 3 * 80,
          $sformatf("LOCKED after %0d cycles of RUN", cycles));
    repeat (3000) begin
      @(negedge ref_clk);
      check(locked && !loss_of_lock, "lost lock in a locked loop");
    end
    end_case();
  endtask

  task automatic integer_orders_case();
    int cycles, gear_cycles;
    begin_case("integer_edges_both_orders");
    cold_start(1.0, 19, 0, 1'b0);
    jitter_ps = 2.0;
    wait_search(cycles);
    wait_lock(cycles, gear_cycles);
    check(locked, "never locked");
    repeat (4000) begin
      @(negedge ref_clk);
      check(locked && !loss_of_lock, "slip flagged with edges 2 ps either side");
      check(p == 5'd19, "P moved in integer mode");
    end
    end_case();
  endtask

  task automatic offset_start_case();
    int cycles, gear_cycles;
    begin_case("offset_2pct_never_locks");
    cold_start(1.0, 19, 16384, 1'b1);
    offset = 0.02;
    wait_search(cycles);
    wait_lock(cycles, gear_cycles);
    check(!locked, $sformatf("locked after %0d cycles with the loop 2%% off", cycles));
    end_case();
  endtask

  task automatic loss_case();
    int cycles, gear_cycles, lost_after;
    begin_case("loss_of_lock_2pct");
    cold_start(1.0, 19, 16384, 1'b1);
    wait_search(cycles);
    wait_lock(cycles, gear_cycles);
    check(locked && !loss_of_lock, "never locked");
    offset = -0.02;
    lost_after = 0;
    while (locked && lost_after < 1000) begin
      @(negedge ref_clk);
      lost_after++;
    end
    @(negedge ref_clk);
    check(!locked && loss_of_lock, "2% offset not flagged");
    check(lost_after <= 2 * 72, $sformatf("flagged after %0d cycles", lost_after));
    end_case();
  endtask

  task automatic hop_case();
    int cycles, gear_cycles, gear_after, n_applied;
    real p_sum;
    logic [3:0] band_before;
    begin_case("hop");
    cold_start(1.0, 19, 16384, 1'b1);
    wait_search(cycles);
    wait_lock(cycles, gear_cycles);
    check(locked, "never locked");
    repeat (100) @(posedge ref_clk);
    band_before = band;

    fork
      begin
        write_register(3'd1, 16'd17);
        write_register(3'd2, 16'd32768);
      end
      begin
        gear_after = 0;
        n_applied = -1;
        repeat (400) begin
          @(negedge ref_clk);
          if (gear) gear_after++;
          if (n_applied < 0 && dut.load_active[20:16] == 5'd17 && dut.load_active[15:0] == 16'd32768)
            n_applied = gear_after;
          check(state == RUN && !preset && band == band_before && pump_en, "hop left RUN or changed band");
          check(!loss_of_lock, "hop flagged loss of lock");
        end
      end
    join

    check(gear_after >= 128 && gear_after <= 131, $sformatf("gear on for %0d cycles after the hop", gear_after));
    check(n_applied >= 0 && n_applied <= 12, $sformatf("new N in the modulator after %0d cycles", n_applied));
    wait_lock(cycles, gear_cycles);
    check(locked && !loss_of_lock, "no lock after the hop");
    p_sum = 0.0;
    repeat (4096) begin
      @(negedge div_clk);
      p_sum += p;
    end
    check((p_sum / 4096.0 - 17.5) ** 2 < (4.0 / 4096.0) ** 2, $sformatf("mean P %f after the hop", p_sum / 4096.0));
    end_case();
  endtask

  initial begin
    cases_run = 0;
    cases_failed = 0;
    #1000 rst_n = 1'b0;

    // both paths of the last decision, each with both rounding edges of the fifth
    search_case("search_kept_lower_nearer", 1.0, 19, 16384, 9);
    search_case("search_kept_upper_nearer", 1.0, 20, 32768, 10);
    search_case("search_cleared_lower_nearer", 0.9, 19, 0, 10);
    search_case("search_cleared_upper_nearer", 0.9, 20, 0, 11);

    // end bands, reached at the window's edge or not at all
    edge_case("search_top_edge", 0.55, 19, 16384, 1'b1, 1'b1);
    edge_case("search_bottom_edge", 1.3, 10, 0, 1'b0, 1'b1);
    edge_case("search_fail_top", 0.45, 19, 16384, 1'b1, 1'b0);
    edge_case("search_fail_bottom", 1.6, 10, 0, 1'b0, 1'b0);

    lock_case();
    integer_orders_case();
    offset_start_case();
    loss_case();
    hop_case();

    $display("cases = %0d", cases_run);
    $display("failures = %0d", cases_failed);
    $finish;
  end

endmodule
