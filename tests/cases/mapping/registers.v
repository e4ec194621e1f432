// Test design for the mapping check: three-stage shift register with active-low reset
module shift3 (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
    reg first, second, third;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first  <= 1'b0;
            second <= 1'b0;
            third  <= 1'b0;
        end else begin
            first  <= d;
            second <= first;
            third  <= second;
        end

    assign q = third;
endmodule
