// ---------------------------------------------------------------------------
// decim_cic.sv  Third-order CIC decimating by 125
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

module decim_cic (
    input  logic               clk,
    input  logic               rst,
    input  logic               clear,
    input  logic               take,
    input  logic signed [11:0] x,
    output logic               ready,
    output logic signed [24:0] y
);

    // Full scale (x = +-992) leaves the last comb at 992 x 125^3 = 1.9375e9.
    // The worst code sequence, which the fuzz filter's negative taps allow,
    // adds only 11k to that, so 32 bits (2^31 = 2.147e9) hold it and the
    // rounding adder never wraps. The integrators wrap, which the combs undo.
    localparam int WIDTH = 32;
    localparam int RATIO = 125;
    localparam int DROP  = 7;

    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] sum1, sum2, sum3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH-1:0] diff1, diff2, diff3, rounded;
    logic [6:0]              count;

    // -----------------------------------------------------------------------
    // Integrators
    // -----------------------------------------------------------------------
    assign sum1 = integrator1 + WIDTH'(x);
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    // -----------------------------------------------------------------------
    // Combs and rounding
    // -----------------------------------------------------------------------
    // The combs take the sum that the integrators load at the same edge
    assign diff1   = sum3 - comb1;
    assign diff2   = diff1 - comb2;
    assign diff3   = diff2 - comb3;
    assign rounded = diff3 + WIDTH'(64);

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            comb3  <= '0;
            count  <= '0;
            ready  <= 1'b0;
            y      <= '0;
        end else if (clear) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            comb3  <= '0;
            count  <= '0;
            ready  <= 1'b0;
            y      <= '0;
        end else begin
            ready <= 1'b0;
            if (take) begin
                integrator1 <= sum1;
                integrator2 <= sum2;
                integrator3 <= sum3;
                if (count == 7'(RATIO - 1)) begin
                    count <= '0;
                    comb1 <= sum3;
                    comb2 <= diff1;
                    comb3 <= diff2;
                    y     <= 25'(rounded >>> DROP);
                    ready <= 1'b1;
                end else begin
                    count <= count + 7'd1;
                end
            end
        end

endmodule
