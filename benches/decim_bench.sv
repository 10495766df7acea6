// ---------------------------------------------------------------------------
// decim_bench.sv  Self-checking testbench of zoom_decim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module decim_bench;

    localparam real CLK_HIGH   = 250.0;
    localparam real CODE_EARLY = 40.0;
    localparam real CODE_LATE  = 160.0;
    localparam real SETTLE     = 20.0;
    localparam int  LATENCY    = 64;
    localparam int  SHOWN      = 40;

    localparam logic [23:0] WORD_HIGH = 24'h7fffff;
    localparam logic [23:0] WORD_LOW  = 24'h800000;

    // How a segment starts: a record from reset, rst within it, a change of rate
    typedef enum int {NEW, RESET, RATE} start_kind;

    logic        clk  = 1'b0;
    logic        rst  = 1'b0;
    logic [4:0]  k    = '0;
    logic        bs   = 1'b0;
    logic [1:0]  rate = '0;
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

    always #(CLK_HIGH) clk = ~clk;

    int seed = 5003;

    int checks   = 0;
    int failures = 0;

    // -----------------------------------------------------------------------
    // Plan and vectors
    // -----------------------------------------------------------------------
    string folder;
    string plan_name[$], plan_record[$];
    int    plan_start[$], plan_rate[$], plan_first[$], plan_periods[$];
    byte   codes[$];

    function automatic int open_vectors(input string name);
        int handle;

        handle = $fopen({folder, "/", name}, "r");
        if (handle == 0)
            $fatal(1, "cannot open %s/%s", folder, name);
        return handle;
    endfunction

    // A line without its end of line and trailing blanks
    function automatic string trimmed(input string line);
        int last;

        last = line.len() - 1;
        while (last >= 0 && (line[last] == 8'd10 || line[last] == 8'd13 || line[last] == 8'd32))
            last--;
        return line.substr(0, last);
    endfunction

    function automatic bit skipped(input string line);
        return line.len() == 0 || (line.len() >= 2 && line.substr(0, 1) == "//");
    endfunction

    task automatic read_plan;
        int        handle, rate_code, first, periods, previous_end;
        string     line, name, record, start, previous, rest;
        start_kind kind;

        handle = open_vectors("plan.txt");
        while ($fgets(line, handle)) begin
            line = trimmed(line);
            if (skipped(line))
                continue;
            if ($sscanf(line, "%s %s %s %d %d %d %s", name, record, start, rate_code, first, periods, rest) != 6
                    || rate_code < 0 || rate_code > 3 || first < 0 || periods < 1)
                $fatal(1, "unreadable plan line: %s", line);
            if (start == "new")
                kind = NEW;
            else if (start == "reset")
                kind = RESET;
            else if (start == "rate")
                kind = RATE;
            else
                $fatal(1, "segment %s starts by %s", name, start);
            // rst must be high for one edge at least, a change of rate may drop none
            if (kind != NEW && (record != previous || first < previous_end + (kind == RESET)))
                $fatal(1, "segment %s does not continue a record", name);
            previous     = record;
            previous_end = first + periods;
            plan_name.push_back(name);
            plan_record.push_back(record);
            plan_start.push_back(kind);
            plan_rate.push_back(rate_code);
            plan_first.push_back(first);
            plan_periods.push_back(periods);
        end
        $fclose(handle);
        if (plan_name.size() == 0)
            $fatal(1, "the plan holds no segment");
    endtask

    task automatic read_codes(input string record);
        int    handle, code;
        string line;

        codes.delete();
        handle = open_vectors({record, ".codes"});
        while ($fgets(line, handle)) begin
            line = trimmed(line);
            if (skipped(line))
                continue;
            if ($sscanf(line, "%h", code) != 1 || $sformatf("%02h", code[7:0]) != line
                    || code[4:0] < 1 || code[4:0] > 29 || code > 8'h3f)
                $fatal(1, "unreadable code in %s.codes: %s", record, line);
            codes.push_back(byte'(code));
        end
        $fclose(handle);
    endtask

    // -----------------------------------------------------------------------
    // Segment under check
    // -----------------------------------------------------------------------
    // zero_edge is the count of the rising edge that takes the segment's
    // sample 0, so a valid seen at edge e follows input e - zero_edge.
    string       segment_name = "";
    int          segment_start;
    int          segment_rate;
    int          expected_end[$];
    logic [23:0] expected_word[$];
    int          compared;
    int          zero_edge;
    int          edges = 0;

    bit          checking   = 0;
    bit          restarting = 0;
    bit          valid_before;
    logic [23:0] held_word;
    real         rise_time     = 0.0;
    real         rst_rise_time = -1.0;

    // Coverage
    int words_at_rate[4];
    int k_low, k_high, saturated, after_reset, after_rate;

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("MISMATCH at %0.3f ns: %s", $realtime, text);
    endtask

    task automatic close_segment;
        if (segment_name == "")
            return;
        checks++;
        if (compared < expected_word.size())
            fail($sformatf("%s gave %0d words, the twin %0d", segment_name, compared, expected_word.size()));
    endtask

    task automatic open_segment(input int index);
        int          handle, end_index;
        logic [23:0] value;
        string       line;

        close_segment();
        segment_name  = plan_name[index];
        segment_start = plan_start[index];
        segment_rate  = plan_rate[index];
        expected_end.delete();
        expected_word.delete();
        handle = open_vectors({segment_name, ".words"});
        while ($fgets(line, handle)) begin
            line = trimmed(line);
            if (skipped(line))
                continue;
            if ($sscanf(line, "%d %h", end_index, value) != 2 || $sformatf("%0d %06h", end_index, value) != line
                    || end_index >= plan_periods[index]
                    || (expected_end.size() > 0 && end_index <= expected_end[expected_end.size() - 1]))
                $fatal(1, "unreadable word in %s.words: %s", segment_name, line);
            expected_end.push_back(end_index);
            expected_word.push_back(value);
        end
        $fclose(handle);
        compared   = 0;
        zero_edge  = edges + 1;
        restarting = 0;
    endtask

    // -----------------------------------------------------------------------
    // Words
    // -----------------------------------------------------------------------
    task automatic take_word(input int input_index);
        int          latency;
        logic [23:0] expected;

        checks += 2;
        if (compared >= expected_word.size()) begin
            fail($sformatf("%s word %0d at input %0d: %h beyond the twin's %0d words",
                           segment_name, compared, input_index, word, expected_word.size()));
        end else begin
            expected = expected_word[compared];
            latency  = input_index - expected_end[compared];
            if (word !== expected)
                fail($sformatf("%s word %0d: %h, twin %h", segment_name, compared, word, expected));
            else begin
                words_at_rate[segment_rate]++;
                if (expected == WORD_HIGH || expected == WORD_LOW)
                    saturated++;
                if (segment_start == RESET)
                    after_reset++;
                if (segment_start == RATE)
                    after_rate++;
            end
            if (latency < 1 || latency > LATENCY)
                fail($sformatf("%s word %0d: valid at input %0d, %0d periods after input %0d that completed it",
                               segment_name, compared, input_index, latency, expected_end[compared]));
        end
        compared++;
        held_word = word;
    endtask

    // Outputs settle after each rising edge. The word holds between valids
    // except that rst, and the restart of a change of rate, clear it.
    task automatic check_outputs;
        checks++;
        if (rst === 1'b1) begin
            if (word !== '0 || valid !== 1'b0)
                fail($sformatf("word %h, valid %b while rst is high", word, valid));
            held_word    = '0;
            valid_before = 1'b0;
            return;
        end
        if (valid === 1'b1) begin
            if (valid_before)
                fail($sformatf("%s: valid high for a second period", segment_name));
            take_word(edges - zero_edge);
        end else if (valid !== 1'b0)
            fail($sformatf("%s: valid is %b", segment_name, valid));
        else if (word !== held_word) begin
            if (restarting && word === '0)
                held_word = '0;
            else
                fail($sformatf("%s: word went from %h to %h without valid", segment_name, held_word, word));
        end
        valid_before = valid === 1'b1;
    endtask

    always @(posedge clk) begin
        edges++;
        rise_time = $realtime;
        if (checking) begin
            #(SETTLE);
            check_outputs();
        end
    end

    // Registered outputs move only at a rising edge, or when rst rises
    always @(word or valid)
        if (checking) begin
            checks++;
            if ($realtime != rise_time && $realtime != rst_rise_time)
                fail($sformatf("word or valid moved %0.3f ns after clk rose", $realtime - rise_time));
        end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    int periods_driven = 0;

    function automatic int draw(input int span);
        draw = $unsigned($random(seed)) % span;
    endfunction

    // The ends of the window come up every 97 periods, the rest is drawn
    function automatic real code_delay;
        periods_driven++;
        if (periods_driven % 97 == 0)
            return CODE_EARLY;
        if (periods_driven % 97 == 48)
            return CODE_LATE;
        return CODE_EARLY + draw($rtoi((CODE_LATE - CODE_EARLY) * 100.0) + 1) * 0.01;
    endfunction

    // One period: the code taken at the next rising edge
    task automatic apply(input int index);
        logic [7:0] code;

        code = codes[index];
        @(posedge clk);
        #(code_delay());
        {bs, k} = code[5:0];
        if (code[4:0] == 5'd1)
            k_low++;
        if (code[4:0] == 5'd29)
            k_high++;
    endtask

    // rst rises at a drawn instant of the period after the edge that took
    // the last input, and zoom_ctrl clears k and bs with it
    task automatic assert_reset;
        @(posedge clk);
        #(0.3 + draw(49941) * 0.01);
        checking      = 1;
        rst_rise_time = $realtime;
        rst           = 1'b1;
        k             = '0;
        bs            = 1'b0;
        #0.001;
        checks++;
        if (word !== '0 || valid !== 1'b0)
            fail($sformatf("word %h, valid %b just after rst rose", word, valid));
    endtask

    // Sample 0's code goes out while rst is high, which falls at the next
    // falling edge of clk, as zoom_ctrl releases it
    task automatic release_reset(input int index);
        apply(plan_first[index]);
        open_segment(index);
        @(negedge clk);
        rst = 1'b0;
    endtask

    task automatic run_segment(input int index);
        int first, last;

        first = plan_first[index];
        last  = first + plan_periods[index] - 1;

        if (plan_start[index] == NEW)
            read_codes(plan_record[index]);
        if (last >= codes.size())
            $fatal(1, "segment %s runs past its record", plan_name[index]);

        case (plan_start[index])
            NEW: begin
                assert_reset();
                @(posedge clk);
                #(code_delay());
                rate = 2'(plan_rate[index]);
                repeat (draw(4))
                    @(posedge clk);
                release_reset(index);
            end
            RESET: begin
                assert_reset();
                repeat (first - (plan_first[index - 1] + plan_periods[index - 1]) - 1)
                    @(posedge clk);
                release_reset(index);
            end
            RATE: begin
                restarting = 1;
                fork
                    begin
                        @(posedge clk);
                        #(code_delay());
                        rate = 2'(plan_rate[index]);
                    end
                    for (int dropped = plan_first[index - 1] + plan_periods[index - 1]; dropped < first; dropped++)
                        apply(dropped);
                join
                apply(first);
                open_segment(index);
            end
        endcase

        for (int sample = first + 1; sample <= last; sample++)
            apply(sample);
    endtask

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
        for (int code = 0; code < 4; code++)
            require_case($sformatf("words_rate%0d", code), words_at_rate[code]);
        require_case("k_low",             k_low);
        require_case("k_high",            k_high);
        require_case("saturated_words",   saturated);
        require_case("words_after_reset", after_reset);
        require_case("words_after_rate",  after_rate);
        $display("RESULT checks %0d", checks);
        $display("RESULT failures %0d", failures);
        $display("RESULT end");
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", folder))
            $fatal(1, "no vector folder given (+vectors=DIR)");
        read_plan();

        foreach (plan_name[index])
            run_segment(index);
        assert_reset();
        close_segment();

        report();
        $finish;
    end

endmodule
