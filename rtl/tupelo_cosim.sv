// d_cosim wrapper for ngspice with Icarus, simulation only
`timescale 1ps/1ps

module tupelo_cosim (
  input  logic [2:0]  din,
  output logic [20:0] dout
);

  logic        ref_clk, div_clk, rst_n;
  logic [2:0]  addr;
  logic [15:0] wdata;
  logic        write;
  logic [15:0] rdata;
  logic [4:0]  p;
  logic [3:0]  band;
  logic        enable, pump_en, preset, gear, ofs, psel_lo, psel_hi;
  logic [1:0]  os;
  logic        locked, search_fail, loss_of_lock;
  logic [2:0]  state;

  // The bench holds din[0] low from time zero, which is no edge. A power-on
  // pulse makes one at 1 ps, so the asynchronous resets act before any clock
  // and no output starts unknown (the divider would otherwise see P as x).
  logic power_on = 1'b1;
  initial #1 power_on = 1'b0;

  // d_cosim maps the instance's node list MSB first
  assign ref_clk = din[2];
  assign div_clk = din[1];
  assign rst_n   = power_on || din[0];
  assign dout    = {p, band, enable, pump_en, preset, gear, ofs, os,
                    psel_lo, psel_hi, locked, search_fail, loss_of_lock};

  tupelo_logic logic_top (.*);

  // register settings
  integer nint       = 19;
  integer nfrac      = 16384;
  integer fractional = 1;
  integer dither     = 1;
  integer offset     = 1;
  integer os_code    = 1;
  integer band_code  = 8;
  integer override   = 1;
  integer gear_on    = 0;
  integer enable_on  = 1;
  integer hop_wait   = 0;
  integer hop_nint   = 19;
  integer hop_nfrac  = 0;

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
  endtask

  // The settings go through the host write port, so the cosimulated loop
  // exercises the same register path as a host. CTRL is written last because
  // its enable bit starts the sequencer.
  initial begin
    addr  = '0;
    wdata = '0;
    write = 1'b0;
    void'($value$plusargs("nint=%d", nint));
    void'($value$plusargs("nfrac=%d", nfrac));
    void'($value$plusargs("fractional=%d", fractional));
    void'($value$plusargs("dither=%d", dither));
    void'($value$plusargs("offset=%d", offset));
    void'($value$plusargs("os=%d", os_code));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("override=%d", override));
    void'($value$plusargs("gear=%d", gear_on));
    void'($value$plusargs("enable=%d", enable_on));
    void'($value$plusargs("hop_wait=%d", hop_wait));
    void'($value$plusargs("hop_nint=%d", hop_nint));
    void'($value$plusargs("hop_nfrac=%d", hop_nfrac));
    $display("tupelo_cosim: nint=%0d nfrac=%0d fractional=%0d dither=%0d offset=%0d os=%0d band=%0d override=%0d gear=%0d enable=%0d hop_wait=%0d hop_nint=%0d hop_nfrac=%0d",
             nint, nfrac, fractional, dither, offset, os_code, band_code, override, gear_on, enable_on,
             hop_wait, hop_nint, hop_nfrac);

    wait (din[0] === 1'b1);
    repeat (2) @(posedge ref_clk);
    write_register(3'd1, 16'(nint));
    write_register(3'd2, 16'(nfrac));
    write_register(3'd3, {11'd0, override[0], band_code[3:0]});
    write_register(3'd4, {14'd0, os_code[1:0]});
    write_register(3'd0, {10'd0, gear_on[0], offset[0], 1'b0, dither[0], fractional[0], enable_on[0]});
    @(negedge ref_clk);
    write = 1'b0;

    // hop, counted from the first rise of LOCKED
    if (hop_wait > 0) begin
      wait (locked === 1'b1);
      repeat (hop_wait) @(posedge ref_clk);
      $display("tupelo_cosim: hop at %0t ps to nint=%0d nfrac=%0d", $time, hop_nint, hop_nfrac);
      write_register(3'd1, 16'(hop_nint));
      write_register(3'd2, 16'(hop_nfrac));
      @(negedge ref_clk);
      write = 1'b0;
    end
  end

endmodule
