// Host register block on the reference clock
module tupelo_regs #(
  parameter logic [4:0] NINT_RESET = 5'd19
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  output logic        enable,
  output logic        fractional,
  output logic        dither,
  output logic        restart,
  output logic        offset_enable,
  output logic        gear_enable,
  output logic [4:0]  nint,
  output logic [15:0] nfrac,
  output logic [3:0]  band_override,
  output logic        override,
  output logic [1:0]  offset_code,
  output logic [15:0] lock_config,
  output logic        n_written,

  input  logic        locked,
  input  logic        search_fail,
  input  logic        loss_of_lock,
  input  logic [3:0]  band,
  input  logic [2:0]  state
);

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] NINT    = 3'd1;
  localparam logic [2:0] NFRAC   = 3'd2;
  localparam logic [2:0] BAND    = 3'd3;
  localparam logic [2:0] OFFSET  = 3'd4;
  localparam logic [2:0] LOCKCFG = 3'd5;
  localparam logic [2:0] STATUS  = 3'd6;

  // LOCKCFG holds the count tolerance in [3:0] and the good windows that
  // raise LOCKED in [7:4]
  localparam logic [15:0] LOCKCFG_RESET = 16'h0021;

  // write port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      fractional    <= 1'b0;
      dither        <= 1'b0;
      restart       <= 1'b0;
      offset_enable <= 1'b0;
      gear_enable   <= 1'b0;
      nint          <= NINT_RESET;
      nfrac         <= '0;
      band_override <= '0;
      override      <= 1'b0;
      offset_code   <= '0;
      lock_config   <= LOCKCFG_RESET;
      n_written     <= 1'b0;
    end else begin
      // CTRL.restart reads back as 0 and lasts one cycle
      restart   <= 1'b0;
      n_written <= write && (addr == NINT || addr == NFRAC);
      if (write) begin
        case (addr)
          CTRL: begin
            enable        <= wdata[0];
            fractional    <= wdata[1];
            dither        <= wdata[2];
            restart       <= wdata[3];
            offset_enable <= wdata[4];
            gear_enable   <= wdata[5];
          end
          NINT:    nint <= wdata[4:0];
          NFRAC:   nfrac <= wdata;
          BAND: begin
            band_override <= wdata[3:0];
            override      <= wdata[4];
          end
          OFFSET:  offset_code <= wdata[1:0];
          LOCKCFG: lock_config <= wdata;
          default: ;
        endcase
      end
    end
  end

  // read port, one cycle latency
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata <= '0;
    else begin
      case (addr)
        CTRL:    rdata <= {10'd0, gear_enable, offset_enable, 1'b0, dither, fractional, enable};
        NINT:    rdata <= {11'd0, nint};
        NFRAC:   rdata <= nfrac;
        BAND:    rdata <= {11'd0, override, band_override};
        OFFSET:  rdata <= {14'd0, offset_code};
        LOCKCFG: rdata <= lock_config;
        STATUS:  rdata <= {6'd0, state, band, loss_of_lock, search_fail, locked};
        default: rdata <= '0;
      endcase
    end
  end

endmodule
