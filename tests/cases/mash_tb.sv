// mash111 alone, one output sample per clock
`timescale 1ps/1ps

module mash_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic        dither = 1'b0;
  logic [4:0]  nint = 5'd19;
  logic [15:0] frac = '0;
  logic [4:0]  p;
  logic signed [3:0] y;

  integer samples = 4096;
  integer value;

  mash111 dut (.*);

  always #2000 clk = !clk;

  initial begin
    if ($value$plusargs("nint=%d", value))   nint = value[4:0];
    if ($value$plusargs("frac=%d", value))   frac = value[15:0];
    if ($value$plusargs("dither=%d", value)) dither = value[0];
    if ($value$plusargs("run=%d", value))    run = value[0];
    void'($value$plusargs("samples=%d", samples));

    #5000 rst_n = 1'b1;
    repeat (samples) begin
      @(negedge clk);
      $display("%0d %0d", y, p);
    end
    $finish;
  end

endmodule
