// ---------------------------------------------------------------------------
// decim_power.sv  Switching activity of the routed decimator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Runs the routed netlist with the kit's functional cell models on the
// -1.5 dBFS tone record at 4 kS/s, where every stage runs, and dumps the
// activity for report_power once every filter holds data.
module decim_power;

    localparam real PERIOD     = 500.0;
    localparam real CODE_DELAY = 100.0;
    localparam int  RECORD     = 20090;
    localparam int  DUMP_FROM  = 3000;
    localparam int  DUMP_TO    = 7000;

    logic        clk  = 1'b0;
    logic        rst  = 1'b1;
    logic [4:0]  k    = '0;
    logic        bs   = 1'b0;
    logic [1:0]  rate = 2'b00;
    logic [23:0] word;
    logic        valid;

    logic [7:0]  codes [RECORD];
    string       path;
    int          words = 0;

    zoom_decim dut (
        .clk   (clk),
        .rst   (rst),
        .k     (k),
        .bs    (bs),
        .rate  (rate),
        .word  (word),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        if (valid === 1'b1)
            words++;

    initial begin
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes= file");
        $readmemh(path, codes);
        if ($isunknown(codes[RECORD - 1]))
            $fatal(1, "the codes file holds fewer than %0d periods", RECORD);

        // Each edge takes the code set after the edge before
        {bs, k} = codes[0][5:0];
        repeat (3) @(negedge clk);
        rst = 1'b0;
        for (int index = 0; index < DUMP_TO; index++) begin
            @(posedge clk);
            if (index == DUMP_FROM) begin
                $dumpfile("decim_power.vcd");
                $dumpvars(0, dut);
            end
            #(CODE_DELAY) {bs, k} = codes[index + 1][5:0];
        end
        $dumpoff;

        $display("RESULT dumped_periods %0d", DUMP_TO - DUMP_FROM);
        $display("RESULT words %0d", words);
        $display("RESULT end");
        $finish;
    end

endmodule
