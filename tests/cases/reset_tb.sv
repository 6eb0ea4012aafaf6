// tupelo_logic reset test, counts output bits that are ever x or z
`timescale 1ps/1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        clocks_on = 1'b0;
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

  logic [39:0] outputs;
  logic [39:0] ever_unknown = '0;
  integer      samples = 0;

  assign outputs = {rdata, p, band, enable, pump_en, preset, gear, ofs, os,
                    psel_lo, psel_hi, locked, search_fail, loss_of_lock, state};

  always #2000 if (clocks_on) ref_clk = !ref_clk;
  always #2100 if (clocks_on) div_clk = !div_clk;

  task automatic sample_outputs;
    for (int i = 0; i < 40; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        ever_unknown[i] = 1'b1;
    samples++;
  endtask

  integer count;

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
  endtask

  // Sampling goes on through the register tests and a search that ends in
  // SEARCH_FAIL, so every state's outputs are covered.
  logic sampling = 1'b0;
  always #700 if (sampling) sample_outputs();

  // The reset is asserted before any clock edge, so the first sample sees
  // the asynchronous reset alone.
  initial begin
    #1000 rst_n = 1'b0;
    #1000 sample_outputs();
    clocks_on = 1'b1;
    #20000 rst_n = 1'b1;
    sampling = 1'b1;
    repeat (200) @(posedge ref_clk);

    // register write and read back, with the band override
    write_register(3'd1, 16'd13);
    write_register(3'd2, 16'd16384);
    write_register(3'd3, 16'h0015);
    write_register(3'd0, 16'h003b);
    repeat (40) @(posedge ref_clk);
    for (int a = 0; a < 7; a++) begin
      @(negedge ref_clk) addr = a[2:0];
      @(negedge ref_clk) $display("read %0d = %0d", a, rdata);
    end

    // The fixed divider clock counts short of NINT = 13 on every band, so
    // the search goes through the top band's edge recount to SEARCH_FAIL.
    write_register(3'd3, 16'h0000);
    write_register(3'd0, 16'h003b);
    repeat (800) @(posedge ref_clk);
    @(negedge ref_clk) addr = 3'd6;
    @(negedge ref_clk) $display("status = %0d", rdata);

    sampling = 1'b0;
    count = 0;
    for (int i = 0; i < 40; i++)
      count += ever_unknown[i];
    $display("samples = %0d", samples);
    $display("unknown_bits = %b", ever_unknown);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
