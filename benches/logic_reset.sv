// ---------------------------------------------------------------------------
// logic_reset.sv  Unknown outputs of zoom_ctrl after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD     = 500.0;
    localparam real CLK_HIGH   = 250.0;
    localparam real PHI2_FALL  = 2.5;
    localparam real PHI2_RISE  = 258.0;
    localparam real FINE_VALID = 4.0;
    localparam real RESET_AT   = 130.0;
    localparam real RELEASE_AT = 2870.0;
    localparam real REPEAT_AT  = 6040.0;
    localparam real RETURN_AT  = 7180.0;
    localparam real CHECK_FROM = RESET_AT + PERIOD;
    localparam int  PERIODS    = 20;
    localparam int  OUTPUTS    = 53;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        phi2  = 1'b1;
    logic        ready = 1'b0;
    logic        cmp   = 1'b0;
    logic        fine  = 1'b0;
    logic [30:0] sel;
    logic [21:0] pins_out;

    zoom_ctrl dut (
        .pins_in  ({fine, cmp, ready, phi2, rst_n, clk}),
        .sel      (sel),
        .pins_out (pins_out)
    );

    wire [OUTPUTS-1:0] outputs = {sel, pins_out};
    wire               go      = pins_out[5];

    int seed = 4007;

    // -----------------------------------------------------------------------
    // Clock, phases and reset
    // -----------------------------------------------------------------------
    // rst_n first falls with the clock running and the logic still unknown,
    // and is released in phi2. It falls again during a conversion after
    // normal periods and is released with clk high.
    initial begin
        repeat (PERIODS) begin
            fork
                begin
                    clk = 1'b1;
                    #(CLK_HIGH) clk = 1'b0;
                end
                begin
                    #(PHI2_FALL) phi2 = 1'b0;
                    #(PHI2_RISE - PHI2_FALL) phi2 = 1'b1;
                end
                begin
                    #(FINE_VALID);
                    if (rst_n)
                        fine = $random(seed);
                end
                #(PERIOD);
            join
        end
        report();
        $finish;
    end

    initial begin
        #(RESET_AT)                rst_n = 1'b0;
        #(RELEASE_AT - RESET_AT)   rst_n = 1'b1;
        #(REPEAT_AT - RELEASE_AT)  rst_n = 1'b0;
        #(RETURN_AT - REPEAT_AT)   rst_n = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    initial
        forever begin
            wait (go === 1'b1);
            #4.0 cmp = $random(seed);
            #0.2 ready = 1'b1;
            wait (go !== 1'b1);
            #0.5 cmp = 1'b0;
            #0.1 ready = 1'b0;
        end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    // Every output bit is checked 1 ps after each change of an input or an
    // output, when the time step has settled, and on a 1 ns grid in between
    // (2 ps off the bench's edges), from one period after rst_n first falls
    // to the end. The wait of one period is needed because rst_n clears the
    // output registers at once, while the SAR register (trial, and go
    // through it) has no reset and is cleared only while clk is low, which
    // happens once in every period.
    bit [OUTPUTS-1:0] unknown_seen = '0;
    int               instants     = 0;

    function automatic string output_name(input int index);
        string names[22] = '{"trial[0]", "trial[1]", "trial[2]", "trial[3]", "trial[4]",
                             "go", "k[0]", "k[1]", "k[2]", "k[3]", "k[4]", "bs",
                             "dout[0]", "dout[1]", "dout[2]", "dout[3]", "dout[4]",
                             "late", "rst", "rstb", "pre", "preb"};
        if (index < 22)
            return names[index];
        return $sformatf("sel[%0d]", index - 22);
    endfunction

    task automatic check_known;
        instants++;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]) && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("UNKNOWN %s at %0.3f ns", output_name(index), $realtime);
            end
    endtask

    always @(outputs or clk or rst_n or phi2 or ready or cmp or fine)
        if ($realtime >= CHECK_FROM) begin
            #0.001;
            check_known();
        end

    initial begin
        #(CHECK_FROM + 0.002);
        forever begin
            check_known();
            #1.0;
        end
    end

    // -----------------------------------------------------------------------
    // Results
    // -----------------------------------------------------------------------
    task automatic report;
        int unknown;

        unknown = 0;
        for (int index = 0; index < OUTPUTS; index++)
            unknown += unknown_seen[index];
        $display("RESULT instants %0d", instants);
        $display("RESULT unknown_outputs %0d", unknown);
        $display("RESULT end");
    endtask

endmodule
