`timescale 1ps/1ps
// Logic and behavioural divider in one Icarus run, because ngspice holds one
// libvvp simulation at a time. din = {ref_clk, vco_clk, rst_n},
// dout = {div_out, the logic's own output vector}.
module tupelo_model_cosim(input wire [2:0] din, output wire [16:0] dout);
    wire [15:0] logic_out;
    wire [0:0] divider_out;

    tupelo_divider_model divider({din[1], logic_out[15:11]}, divider_out);
    tupelo_cosim control({din[2], divider_out[0], din[0]}, logic_out);

    assign dout = {divider_out[0], logic_out};
endmodule
