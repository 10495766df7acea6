// ---------------------------------------------------------------------------
// zoom_ctrl.sv  Coarse SAR sequencer and DAC unit selection
// ---------------------------------------------------------------------------
// One-nanosecond precision: ngspice can reject an analog step after the
// logic has moved on, and Icarus reports every such step back by more than
// one tick as a time reversal. The logic has no delays of its own, so whole
// nanosecond ticks lose nothing, and the sub-nanosecond steps back seen at
// ss_cold (0.14 to 0.25 ns) stay inside one tick.
`timescale 1ns / 1ns

// Pins are packed into vectors for d_cosim, which connects them in order of
// declaration, top bit first. Icarus hangs in d_cosim on a vector wider than
// 32 bits, so sel has a vector of its own.
module zoom_ctrl (
    input  logic [5:0]  pins_in,     // fine cmp ready phi2 rst_n clk
    output logic [30:0] sel,
    output logic [21:0] pins_out     // preb pre rstb rst late dout bs k go trial
);

    localparam int UNITS = 31;

    // -----------------------------------------------------------------------
    // Pin names
    // -----------------------------------------------------------------------
    logic clk, rst_n, phi2, ready, cmp, fine;

    assign clk   = pins_in[0];
    assign rst_n = pins_in[1];
    assign phi2  = pins_in[2];
    assign ready = pins_in[3];
    assign cmp   = pins_in[4];
    assign fine  = pins_in[5];

    logic [4:0]         trial;
    logic               go;
    logic [4:0]         k;
    logic               bs;
    logic [4:0]         dout;
    logic               late;
    logic               rst;
    logic               pre;

    assign pins_out = {~pre, pre, ~rst, rst, late, dout, bs, k, go, trial};

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // SAR register
    // -----------------------------------------------------------------------
    // Clocked by the comparator's ready and held clear while clk is low, so
    // every conversion starts from code 16 at the rising edge, and a late
    // conversion is abandoned at the falling edge with its ready ignored.
    // step is one-hot: step[6:2] is the bit under trial, and step[1] marks
    // a sixth comparator cycle whose decision is ignored. Its ready clocks
    // the unit selection from the settled SAR register, one whole comparator
    // cycle after the last decision, so the clamp, adder and rotator have
    // that cycle to settle instead of the comparator's output-to-ready delay.
    // step[0] marks a finished conversion and stays set on any later ready.
    // It is a flop so that it follows ready by one clock-to-output delay. A
    // NOR of the other steps took longer than ready's pulse at the slow
    // corner, and ready falling could reopen go before it.
    logic [6:0] step;
    logic       finished;

    always_ff @(posedge ready or negedge clk)
        if (!clk) begin
            trial <= 5'b10000;
            step  <= 7'b1000000;
        end else begin
            trial <= (trial & ~step[6:2]) | (cmp ? step[6:2] : 5'b0) | (step[6:2] >> 1);
            step  <= {1'b0, step[6:2], step[1] | step[0]};
        end

    assign finished = step[0];

    // The comparator clock is requested after phi2 has opened the sampling
    // switches, and dropped as soon as ready has clocked the register, so
    // the comparator resets only after its data has been taken.
    assign go = clk & ~phi2 & ~ready & ~finished;

    // -----------------------------------------------------------------------
    // Unit selection
    // -----------------------------------------------------------------------
    logic [4:0]         clamped, count;
    logic [UNITS-1:0]   thermometer;
    logic [2*UNITS-1:0] rotated;
    logic [4:0]         pointer, pointer_next;
    logic [5:0]         pointer_sum;

    // The SAR register holds the final code from the fifth decision on
    assign clamped = (trial < 5'd1) ? 5'd1 : (trial > 5'd29) ? 5'd29 : trial;
    assign count   = clamped - 5'd1 + (fine ? 5'd3 : 5'd0);

    assign thermometer  = (count == 5'd31) ? {UNITS{1'b1}}
                                           : UNITS'((32'd1 << count) - 32'd1);
    assign rotated      = {{UNITS{1'b0}}, thermometer} << pointer;
    assign pointer_sum  = {1'b0, pointer} + {1'b0, count};
    assign pointer_next = (pointer_sum >= 6'd31) ? 5'(pointer_sum - 6'd31)
                                                 : pointer_sum[4:0];

    always_ff @(posedge ready or negedge reset_n)
        if (!reset_n) begin
            sel     <= '0;
            k       <= '0;
            bs      <= 1'b0;
            dout    <= '0;
            pointer <= '0;
        end else if (clk && step[1]) begin
            sel     <= rotated[UNITS-1:0] | rotated[2*UNITS-1:UNITS];
            k       <= clamped;
            bs      <= fine;
            dout    <= count;
            pointer <= pointer_next;
        end

    // -----------------------------------------------------------------------
    // CMFB preset, late flag and integrator reset
    // -----------------------------------------------------------------------
    // pre lifts OTA1's CMFB capacitors off its outputs and presets them from
    // vcmo. It ends at the first falling edge after the synchroniser has
    // released the logic, at the start of phi2, when the CMFB's sampling
    // capacitors are off vcmo. OTA1's output common mode then falls back to
    // vcmo and kicks vcmo through int2, which recovers before the next phi1.
    // rst keeps the integrators shorted, with OTA1 in unity feedback and its
    // CMFB closed, for SETTLE periods after pre, and ends at the first
    // falling edge after that which closes a finished conversion. All four
    // flops sample the SAR state at the falling edge, the same edge that
    // clears it, and so rely on the clear-to-output delay for hold.
    localparam int SETTLE = 2;

    logic [1:0] settled;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            late    <= 1'b0;
            rst     <= 1'b1;
            pre     <= 1'b1;
            settled <= '0;
        end else begin
            late <= ~finished;
            pre  <= 1'b0;
            if (!pre && settled != 2'(SETTLE - 1))
                settled <= settled + 2'd1;
            if (!pre && settled == 2'(SETTLE - 1) && finished)
                rst <= 1'b0;
        end

endmodule
