// ---------------------------------------------------------------------------
// decim_fir.sv  Serial FIR stage with one multiplier
// ---------------------------------------------------------------------------
`timescale 1ns / 1ns

module decim_fir #(
    parameter int TAPS       = 7,
    parameter int COEF_WIDTH = 16,
    parameter logic [TAPS*COEF_WIDTH-1:0] COEFFS = '0,   // tap 0 (newest) lowest
    parameter int DECIMATION = 1,
    parameter int SHIFT      = 15,
    parameter int WIDTH      = 25,
    parameter int ACC_WIDTH  = 41
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic                    clear,
    input  logic                    take,
    input  logic signed [WIDTH-1:0] sample,
    output logic                    ready,
    output logic signed [WIDTH-1:0] y
);

    localparam int INDEX_WIDTH  = $clog2(TAPS);
    localparam int PHASE_WIDTH  = DECIMATION > 1 ? $clog2(DECIMATION) : 1;
    localparam int SCALED_WIDTH = ACC_WIDTH - SHIFT;

    localparam logic signed [ACC_WIDTH-1:0]    HALF = ACC_WIDTH'(1) <<< (SHIFT - 1);
    localparam logic signed [SCALED_WIDTH-1:0] TOP  = SCALED_WIDTH'((64'sd1 <<< (WIDTH - 1)) - 64'sd1);
    localparam logic signed [SCALED_WIDTH-1:0] BASE = ~TOP;

    logic [TAPS-1:0][WIDTH-1:0]         line;
    logic [PHASE_WIDTH-1:0]             phase;
    logic [INDEX_WIDTH-1:0]             index;
    logic                               busy;
    logic signed [ACC_WIDTH-1:0]        acc, total;
    logic signed [COEF_WIDTH-1:0]       coef;
    logic signed [WIDTH-1:0]            operand;
    logic signed [WIDTH+COEF_WIDTH-1:0] product;
    logic signed [SCALED_WIDTH-1:0]     scaled;

    // -----------------------------------------------------------------------
    // Multiply-accumulate
    // -----------------------------------------------------------------------
    assign coef    = COEFFS[index*COEF_WIDTH +: COEF_WIDTH];
    assign operand = line[index];
    assign product = operand * coef;
    assign total   = acc + ACC_WIDTH'(product);
    assign scaled  = total[ACC_WIDTH-1:SHIFT];

    // -----------------------------------------------------------------------
    // Delay line and sequencing
    // -----------------------------------------------------------------------
    // One tap per clk from the input that completes a decimation period.
    // A run lasts TAPS clk, far less than the 125 clk between inputs, so the
    // line never moves under a run. The accumulator starts at half an output
    // LSB, so the sum is rounded half up with no adder of its own.
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            line  <= '0;
            phase <= '0;
            index <= '0;
            busy  <= 1'b0;
            acc   <= '0;
            ready <= 1'b0;
            y     <= '0;
        end else if (clear) begin
            line  <= '0;
            phase <= '0;
            index <= '0;
            busy  <= 1'b0;
            acc   <= '0;
            ready <= 1'b0;
            y     <= '0;
        end else begin
            ready <= 1'b0;
            if (take) begin
                line <= {line[TAPS-2:0], sample};
                if (phase == PHASE_WIDTH'(DECIMATION - 1)) begin
                    phase <= '0;
                    index <= '0;
                    busy  <= 1'b1;
                    acc   <= HALF;
                end else begin
                    phase <= phase + 1'b1;
                end
            end else if (busy) begin
                acc   <= total;
                index <= index + 1'b1;
                if (index == INDEX_WIDTH'(TAPS - 1)) begin
                    index <= '0;
                    busy  <= 1'b0;
                    ready <= 1'b1;
                    if (scaled > TOP)
                        y <= WIDTH'(TOP);
                    else if (scaled < BASE)
                        y <= WIDTH'(BASE);
                    else
                        y <= WIDTH'(scaled);
                end
            end
        end

endmodule
