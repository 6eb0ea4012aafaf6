`timescale 1ps/1fs
// Logic and divider bookkeeping in one Icarus run, because ngspice holds one
// libvvp simulation at a time. din = {ref_clk, div_clk, rst_n, strobe}. The
// outputs are the logic's own vector, then the error code and the nbar code.
// d_cosim hangs on an output port wider than 32 bits, so they stay three
// ports, which it maps in order, each MSB first.
module tupelo_model_cosim (
  input  logic [3:0]  din,
  output logic [20:0] dout,
  output logic [19:0] error_code,
  output logic [20:0] nbar_code
);

  tupelo_cosim control (.din(din[3:1]), .dout(dout));

  // The average N follows the words that the modulator itself reads.
  tupelo_divider_model divider (
    .div_clk   (din[2]),
    .strobe    (din[0]),
    .p         (dout[20:16]),
    .run       (control.logic_top.mash.run),
    .nint      (control.logic_top.mash.nint),
    .frac      (control.logic_top.mash.frac),
    .error_code(error_code),
    .nbar_code (nbar_code)
  );

endmodule
