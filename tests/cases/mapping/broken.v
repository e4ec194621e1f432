// Test design for the mapping check: a syntax error on purpose
module shift3 (input wire clk, input wire d, output reg q)
    always @(posedge clk) q <= d
endmodule
