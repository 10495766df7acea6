// ---------------------------------------------------------------------------
// logic_bench.sv  Self-checking testbench of zoom_ctrl
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Reference model
// ---------------------------------------------------------------------------
// Written from the converter's behaviour, event by event, with integers:
// the answers taken since clk rose give the trial code, and the units are
// laid out one by one from the pointer.
module zoom_ctrl_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        phi2,
    input  logic        ready,
    input  logic        cmp,
    input  logic        fine
);

    localparam int UNITS = 31;

    // Expected outputs
    logic [30:0] sel;
    logic [4:0]  k, dout, trial;
    logic        bs, late, rst, pre, go;

    // Known once rst_n has fallen, and once clk has fallen
    bit outputs_known = 0;
    bit sar_known     = 0;

    int answers;
    int code;
    int pointer;
    int edges_since_release;
    int falls_after_pre;
    bit running;

    // Coverage
    int selections, late_periods, releases, rst_ends, rst_deferred, extra_readies;
    int clamped_low, clamped_high, empty_sets, full_sets, wraps;

    assign trial = !sar_known    ? 5'bx
                 : answers >= 5  ? 5'(code)
                 :                 5'(code + (16 >> answers));
    assign go    = sar_known && clk && !phi2 && !ready && answers < 6;

    // Asynchronous reset
    always @(negedge rst_n) begin
        outputs_known       = 1;
        running             = 0;
        edges_since_release = 0;
        sel                 = '0;
        k                   = '0;
        bs                  = 1'b0;
        dout                = '0;
        pointer             = 0;
        late                = 1'b0;
        rst                 = 1'b1;
        pre                 = 1'b1;
        falls_after_pre     = 0;
    end

    // Two rising edges of clk with rst_n high release the logic
    always @(posedge clk)
        if (rst_n === 1'b1 && !running) begin
            edges_since_release++;
            if (edges_since_release == 2) begin
                running = 1;
                releases++;
            end
        end

    // Comparator answers while clk is high; a ready after the sixth changes nothing
    always @(posedge ready)
        if (clk === 1'b1 && sar_known && answers < 6) begin
            if (answers < 5 && cmp)
                code += 16 >> answers;
            if (answers == 5 && running)
                select_units();
            answers++;
        end else if (clk === 1'b1 && sar_known)
            extra_readies++;

    // End of the conversion window
    always @(negedge clk) begin
        if (running) begin
            late = answers < 6;
            if (late)
                late_periods++;
            if (pre)
                pre = 1'b0;
            else if (rst) begin
                falls_after_pre++;
                if (falls_after_pre >= 2 && answers == 6) begin
                    rst = 1'b0;
                    rst_ends++;
                end else if (falls_after_pre >= 2)
                    rst_deferred++;
            end
        end
        sar_known = 1;
        answers   = 0;
        code      = 0;
    end

    // Clamp, unit count and rotation
    task automatic select_units;
        int coarse, count;

        coarse = code;
        if (coarse < 1) begin
            coarse = 1;
            clamped_low++;
        end
        if (coarse > 29) begin
            coarse = 29;
            clamped_high++;
        end
        count = coarse - 1 + (fine ? 3 : 0);

        sel = '0;
        for (int unit = 0; unit < count; unit++)
            sel[(pointer + unit) % UNITS] = 1'b1;
        if (pointer + count >= UNITS)
            wraps++;
        pointer = (pointer + count) % UNITS;

        k    = 5'(coarse);
        bs   = fine;
        dout = 5'(count);
        selections++;
        if (count == 0)
            empty_sets++;
        if (count == UNITS)
            full_sets++;
    endtask

endmodule

// ---------------------------------------------------------------------------
// Testbench
// ---------------------------------------------------------------------------
module logic_bench;

    localparam real PERIOD     = 500.0;
    localparam real CLK_HIGH   = 250.0;
    localparam real PHI2_FALL  = 2.5;
    localparam real PHI2_RISE  = 258.0;
    localparam real FINE_VALID = 4.0;
    localparam int  SHOWN      = 40;

    typedef enum int {NORMAL, SLOW, NO_READY, LATE_READY, EXTRA_READY} answer_mode;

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

    zoom_ctrl_model model (
        .clk   (clk),
        .rst_n (rst_n),
        .phi2  (phi2),
        .ready (ready),
        .cmp   (cmp),
        .fine  (fine)
    );

    // Output pins, top bit first: preb pre rstb rst late dout bs k go trial
    wire [4:0] trial = pins_out[4:0];
    wire       go    = pins_out[5];
    wire [4:0] k     = pins_out[10:6];
    wire       bs    = pins_out[11];
    wire [4:0] dout  = pins_out[16:12];
    wire       late  = pins_out[17];
    wire       rst   = pins_out[18];
    wire       rstb  = pins_out[19];
    wire       pre   = pins_out[20];
    wire       preb  = pins_out[21];

    int plan_seed       = 1009;
    int comparator_seed = 2003;
    int fine_seed       = 3001;

    int checks   = 0;
    int failures = 0;

    // -----------------------------------------------------------------------
    // Comparison
    // -----------------------------------------------------------------------
    task automatic compare(input string name, input logic [31:0] got, input logic [31:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("MISMATCH at %0.3f ns: %s is %h, model %h", $realtime, name, got, expected);
        end
    endtask

    task automatic check_outputs;
        if (model.outputs_known) begin
            compare("sel",  sel,  model.sel);
            compare("k",    k,    model.k);
            compare("bs",   bs,   model.bs);
            compare("dout", dout, model.dout);
            compare("late", late, model.late);
            compare("rst",  rst,  model.rst);
            compare("rstb", rstb, !model.rst);
            compare("pre",  pre,  model.pre);
            compare("preb", preb, !model.pre);
        end
        if (model.sar_known) begin
            compare("go",    go,    model.go);
            compare("trial", trial, model.trial);
        end
    endtask

    // Every edge of go, and the code under trial when it rises. Events of
    // the bench lie on a 10 ps grid, so a check 5 ps later sees the step
    // settled.
    always @(go or model.go) begin
        #0.005;
        if (model.sar_known) begin
            compare("go", go, model.go);
            if (model.go)
                compare("trial", trial, model.trial);
        end
    end

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // ready follows go by the settling delay and the latch's decision, with
    // the decision on cmp just ahead of it, and falls soon after go falls.
    // The 1.5 to 8 ns drawn spans the settling delay (5 ns at ss_cold) plus
    // the latch's 1.3 to 2.4 ns at the corners. A comparator whose go falls
    // before it answers is reset and gives none. An extra ready after the
    // sixth stands for a seventh comparator cycle started by go reopening.
    answer_mode plan_mode = NORMAL;
    int         plan_code = 16;
    int         plan_stall;
    real        plan_finish;
    real        period_start;
    int         cycle;

    always @(posedge clk)
        cycle = 0;

    function automatic real comparator_delay(input real low, input real high);
        comparator_delay = low + ($unsigned($random(comparator_seed)) % $rtoi((high - low) * 100.0 + 1.0)) * 0.01;
    endfunction

    task automatic answer;
        int  index;
        bit  decision;
        real delay;

        index = cycle;
        cycle++;
        decision = (index < 5) ? plan_code[4 - index] : $random(comparator_seed);

        if (plan_mode == NO_READY && index == plan_stall) begin
            wait (go !== 1'b1);
            return;
        end

        if (plan_mode == LATE_READY && index == plan_stall) begin
            wait (clk === 1'b0);
            #(comparator_delay(0.5, 3.0));
            cmp = decision;
            #0.2 ready = 1'b1;
            #(comparator_delay(0.5, 2.0));
            cmp = 1'b0;
            #0.1 ready = 1'b0;
            return;
        end

        if (plan_mode == SLOW)
            delay = (index < 5) ? 35.0 : period_start + plan_finish - 0.2 - $realtime;
        else
            delay = comparator_delay(1.5, 8.0);
        if (delay < 0.5)
            delay = 0.5;

        fork : decide
            #(delay);
            wait (go !== 1'b1);
        join_any
        disable decide;
        if (go !== 1'b1)
            return;

        cmp = decision;
        #0.2 ready = 1'b1;
        wait (go !== 1'b1);
        #(comparator_delay(0.3, 1.5));
        cmp = 1'b0;
        #0.1 ready = 1'b0;

        if (plan_mode == EXTRA_READY && index == 5) begin
            #(comparator_delay(0.1, 20.0));
            cmp = $random(comparator_seed);
            #0.2 ready = 1'b1;
            #(comparator_delay(0.5, 2.0));
            cmp = 1'b0;
            #0.1 ready = 1'b0;
            #1.0 check_outputs();
        end
    endtask

    initial
        forever begin
            wait (go === 1'b1);
            answer();
        end

    // -----------------------------------------------------------------------
    // Periods
    // -----------------------------------------------------------------------
    function automatic int draw(input int span);
        draw = $unsigned($random(plan_seed)) % span;
    endfunction

    // A negative code or fine_bit is drawn at random. assert_at and
    // release_at are times after clk rises, and a negative one leaves rst_n
    // alone.
    task automatic period(input answer_mode mode       = NORMAL,
                          input int         code       = -1,
                          input int         fine_bit   = -1,
                          input int         stall      = 0,
                          input real        finish     = 0.0,
                          input real        assert_at  = -1.0,
                          input real        release_at = -1.0);
        bit fine_value;

        plan_mode    = mode;
        plan_code    = (code < 0) ? draw(32) : code;
        plan_stall   = stall;
        plan_finish  = finish;
        fine_value   = (fine_bit < 0) ? draw(2) : fine_bit;
        period_start = $realtime;

        fork
            begin
                clk = 1'b1;
                #(CLK_HIGH) clk = 1'b0;
            end
            begin
                #(PHI2_FALL) phi2 = 1'b0;
                #(PHI2_RISE - PHI2_FALL) phi2 = 1'b1;
            end
            // The fine comparator latches after clkf rises and resets after
            // phi2 rises, so its output is drawn at random outside that window.
            begin
                #(FINE_VALID) fine = fine_value;
                #(PHI2_RISE - FINE_VALID) fine = $random(fine_seed);
            end
            if (assert_at >= 0.0) begin
                #(assert_at) rst_n = 1'b0;
            end
            if (release_at >= 0.0) begin
                #(release_at) rst_n = 1'b1;
            end
            begin
                #1.005 check_outputs();
                #149.0 check_outputs();
                #95.0  check_outputs();
                #7.0   check_outputs();
                #243.0 check_outputs();
            end
            #(PERIOD);
        join
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    // Release instants after clk rises: both sides of each clk and phi2
    // edge, clk high before and after phi2 falls, the SAR's cycles, clk low
    // while phi1 is still high, and clk low in phi2.
    real release_times[] = '{0.3, 1.5, 2.3, 2.7, 6.0, 20.0, 45.0, 150.0,
                             249.7, 250.3, 251.5, 257.7, 258.3, 380.0, 499.7};
    real assert_times[]  = '{120.0, 30.0, 260.0, 2.6, 499.5};
    int  directed_codes[] = '{0, 1, 2, 15, 16, 28, 29, 30, 31};
    real slow_finishes[]  = '{200.0, 249.5, 249.9, 250.1, 251.0};

    task automatic normal_periods(input int count);
        repeat (count) period();
    endtask

    initial begin
        // Power-up with rst_n low, released in the second period
        period(.assert_at(10.0));
        period(.release_at(300.0));
        normal_periods(40);

        // Clamp edges and the fine bit
        foreach (directed_codes[i])
            for (int fine_bit = 0; fine_bit < 2; fine_bit++)
                period(.code(directed_codes[i]), .fine_bit(fine_bit));

        // Reset released in each phase, with a stall in the rst sequence
        foreach (release_times[i]) begin
            period(.assert_at(assert_times[i % assert_times.size()]));
            period(.release_at(release_times[i]));
            for (int after = 1; after <= 6; after++)
                if (after == 2 + i % 3 && i % 4 == 1)
                    period(.mode(NO_READY), .stall(i % 6));
                else if (after == 2 + i % 3 && i % 4 == 3)
                    period(.mode(LATE_READY), .stall(i % 6));
                else
                    period();
        end

        // Stalled comparator at each cycle
        for (int stall = 0; stall < 6; stall++) begin
            period(.mode(NO_READY), .stall(stall));
            period();
            period(.mode(LATE_READY), .stall(stall));
            period();
        end
        period(.mode(NO_READY), .stall(2));
        period(.mode(LATE_READY), .stall(4));
        period(.mode(NO_READY), .stall(5));
        normal_periods(2);

        // Seventh ready, then a normal conversion
        repeat (8) begin
            period(.mode(EXTRA_READY));
            period();
        end
        period(.mode(EXTRA_READY), .code(31), .fine_bit(1));
        period(.mode(EXTRA_READY), .code(0), .fine_bit(0));
        normal_periods(2);

        // Slow comparator finishing near the falling edge
        foreach (slow_finishes[i]) begin
            period(.mode(SLOW), .finish(slow_finishes[i]));
            period();
        end

        // Random mix, with an occasional reset
        repeat (160) begin
            int roll;
            roll = draw(100);
            if (roll < 80)
                period();
            else if (roll < 87)
                period(.mode(NO_READY), .stall(draw(6)));
            else if (roll < 93)
                period(.mode(LATE_READY), .stall(draw(6)));
            else if (roll < 97)
                // Odd hundredths of a ns keep ready off the falling edge itself
                period(.mode(SLOW), .finish(230.01 + draw(2000) * 0.02));
            else begin
                period(.assert_at(draw(4990) * 0.1 + 0.33));
                period(.release_at(draw(4990) * 0.1 + 0.33));
            end
        end
        normal_periods(4);

        report();
        $finish;
    end

    // -----------------------------------------------------------------------
    // Results
    // -----------------------------------------------------------------------
    task automatic require_case(input string name, input int count);
        $display("COVER %s %0d", name, count);
        if (count == 0) begin
            failures++;
            $display("UNREACHED case %s", name);
        end
    endtask

    task automatic report;
        require_case("selections",     model.selections);
        require_case("late_periods",   model.late_periods);
        require_case("releases",       model.releases);
        require_case("rst_ends",       model.rst_ends);
        require_case("rst_deferred",   model.rst_deferred);
        require_case("clamped_low",    model.clamped_low);
        require_case("clamped_high",   model.clamped_high);
        require_case("empty_sets",     model.empty_sets);
        require_case("full_sets",      model.full_sets);
        require_case("pointer_wraps",  model.wraps);
        require_case("extra_readies",  model.extra_readies);
        $display("RESULT checks %0d", checks);
        $display("RESULT failures %0d", failures);
        $display("RESULT end");
    endtask

endmodule
