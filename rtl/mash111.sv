// MASH 1-1-1 delta-sigma modulator with the divider's P register
//
// Three 16-bit accumulators are cascaded, each fed from the register of the
// one before, so we delay c1 by two cycles and c2 by one before the error
// cancellation network adds them to c3, giving an output from -3 to +4. A
// fixed-seed LFSR adds a one-LSB dither at the first stage, and while run is
// low the modulator is cleared and P follows NINT.
module mash111 #(
  parameter logic [22:0] SEED = 23'h5a5a5a,
  parameter logic [4:0]  NINT_RESET = 5'd19
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              dither,
  input  logic [4:0]        nint,
  input  logic [15:0]       frac,
  output logic [4:0]        p,
  output logic signed [3:0] y
);

  logic [15:0] acc1, acc2, acc3;
  logic [16:0] sum1, sum2, sum3;
  logic        c1, c2, c3;
  logic        c1_d1, c1_d2, c2_d1, c3_d1;
  logic signed [2:0] t, t_d1;
  logic signed [3:0] y_next;
  logic [22:0] lfsr;
  logic        dither_bit;

  // accumulators
  assign dither_bit = dither & lfsr[0];
  assign sum1 = {1'b0, acc1} + {1'b0, frac} + {16'd0, dither_bit};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};
  assign c1 = sum1[16];
  assign c2 = sum2[16];
  assign c3 = sum3[16];

  // error cancellation
  assign t = $signed({2'b00, c2_d1}) + $signed({2'b00, c3}) - $signed({2'b00, c3_d1});
  assign y_next = $signed({3'b000, c1_d2}) + t - t_d1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1  <= '0;
      acc2  <= '0;
      acc3  <= '0;
      c1_d1 <= 1'b0;
      c1_d2 <= 1'b0;
      c2_d1 <= 1'b0;
      c3_d1 <= 1'b0;
      t_d1  <= '0;
      lfsr  <= SEED;
      y     <= '0;
      p     <= NINT_RESET;
    end else if (!run) begin
      acc1  <= '0;
      acc2  <= '0;
      acc3  <= '0;
      c1_d1 <= 1'b0;
      c1_d2 <= 1'b0;
      c2_d1 <= 1'b0;
      c3_d1 <= 1'b0;
      t_d1  <= '0;
      lfsr  <= SEED;
      y     <= '0;
      p     <= nint;
    end else begin
      acc1  <= sum1[15:0];
      acc2  <= sum2[15:0];
      acc3  <= sum3[15:0];
      c1_d1 <= c1;
      c1_d2 <= c1_d1;
      c2_d1 <= c2;
      c3_d1 <= c3;
      t_d1  <= t;
      lfsr  <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      y     <= y_next;
      p     <= nint + 5'(y_next);
    end
  end

endmodule
