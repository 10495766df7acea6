// ---------------------------------------------------------------------------
// decim_fuzz.sv  Input register and fuzz filter
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

module decim_fuzz (
    input  logic               clk,
    input  logic               rst,
    input  logic               clear,
    input  logic [4:0]         k,
    input  logic               bs,
    output logic               taken,
    output logic signed [11:0] x
);

    // -----------------------------------------------------------------------
    // Input register
    // -----------------------------------------------------------------------
    // k and bs come from zoom_ctrl's flops clocked by the comparator's ready.
    // They settle 40 to 160 ns after clk rises, so they are taken without a
    // synchroniser and the path has over 300 ns of setup.
    logic [4:0]      coarse;
    logic            fine;
    logic [7:1][4:0] line;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            taken  <= 1'b0;
            coarse <= '0;
            fine   <= 1'b0;
            line   <= '0;
        end else if (clear) begin
            taken  <= 1'b0;
            coarse <= '0;
            fine   <= 1'b0;
            line   <= '0;
        end else begin
            taken  <= 1'b1;
            coarse <= k - 5'd1;
            fine   <= bs;
            line   <= {line[6:1], coarse};
        end

    // -----------------------------------------------------------------------
    // Fuzz filter
    // -----------------------------------------------------------------------
    // Taps 96, -16, -8, -4, -2, -1, -1 on c[n-1] to c[n-7]. The sum is formed
    // in 12 bits and may wrap on the way (96 x 28 alone needs 13), but its
    // final value lies within +-1888, so the wrapped result is exact.
    logic [7:1][11:0] tap;

    always_comb
        for (int delay = 1; delay <= 7; delay++)
            tap[delay] = {7'b0, line[delay]};

    assign x = (tap[1] << 6) + (tap[1] << 5)
             - (tap[2] << 4) - (tap[3] << 3) - (tap[4] << 2) - (tap[5] << 1) - tap[6] - tap[7]
             + (fine ? 12'd192 : 12'd0) - 12'd992;

endmodule
