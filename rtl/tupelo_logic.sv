// tupelo-tile control logic
//
// The reference clock runs the register block and the start-up sequencer.
// After enable the sequencer waits in START while the bias settles. With the
// band override set it then goes to RUN, otherwise it presets the loop filter
// and waits in SEARCH until band search is added. The
// modulator runs on the divider output and receives NINT, NFRAC and its mode
// through a toggle handshake, so a new N takes effect at a divider edge.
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

  localparam logic [4:0]  NINT_RESET = 5'd19;
  localparam logic [3:0]  BAND_START = 4'd8;

  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] PRESET = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] RUN    = 3'd3;
  localparam logic [2:0] START  = 3'd4;

  // 16 reference cycles (64 ns) cover the bias start-up, 9 ns at the slowest corner
  localparam int BIAS_WAIT = 16;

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
    .locked       (locked),
    .search_fail  (search_fail),
    .loss_of_lock (loss_of_lock),
    .band         (band),
    .state        (state)
  );

  // sequencer
  logic [2:0] state_next;
  logic [4:0] wait_count;
  logic       bias_ready;

  assign bias_ready = wait_count == 5'(BIAS_WAIT - 1);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)          wait_count <= '0;
    else if (state != START) wait_count <= '0;
    else if (!bias_ready)    wait_count <= wait_count + 5'd1;

  always_comb begin
    state_next = state;
    if (!ctrl_enable || ctrl_restart)
      state_next = OFF;
    else begin
      case (state)
        OFF:     state_next = START;
        START:   state_next = !bias_ready ? START : override ? RUN : PRESET;
        PRESET:  state_next = SEARCH;
        SEARCH:  state_next = SEARCH;
        RUN:     state_next = RUN;
        default: state_next = OFF;
      endcase
    end
  end

  // Outputs are decoded from state_next, so they change on the same edge as
  // the state that the status register shows.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state   <= OFF;
      band    <= '0;
      enable  <= 1'b0;
      pump_en <= 1'b0;
      preset  <= 1'b0;
      gear    <= 1'b0;
      ofs     <= 1'b0;
      os      <= '0;
    end else begin
      state   <= state_next;
      enable  <= ctrl_enable;
      pump_en <= state_next == RUN;
      preset  <= state_next == PRESET || state_next == SEARCH;
      gear    <= state_next == RUN && ctrl_gear_enable;
      ofs     <= state_next == RUN && ctrl_fractional && ctrl_offset_enable;
      os      <= offset_code;
      if (state_next == START)
        band <= override ? band_override : BAND_START;
    end
  end

  assign psel_lo      = 1'b0;
  assign psel_hi      = 1'b0;
  assign locked       = 1'b0;
  assign search_fail  = 1'b0;
  assign loss_of_lock = 1'b0;

  // load handshake, reference side
  // A load waits until the write port has been idle for two cycles, so that
  // NINT and NFRAC written back to back, or one cycle apart, cross together.
  // word layout {run, dither, nint, nfrac}
  localparam logic [22:0] LOAD_RESET = {1'b0, 1'b0, NINT_RESET, 16'd0};

  logic [22:0] load_request, load_staged, load_active;
  logic       write_d1, load_toggle, load_busy;
  logic [1:0] ack_sync;

  // With the override the host has preset the loop for the full N, so the
  // modulator already runs while the bias settles and the pump starts on it.
  assign load_request = {(state == RUN || (state == START && override)) && ctrl_fractional,
                         ctrl_dither, nint, nfrac};
  assign load_busy = load_toggle != ack_sync[1];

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
