// ---------------------------------------------------------------------------
// decim_reset.sv  Unknown outputs of zoom_decim after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module decim_reset;

    localparam real CLK_HIGH   = 250.0;
    localparam real CODE_EARLY = 40.0;
    localparam real CODE_SPAN  = 120.0;
    localparam real RESET_AT   = 1130.0;
    localparam real RELEASE_AT = 3000.0;
    localparam real REPEAT_AT  = 1007873.4;
    localparam real RETURN_AT  = 1010000.0;
    localparam real RATE_AT    = 1654840.0;
    localparam real END_AT     = 2300000.0;
    localparam real GRID       = 5.0;
    localparam int  OUTPUTS    = 25;

    logic        clk  = 1'b0;
    logic        rst  = 1'b0;
    logic [4:0]  k    = 5'd16;
    logic        bs   = 1'b0;
    logic [1:0]  rate = 2'b10;
    logic [23:0] word;
    logic        valid;

    zoom_decim dut (
        .clk   (clk),
        .rst   (rst),
        .k     (k),
        .bs    (bs),
        .rate  (rate),
        .word  (word),
        .valid (valid)
    );

    wire [OUTPUTS-1:0] outputs = {valid, word};

    int seed = 6007;

    // -----------------------------------------------------------------------
    // Clock, codes and reset
    // -----------------------------------------------------------------------
    // The clock and the codes run from the start, so rst first rises on
    // flops that have already clocked unknowns. It falls at clk's falling
    // edges. The second reset comes 10 periods after a CIC output, in the
    // middle of the FIR stages' serial runs, and a change of rate later
    // restarts the chain once more. At the 16 kS/s rate the first valid
    // word comes about 1130 periods after each release.
    always #(CLK_HIGH) clk = ~clk;

    always @(posedge clk) begin
        #(CODE_EARLY + ($unsigned($random(seed)) % 12001) * CODE_SPAN / 12000.0);
        k  = 5'd1 + $unsigned($random(seed)) % 29;
        bs = $random(seed);
    end

    initial begin
        #(RESET_AT)               rst  = 1'b1;
        #(RELEASE_AT - RESET_AT)  rst  = 1'b0;
        #(REPEAT_AT - RELEASE_AT) rst  = 1'b1;
        #(RETURN_AT - REPEAT_AT)  rst  = 1'b0;
        #(RATE_AT - RETURN_AT)    rate = 2'b00;
        #(END_AT - RATE_AT);
        report();
        $finish;
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    // Every output bit is checked 1 ps after each change of an input or an
    // output, and on a 5 ns grid in between (2 ps off the bench's edges),
    // from the moment rst first rises to the end. Every flop of the
    // decimator has an asynchronous clear, so no wait is allowed.
    bit [OUTPUTS-1:0] unknown_seen = '0;
    int               instants     = 0;
    int               words        = 0;

    function automatic string output_name(input int index);
        if (index == OUTPUTS - 1)
            return "valid";
        return $sformatf("word[%0d]", index);
    endfunction

    task automatic check_known;
        instants++;
        if ($isunknown(outputs))
            for (int index = 0; index < OUTPUTS; index++)
                if ($isunknown(outputs[index]) && !unknown_seen[index]) begin
                    unknown_seen[index] = 1'b1;
                    $display("UNKNOWN %s at %0.3f ns", output_name(index), $realtime);
                end
    endtask

    always @(outputs or clk or rst or k or bs or rate)
        if ($realtime >= RESET_AT) begin
            #0.001;
            check_known();
        end

    initial begin
        #(RESET_AT + 0.002);
        forever begin
            check_known();
            #(GRID);
        end
    end

    always @(posedge clk)
        if (valid === 1'b1)
            words++;

    // -----------------------------------------------------------------------
    // Results
    // -----------------------------------------------------------------------
    // A run that gave no word has not shown the filters' state, so it says
    // so in place of its results.
    task automatic report;
        int unknown;

        unknown = 0;
        for (int index = 0; index < OUTPUTS; index++)
            unknown += unknown_seen[index];
        $display("COVER words %0d", words);
        if (words == 0)
            $display("no valid word in the run");
        else begin
            $display("RESULT instants %0d", instants);
            $display("RESULT unknown_outputs %0d", unknown);
            $display("RESULT end");
        end
    endtask

endmodule
