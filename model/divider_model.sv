`timescale 1ps/1ps
// Behavioural divider for the model loop. It counts rising edges of ck, reads
// the next period from p two input cycles before the end of the present one,
// as the transistor chain does, and starts it at the wrap.
module tupelo_divider_model(input wire [5:0] din, output reg [0:0] dout);
    wire ck = din[5];
    wire [4:0] p = din[4:0];
    reg [4:0] count = 5'd0;
    reg [4:0] period = 5'd19;
    reg [4:0] next_period = 5'd19;

    initial dout = 1'b0;

    always @(posedge ck) begin
        if (count + 5'd1 >= period) begin
            count <= 5'd0;
            period <= next_period;
            dout <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == 5'd1)
                dout <= 1'b0;
            if (count + 5'd2 == period)
                next_period <= (p < 5'd4) ? 5'd4 : p;
        end
    end
endmodule
