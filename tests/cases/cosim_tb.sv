// tupelo_cosim driven as ngspice drives it, one line per divider cycle
`timescale 1ps/1ps

module cosim_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [20:0] dout;

  integer cycles = 256;

  tupelo_cosim dut (.din({ref_clk, div_clk, rst_n}), .dout(dout));

  // The divider clock runs slightly slower than the reference and starts at
  // an offset, so that the two domains drift through every phase.
  always #2000 ref_clk = !ref_clk;
  initial begin
    #1300;
    forever #2011 div_clk = !div_clk;
  end

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    #10000 rst_n = 1'b1;
    repeat (cycles) begin
      @(posedge div_clk);
      #500 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time,
                    dout[20:16], dout[15:12], dout[11], dout[10], dout[9], dout[8], dout[7], dout[6:5],
                    dout[4], dout[3], dout[2], dout[1], dout[0], dut.logic_top.state);
    end
    $finish;
  end

endmodule
