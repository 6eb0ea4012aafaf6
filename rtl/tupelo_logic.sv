// tupelo-tile control logic
//
// The reference clock runs the registers and a sequencer that waits for the
// bias, presets the loop filter to vmid and picks the band by counting the
// divider over 64-cycle windows: four successive-approximation decisions, a
// fifth that keeps the nearer of the two final bands, and a recount with vctrl
// at the window's edge when the search ends on an end band short of the target.
// The modulator then starts on the full N while the preset still holds, the
// pump starts in gear once the modulator runs, and the lock detector judges
// window counts and watches the edge-count difference for cycle slips. The
// modulator runs on the divider clock and takes its N words through a toggle
// handshake, so a new N takes effect at a divider edge.
module tupelo_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  output logic [4:0]  p,
  output logic [3:0]  band,
  output logic        enable,
  output logic        pump_en,
  output logic        preset,
  output logic        gear,
  output logic        ofs,
  output logic [1:0]  os,
  output logic        psel_lo,
  output logic        psel_hi,

  output logic        locked,
  output logic        search_fail,
  output logic        loss_of_lock,
  output logic [2:0]  state
);

  localparam logic [4:0] NINT_RESET = 5'd19;
  localparam logic [3:0] BAND_START = 4'd8;

  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] RUN    = 3'd3;
  localparam logic [2:0] START  = 3'd4;
  localparam logic [2:0] EDGE   = 3'd5;
  localparam logic [2:0] FAIL   = 3'd6;
  localparam logic [2:0] ARM    = 3'd7;

  // 16 reference cycles (64 ns) cover the bias start-up, 9 ns at the slowest corner
  localparam int BIAS_WAIT = 16;

  // vctrl and vc1 settle to 5 mV through the preset switches in 73 ns from rest
  // and 63 ns between taps at ss (model/preset_settle.py, runs/preset_settle.txt).
  // The preset and the edge recount wait 48 cycles (192 ns), over twice that.
  localparam int PRESET_WAIT = 48;

  localparam int DECISION_WAIT = 8;
  localparam int GEAR_CYCLES = 128;
  localparam int LOCK_COUNT = 64;

  // reset synchronisers
  logic [1:0] ref_reset_sync, div_reset_sync;
  logic       ref_rst_n, div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // registers
  logic        ctrl_enable, ctrl_fractional, ctrl_dither, ctrl_restart;
  logic        ctrl_offset_enable, ctrl_gear_enable;
  logic [4:0]  nint;
  logic [15:0] nfrac;
  logic [3:0]  band_override;
  logic        override;
  logic [1:0]  offset_code;
  logic [15:0] lock_config;
  logic        n_written;

  tupelo_regs #(.NINT_RESET(NINT_RESET)) regs (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .addr         (addr),
    .wdata        (wdata),
    .write        (write),
    .rdata        (rdata),
    .enable       (ctrl_enable),
    .fractional   (ctrl_fractional),
    .dither       (ctrl_dither),
    .restart      (ctrl_restart),
    .offset_enable(ctrl_offset_enable),
    .gear_enable  (ctrl_gear_enable),
    .nint         (nint),
    .nfrac        (nfrac),
    .band_override(band_override),
    .override     (override),
    .offset_code  (offset_code),
    .lock_config  (lock_config),
    .n_written    (n_written),
    .locked       (locked),
    .search_fail  (search_fail),
    .loss_of_lock (loss_of_lock),
    .band         (band),
    .state        (state)
  );

  // divider count over 64 reference cycles
  logic       measure_start, measure_busy, measure_done;
  logic [4:0] measure_wait;
  logic [8:0] measured;

  tupelo_window_count window_count (
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .div_clk    (div_clk),
    .div_rst_n  (div_rst_n),
    .start      (measure_start),
    .wait_cycles(measure_wait),
    .busy       (measure_busy),
    .done       (measure_done),
    .count      (measured)
  );

  // Search error in exact integers. The window should hold 64·N/NINT divider
  // edges, so we compare count·NINT·1024 with NINT·65536 + NFRAC.
  logic        [15:0] nfrac_used;
  logic signed [26:0] search_error;

  assign nfrac_used = ctrl_fractional ? nfrac : 16'd0;
  assign search_error = $signed({3'd0, 24'(measured) * 24'(nint) * 24'd1024})
                      - $signed({3'd0, 24'(nint) * 24'd65536 + 24'(nfrac_used)});

  function automatic logic signed [26:0] magnitude(input logic signed [26:0] value);
    return value < 0 ? -value : value;
  endfunction

  // band search registers
  // code is the highest band counted at or below the target so far, and
  // error_low and error_high hold the errors of code and code + 1.
  logic [2:0]  decision;
  logic [3:0]  code, trial, chosen;
  logic signed [26:0] error_low, error_high, chosen_error;
  logic        high_counted, resolve, edge_high;
  logic [7:0]  timer;

  assign chosen = high_counted && magnitude(error_high) < magnitude(error_low) ? code + 4'd1 : code;
  assign chosen_error = chosen == code ? error_low : error_high;

  // sequencer
  logic [2:0] state_next;
  logic       to_edge, edge_reached, edge_measured, modulator_ready;

  assign to_edge = (chosen == 4'd15 && chosen_error < 0) || (chosen == 4'd0 && chosen_error > 0);
  assign edge_measured = state == EDGE && measure_done;
  assign edge_reached = edge_high ? search_error >= 0 : search_error <= 0;

  always_comb begin
    state_next = state;
    if (!ctrl_enable || ctrl_restart)
      state_next = OFF;
    else begin
      case (state)
        OFF:     state_next = START;
        START:   state_next = timer != 8'd0 ? START : override ? RUN : PRESET;
        PRESET:  state_next = timer != 8'd0 ? PRESET : SEARCH;
        SEARCH:  state_next = !resolve ? SEARCH : to_edge ? EDGE : ARM;
        EDGE:    state_next = !edge_measured ? EDGE : edge_reached ? ARM : FAIL;
        ARM:     state_next = modulator_ready ? RUN : ARM;
        RUN:     state_next = RUN;
        FAIL:    state_next = FAIL;
        default: state_next = OFF;
      endcase
    end
  end

  // next band to count, and the window requests of the search and the edge recount
  logic [3:0] next_trial;
  logic       search_request, edge_request;

  always_comb
    if (decision < 3'd3)
      next_trial = (search_error <= 0 ? trial : code) | (4'd4 >> decision);
    else if (search_error > 0)
      next_trial = code;
    else
      next_trial = trial + 4'd1;

  assign search_request = (state == PRESET && state_next == SEARCH)
                       || (state == SEARCH && measure_done && decision < 3'd4
                           && !(decision == 3'd3 && search_error <= 0 && trial == 4'd15));
  assign edge_request = state == EDGE && timer == 8'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state        <= OFF;
      timer        <= '0;
      decision     <= '0;
      code         <= '0;
      trial        <= BAND_START;
      error_low    <= '0;
      error_high   <= '0;
      high_counted <= 1'b0;
      resolve      <= 1'b0;
      edge_high    <= 1'b0;
    end else begin
      state   <= state_next;
      resolve <= 1'b0;
      if (timer != 8'd0)
        timer <= timer - 8'd1;

      // waits
      if (state_next == START && state != START)
        timer <= 8'(BIAS_WAIT - 1);
      if (state_next == PRESET && state != PRESET)
        timer <= 8'(PRESET_WAIT - 1);
      if (state_next == EDGE && state != EDGE) begin
        timer     <= 8'(PRESET_WAIT - 1);
        edge_high <= chosen == 4'd15;
      end

      if (state_next == SEARCH && state != SEARCH) begin
        decision     <= '0;
        code         <= '0;
        trial        <= BAND_START;
        high_counted <= 1'b0;
      end

      // Four decisions on bits 3 to 0, then the uncounted band of the final
      // pair. A kept top band has no pair and resolves at once.
      if (state == SEARCH && measure_done) begin
        decision <= decision + 3'd1;
        if (decision < 3'd4) begin
          if (search_error <= 0) begin
            code      <= trial;
            error_low <= search_error;
          end else begin
            error_high <= search_error;
          end
          if (decision == 3'd3 && search_error > 0)
            high_counted <= 1'b1;
          if (search_request)
            trial <= next_trial;
          else
            resolve <= 1'b1;
        end else begin
          if (trial == code)
            error_low <= search_error;
          else begin
            error_high   <= search_error;
            high_counted <= 1'b1;
          end
          resolve <= 1'b1;
        end
      end
    end
  end

  // gear and lock detection
  logic [7:0]  gear_timer;
  logic        settling, detecting, lock_window, slip, slip_rebase;
  logic [3:0]  good_windows;
  logic [3:0]  tolerance, windows_needed;
  logic signed [9:0] lock_error;
  logic        window_good, window_judged, streak_broken, lock_request;

  assign tolerance      = lock_config[3:0];
  assign windows_needed = lock_config[7:4] == 4'd0 ? 4'd1 : lock_config[7:4];
  assign settling       = gear_timer != 8'd0;
  assign detecting      = state == RUN && !settling;

  assign lock_request  = detecting && !measure_busy;
  assign lock_error    = $signed({1'b0, measured}) - 10'(LOCK_COUNT);
  assign window_good   = (lock_error < 0 ? -lock_error : lock_error) <= $signed({6'd0, tolerance}) && !slip;
  assign window_judged = detecting && lock_window && measure_done;
  assign streak_broken = window_judged && !window_good;
  assign slip_rebase   = !detecting || n_written || streak_broken
                      || (lock_request && !window_judged && good_windows == 4'd0);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gear_timer   <= '0;
      lock_window  <= 1'b0;
      good_windows <= '0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
      search_fail  <= 1'b0;
    end else begin
      search_fail <= state_next == FAIL;

      if (state_next != RUN)
        gear_timer <= '0;
      else if ((state != RUN) || n_written)
        gear_timer <= 8'(GEAR_CYCLES);
      else if (settling)
        gear_timer <= gear_timer - 8'd1;

      if (state_next == OFF)
        loss_of_lock <= 1'b0;

      if (!detecting || n_written) begin
        lock_window  <= 1'b0;
        good_windows <= '0;
        locked       <= 1'b0;
      end else begin
        if (window_judged) begin
          if (window_good) begin
            if (good_windows != 4'hf)
              good_windows <= good_windows + 4'd1;
            if (good_windows + 4'd1 >= windows_needed)
              locked <= 1'b1;
          end else begin
            good_windows <= '0;
            if (locked) begin
              locked       <= 1'b0;
              loss_of_lock <= 1'b1;
            end
          end
        end else if (slip && locked) begin
          good_windows <= '0;
          locked       <= 1'b0;
          loss_of_lock <= 1'b1;
        end
        if (lock_request)
          lock_window <= 1'b1;
        else if (measure_done)
          lock_window <= 1'b0;
      end
    end
  end

  assign measure_start = search_request || edge_request || lock_request;
  assign measure_wait  = lock_request ? 5'd0 : 5'(DECISION_WAIT);

  // cycle slips
  tupelo_slip_monitor slip_monitor (
    .ref_clk  (ref_clk),
    .ref_rst_n(ref_rst_n),
    .div_clk  (div_clk),
    .div_rst_n(div_rst_n),
    .rebase   (slip_rebase),
    .slip     (slip)
  );

  // analog controls
  // Outputs are decoded from state_next, so they change on the same edge as
  // the state that the status register shows.
  logic [3:0] band_next;

  always_comb begin
    band_next = band;
    case (state_next)
      START:   band_next = override ? band_override : BAND_START;
      SEARCH:  band_next = !search_request ? band : state == PRESET ? BAND_START : next_trial;
      EDGE:    band_next = chosen;
      ARM:     band_next = state == SEARCH ? chosen : band;
      default: ;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band    <= '0;
      enable  <= 1'b0;
      pump_en <= 1'b0;
      preset  <= 1'b0;
      gear    <= 1'b0;
      ofs     <= 1'b0;
      os      <= '0;
      psel_lo <= 1'b0;
      psel_hi <= 1'b0;
    end else begin
      band    <= band_next;
      enable  <= ctrl_enable;
      pump_en <= state_next == RUN;
      preset  <= state_next == PRESET || state_next == SEARCH || state_next == EDGE || state_next == ARM
                 || state_next == FAIL;
      gear    <= state_next == RUN && ctrl_gear_enable
                 && (state != RUN || n_written || gear_timer > 8'd1);
      ofs     <= state_next == RUN && ctrl_fractional && ctrl_offset_enable;
      os      <= offset_code;
      // ARM keeps whichever tap the edge recount used
      if (state_next == EDGE) begin
        psel_hi <= state == EDGE ? edge_high : chosen == 4'd15;
        psel_lo <= state == EDGE ? !edge_high : chosen != 4'd15;
      end else if (state_next != ARM) begin
        psel_hi <= 1'b0;
        psel_lo <= 1'b0;
      end
    end
  end

  // load handshake, reference side
  // A load waits until the write port has been idle for two cycles, so that
  // NINT and NFRAC written back to back, or one cycle apart, cross together.
  // word layout {run, dither, nint, nfrac}
  localparam logic [22:0] LOAD_RESET = {1'b0, 1'b0, NINT_RESET, 16'd0};

  logic [22:0] load_request, load_staged, load_active;
  logic       write_d1, load_toggle, load_busy;
  logic [1:0] ack_sync;

  // The modulator starts in ARM and runs on the full N before the pump
  // starts. With the override it already runs while the bias settles.
  assign load_request = {(state == RUN || state == ARM || (state == START && override)) && ctrl_fractional,
                         ctrl_dither, nint, nfrac};
  assign load_busy = load_toggle != ack_sync[1];
  assign modulator_ready = !load_busy && load_staged == load_request;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      write_d1    <= 1'b0;
      load_staged <= LOAD_RESET;
      load_toggle <= 1'b0;
    end else begin
      write_d1 <= write;
      if (!load_busy && !write && !write_d1 && load_request != load_staged) begin
        load_staged <= load_request;
        load_toggle <= !load_toggle;
      end
    end
  end

  // load handshake, divider side
  logic [1:0] toggle_sync;
  logic       toggle_seen;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_sync <= '0;
      toggle_seen <= 1'b0;
      load_active <= LOAD_RESET;
    end else begin
      toggle_sync <= {toggle_sync[0], load_toggle};
      if (toggle_sync[1] != toggle_seen) begin
        toggle_seen <= toggle_sync[1];
        load_active <= load_staged;
      end
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ack_sync <= '0;
    else            ack_sync <= {ack_sync[0], toggle_seen};

  // modulator
  mash111 #(.NINT_RESET(NINT_RESET)) mash (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .run   (load_active[22]),
    .dither(load_active[21]),
    .nint  (load_active[20:16]),
    .frac  (load_active[15:0]),
    .p     (p),
    .y     ()
  );

endmodule


// Counts divider edges over a window of 64 reference cycles. The window flag
// crosses to the divider clock through two flops, and its echo comes back the
// same way. The count is read only once the echo has fallen, when the divider
// side has stopped counting, and reads 0 when no echo comes back at all. A
// start restarts the count from any phase.
module tupelo_window_count (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       div_clk,
  input  logic       div_rst_n,
  input  logic       start,
  input  logic [4:0] wait_cycles,
  output logic       busy,
  output logic       done,
  output logic [8:0] count
);

  localparam int WINDOW = 64;
  localparam int DRAIN_LIMIT = 32;

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] OPEN   = 2'd2;
  localparam logic [1:0] DRAIN  = 2'd3;

  logic [1:0] phase;
  logic [6:0] timer;
  logic       window, echo_seen;
  logic [1:0] echo_sync;
  logic [2:0] window_sync;
  logic [8:0] div_count;

  assign busy = phase != IDLE;

  // reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      window    <= 1'b0;
      echo_seen <= 1'b0;
      echo_sync <= '0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      echo_sync <= {echo_sync[0], window_sync[1]};
      done      <= 1'b0;
      if (start) begin
        phase  <= SETTLE;
        timer  <= 7'(wait_cycles);
        window <= 1'b0;
      end else case (phase)
        IDLE: ;
        SETTLE:
          if (timer != 7'd0)
            timer <= timer - 7'd1;
          else begin
            phase     <= OPEN;
            window    <= 1'b1;
            echo_seen <= 1'b0;
            timer     <= 7'(WINDOW - 1);
          end
        OPEN: begin
          echo_seen <= echo_seen || echo_sync[1];
          if (timer != 7'd0)
            timer <= timer - 7'd1;
          else begin
            phase  <= DRAIN;
            window <= 1'b0;
            timer  <= 7'(DRAIN_LIMIT - 1);
          end
        end
        DRAIN: begin
          echo_seen <= echo_seen || echo_sync[1];
          if (echo_seen && !echo_sync[1]) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= div_count;
          end else if (timer == 7'd0) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= '0;
          end else
            timer <= timer - 7'd1;
        end
      endcase
    end
  end

  // divider side
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      window_sync <= '0;
      div_count   <= '0;
    end else begin
      window_sync <= {window_sync[1:0], window};
      if (window_sync[1])
        div_count <= !window_sync[2] ? 9'd1 : div_count == 9'h1ff ? div_count : div_count + 9'd1;
    end
  end

endmodule


// Cycle-slip monitor. A Gray count of divider edges crosses to the reference
// clock, and we track how far the difference of reference and divider edge
// counts has moved since the last rebase. Edges that nearly coincide make that
// difference flicker by one, so only a movement by two is a slip.
module tupelo_slip_monitor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  input  logic rebase,
  output logic slip
);

  logic [3:0] div_binary, div_gray;
  logic [3:0] gray_sync1, gray_sync2, div_edges, ref_edges;
  logic [3:0] difference, base;
  logic signed [3:0] offset, lowest, highest;
  logic       tracking;

  // divider side
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 4'd1;
      div_gray   <= (div_binary + 4'd1) ^ ((div_binary + 4'd1) >> 1);
    end

  // reference side
  always_comb
    for (int i = 0; i < 4; i++)
      div_edges[i] = ^(gray_sync2 >> i);

  assign difference = ref_edges - div_edges;
  assign offset = $signed(difference - base);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
      ref_edges  <= '0;
      base       <= '0;
      lowest     <= '0;
      highest    <= '0;
      slip       <= 1'b0;
      tracking   <= 1'b0;
    end else begin
      gray_sync1 <= div_gray;
      gray_sync2 <= gray_sync1;
      ref_edges  <= ref_edges + 4'd1;
      if (rebase || !tracking) begin
        tracking <= !rebase;
        base     <= difference;
        lowest   <= '0;
        highest  <= '0;
        slip     <= 1'b0;
      end else begin
        if (offset < lowest)  lowest  <= offset;
        if (offset > highest) highest <= offset;
        if ((offset > highest ? offset : highest) - (offset < lowest ? offset : lowest) >= 4'sd2)
          slip <= 1'b1;
      end
    end
  end

endmodule
