// ---------------------------------------------------------------------------
// zoom_decim.sv  Decimator of the coarse code and fine bit
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

// rst falls at a clk falling edge (zoom_ctrl), half a period ahead of the
// first rising edge, so it clears every flop asynchronously and needs no
// synchroniser for its release.
module zoom_decim (
    input  logic        clk,
    input  logic        rst,
    input  logic [4:0]  k,
    input  logic        bs,
    input  logic [1:0]  rate,
    output logic [23:0] word,
    output logic        valid
);

    // -----------------------------------------------------------------------
    // Coefficients and widths
    // -----------------------------------------------------------------------
    // Stage samples are 25 bits. An accumulator must hold 2^24 times the sum
    // of its taps' magnitudes, which is 40610 x 2^24 < 2^40 for the
    // compensator and 21368 x 2^24 < 2^39 for a half-band.
    localparam int WIDTH = 25;

    localparam logic signed [WIDTH-1:0] WORD_TOP  = WIDTH'(24'sh7fffff);
    localparam logic signed [WIDTH-1:0] WORD_BASE = ~WORD_TOP;

    localparam int COMP_TAPS  = 7;
    localparam int COMP_COEF  = 16;
    localparam int COMP_SHIFT = 15;
    localparam int COMP_ACC   = 41;
    localparam logic [COMP_TAPS*COMP_COEF-1:0] COMPENSATOR = {
         -16'sd153,  16'sd1126, -16'sd5461,  16'sd27130, -16'sd5461,  16'sd1126, -16'sd153};

    localparam int HALF_TAPS  = 15;
    localparam int HALF_COEF  = 15;
    localparam int HALF_SHIFT = 14;
    localparam int HALF_ACC   = 40;
    localparam logic [HALF_TAPS*HALF_COEF-1:0] HALFBAND = {
         -15'sd61,   15'sd0,  15'sd337,   15'sd0, -15'sd1185,  15'sd0,  15'sd5005, 15'sd8192,
          15'sd5005, 15'sd0, -15'sd1185,  15'sd0,  15'sd337,   15'sd0, -15'sd61};

    // Outputs that still hold the cleared zeros of some filter
    localparam logic [3:0] FILL_COMP  = 4'd8;
    localparam logic [3:0] FILL_HALF1 = 4'd11;
    localparam logic [3:0] FILL_HALF2 = 4'd12;

    // -----------------------------------------------------------------------
    // Rate and restart
    // -----------------------------------------------------------------------
    // rate can change at any time, so it passes two flops before the compare
    // that clears every stage. A metastable compare could clear some stages
    // and not others. The first edge after rst takes rate directly, because
    // sample 0 is taken at that edge, so rate must be steady when rst falls.
    logic       running, restart;
    logic [1:0] rate_meta, rate_sync, mode;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            running   <= 1'b0;
            rate_meta <= '0;
            rate_sync <= '0;
            mode      <= '0;
        end else if (!running) begin
            running   <= 1'b1;
            rate_meta <= rate;
            rate_sync <= rate;
            mode      <= rate;
        end else begin
            rate_meta <= rate;
            rate_sync <= rate_meta;
            mode      <= rate_sync;
        end

    assign restart = running && (rate_sync != mode);

    // -----------------------------------------------------------------------
    // Filter chain
    // -----------------------------------------------------------------------
    logic                    fuzz_taken, cic_ready, comp_ready, half1_ready, half2_ready;
    logic signed [11:0]      fuzz_x;
    logic signed [WIDTH-1:0] cic_y, comp_y, half1_y, half2_y;

    decim_fuzz fuzz (
        .clk   (clk),
        .rst   (rst),
        .clear (restart),
        .k     (k),
        .bs    (bs),
        .taken (fuzz_taken),
        .x     (fuzz_x)
    );

    decim_cic cic (
        .clk   (clk),
        .rst   (rst),
        .clear (restart),
        .take  (fuzz_taken),
        .x     (fuzz_x),
        .ready (cic_ready),
        .y     (cic_y)
    );

    decim_fir #(
        .TAPS       (COMP_TAPS),
        .COEF_WIDTH (COMP_COEF),
        .COEFFS     (COMPENSATOR),
        .DECIMATION (1),
        .SHIFT      (COMP_SHIFT),
        .WIDTH      (WIDTH),
        .ACC_WIDTH  (COMP_ACC)
    ) compensator (
        .clk    (clk),
        .rst    (rst),
        .clear  (restart),
        .take   (cic_ready),
        .sample (cic_y),
        .ready  (comp_ready),
        .y      (comp_y)
    );

    decim_fir #(
        .TAPS       (HALF_TAPS),
        .COEF_WIDTH (HALF_COEF),
        .COEFFS     (HALFBAND),
        .DECIMATION (2),
        .SHIFT      (HALF_SHIFT),
        .WIDTH      (WIDTH),
        .ACC_WIDTH  (HALF_ACC)
    ) halfband1 (
        .clk    (clk),
        .rst    (rst),
        .clear  (restart),
        .take   (comp_ready),
        .sample (comp_y),
        .ready  (half1_ready),
        .y      (half1_y)
    );

    decim_fir #(
        .TAPS       (HALF_TAPS),
        .COEF_WIDTH (HALF_COEF),
        .COEFFS     (HALFBAND),
        .DECIMATION (2),
        .SHIFT      (HALF_SHIFT),
        .WIDTH      (WIDTH),
        .ACC_WIDTH  (HALF_ACC)
    ) halfband2 (
        .clk    (clk),
        .rst    (rst),
        .clear  (restart),
        .take   (half1_ready),
        .sample (half1_y),
        .ready  (half2_ready),
        .y      (half2_y)
    );

    // -----------------------------------------------------------------------
    // Output word
    // -----------------------------------------------------------------------
    logic                    chosen_ready, filled;
    logic signed [WIDTH-1:0] chosen;
    logic [3:0]              fill, fill_target;

    always_comb
        case (mode)
            2'b00:   begin chosen_ready = half2_ready; chosen = half2_y; fill_target = FILL_HALF2; end
            2'b01:   begin chosen_ready = half1_ready; chosen = half1_y; fill_target = FILL_HALF1; end
            default: begin chosen_ready = comp_ready;  chosen = comp_y;  fill_target = FILL_COMP;  end
        endcase

    assign filled = (fill == fill_target);

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            fill  <= '0;
            word  <= '0;
            valid <= 1'b0;
        end else if (restart) begin
            fill  <= '0;
            word  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (chosen_ready) begin
                if (filled) begin
                    valid <= 1'b1;
                    if (chosen > WORD_TOP)
                        word <= WORD_TOP[23:0];
                    else if (chosen < WORD_BASE)
                        word <= WORD_BASE[23:0];
                    else
                        word <= chosen[23:0];
                end else begin
                    fill <= fill + 4'd1;
                end
            end
        end

endmodule
