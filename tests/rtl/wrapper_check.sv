// ==============================================================
// wrapper_check.sv   Self-checking testbench of the cosim wrapper
// ==============================================================

`timescale 1ns/1ps

module wrapper_check;

    localparam realtime     PERIOD  = 2.5;
    localparam logic [15:0] PATTERN = 16'h63AC;
    localparam logic [15:0] PRESET  = 16'hAAAA;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  mode      = 2'd3;
    logic [2:0]  wake_wait = 3'd0;
    logic [22:0] out;

    logic [15:0] wl;
    logic        cl;
    logic        we;
    logic        wdata;
    logic        sen;
    logic        sleep;
    logic        busy;
    logic        expected;

    assign {wl, cl, we, wdata, sen, sleep, busy, expected} = out;

    cosim_top top (
        .in  ({clk, rst_n, mode, wake_wait}),
        .out (out)
    );

    always #(PERIOD / 2) clk = !clk;

    // --------------------------------------------------------------
    // Failure log
    // --------------------------------------------------------------

    int failures = 0;
    bit checking = 1'b0;

    function automatic void fail(string message);
        failures++;
        if (failures <= 40)
            $display("FAIL  %0.3f ns  mode %0d wait %0d  %s", $realtime, mode, wake_wait, message);
    endfunction

    function automatic int word_of(logic [15:0] lines);
        for (int i = 0; i < 16; i++)
            if (lines[i])
                return i;
        return -1;
    endfunction

    // --------------------------------------------------------------
    // Edge alignment
    // --------------------------------------------------------------

    // Outputs are flops, so after release any change away from a rising
    // clock edge is a glitch or a timing error.
    realtime last_edge = 0.0;

    always @(posedge clk)
        last_edge = $realtime;

    always @(out)
        if (checking && rst_n === 1'b1 && $realtime != last_edge)
            fail("output changed away from a rising clock edge");

    // --------------------------------------------------------------
    // Cycle monitor
    // --------------------------------------------------------------

    int          cycle;
    logic [15:0] memory;

    logic [15:0] last_wl;
    logic        last_cl;
    logic        last_we;
    logic        last_sen;
    logic        last_sleep;
    logic        last_busy;
    logic        last_expected;

    int          reads;
    int          writes;
    int          read_word    [64];
    logic        read_expect  [64];
    int          sen_cycle    [64];
    int          write_word   [64];
    logic        write_data   [64];
    logic        write_asleep [64];

    int          word;
    int          wl_cycle;
    int          write_cycle;
    int          first_wl_cycle;
    int          read_end_cycle;
    int          sleep_falls;
    int          sleep_rises;
    int          sleep_fall_cycle;
    int          sleep_rise_cycle;
    bit          expect_moved;

    task automatic clear_monitor(logic [15:0] preset);
        cycle            = 0;
        memory           = preset;
        reads            = 0;
        writes           = 0;
        word             = -1;
        wl_cycle         = -1;
        write_cycle      = -1;
        first_wl_cycle   = -1;
        read_end_cycle   = -1;
        sleep_falls      = 0;
        sleep_rises      = 0;
        sleep_fall_cycle = -1;
        sleep_rise_cycle = -1;
        expect_moved     = 1'b0;
        last_wl          = '0;
        last_cl          = 1'b0;
        last_we          = 1'b0;
        last_sen         = 1'b0;
        last_sleep       = 1'b1;
        last_busy        = 1'b0;
        last_expected    = 1'b0;
    endtask

    always @(posedge clk) begin
        #(PERIOD / 5);
        if (checking)
            sample();
    end

    task automatic sample();
        if ($isunknown(out))
            fail($sformatf("unknown output %b", out));
        else if (rst_n !== 1'b1) begin
            if (wl != 0 || cl || we || wdata || sen || !sleep || busy || expected)
                fail($sformatf("outputs in reset %b", out));
        end else
            check_cycle();
    endtask

    task automatic check_cycle();
        cycle++;

        // static rules
        if (!$onehot0(wl))
            fail($sformatf("word lines not one-hot %h", wl));
        if (cl && wl == 0)
            fail("CL without a word line");
        if (sen && !cl)
            fail("SEN without CL");
        if (we && (wl == 0 || cl))
            fail("WE without a word line or with CL");
        if (wl != 0 && !(cl ^ we))
            fail("word line with neither or both of CL and WE");
        if (sleep && (cl || sen))
            fail("CL or SEN high in sleep");
        if ((wl != 0 || cl || sen || we) && !busy)
            fail("array pulse while not busy");

        // expect moves only when an access starts, and that access is a read
        if (expected != last_expected) begin
            if (!(busy && !last_busy))
                fail("expect changed away from an access start");
            expect_moved = 1'b1;
        end

        // read word line
        if (wl != 0 && last_wl == 0 && cl) begin
            word     = word_of(wl);
            wl_cycle = cycle;
            if (first_wl_cycle < 0)
                first_wl_cycle = cycle;
            if (last_cl || sen)
                fail("CL or SEN already high at the word line");
            if (expected !== memory[word])
                fail($sformatf("expect %b at the word line of word %0d, stored %b",
                               expected, word, memory[word]));
            expect_moved = 1'b0;
        end

        // sense strobe
        if (sen && !last_sen) begin
            if (cycle != wl_cycle + 1)
                fail($sformatf("SEN %0d cycles after the word line", cycle - wl_cycle));
            if (word_of(wl) != word || !cl)
                fail("word line or CL moved before SEN");
            if (expected !== memory[word])
                fail($sformatf("expect %b at SEN of word %0d, stored %b",
                               expected, word, memory[word]));
            if (reads < 64) begin
                read_word[reads]   = word;
                read_expect[reads] = expected;
                sen_cycle[reads]   = cycle;
            end
            reads++;
        end

        // end of a read
        if (wl == 0 && last_wl != 0 && last_cl) begin
            if (cl || sen)
                fail("CL or SEN outlasts the word line");
            if (reads == 0 || cycle != sen_cycle[(reads - 1) % 64] + 1)
                fail("read word line does not fall one cycle after SEN");
            if (busy)
                fail("busy still high at the end of a read");
            if (expected !== memory[word])
                fail("expect lost at the end of a read");
            read_end_cycle = cycle;
        end
        if (!cl && last_cl && wl != 0)
            fail("CL fell before the word line");
        if (!sen && last_sen && (cl || wl != 0))
            fail("SEN fell apart from the word line");

        // write pulse
        if (wl != 0 && last_wl == 0 && we) begin
            write_cycle = cycle;
            if (writes < 64) begin
                write_word[writes]   = word_of(wl);
                write_data[writes]   = wdata;
                write_asleep[writes] = sleep;
            end
            writes++;
            memory[word_of(wl)] = wdata;
            if (expect_moved)
                fail("expect changed at the start of a write");
        end
        if (last_we && !we && (wl != 0 || cycle != write_cycle + 1))
            fail("write pulse is not one cycle");
        if (write_cycle > 0 && cycle == write_cycle + 2 && busy)
            fail("write does not end after one recovery cycle");

        // sleep
        if (!sleep && last_sleep) begin
            sleep_falls++;
            sleep_fall_cycle = cycle;
            if (!(busy && !last_busy))
                fail("SLEEP fell without a read starting");
        end
        if (sleep && !last_sleep) begin
            sleep_rises++;
            sleep_rise_cycle = cycle;
            if (busy || wl != 0)
                fail("SLEEP rose during an access");
        end

        last_wl       = wl;
        last_cl       = cl;
        last_we       = we;
        last_sen      = sen;
        last_sleep    = sleep;
        last_busy     = busy;
        last_expected = expected;
    endtask

    // --------------------------------------------------------------
    // Runs
    // --------------------------------------------------------------

    task automatic run(input logic [1:0] run_mode, input logic [2:0] run_wait, input int cycles);
        @(negedge clk);
        checking  = 1'b0;
        rst_n     = 1'b0;
        mode      = run_mode;
        wake_wait = run_wait;
        clear_monitor(run_mode == 2'd0 ? 16'bx : PRESET);
        checking  = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (cycles) @(posedge clk);
        #(PERIOD / 2);
        checking = 1'b0;
        $display("run   mode %0d wait %0d  reads %0d writes %0d  SLEEP fell at %0d rose at %0d",
                 run_mode, run_wait, reads, writes, sleep_fall_cycle, sleep_rise_cycle);
    endtask

    task automatic check_count(string what, int seen, int wanted);
        if (seen != wanted)
            fail($sformatf("%s %0d, wanted %0d", what, seen, wanted));
    endtask

    task automatic check_pattern();
        logic value;

        run(2'd0, 3'd1, 300);
        check_count("reads", reads, 32);
        check_count("writes", writes, 32);
        for (int i = 0; i < 32 && i < reads && i < writes; i++) begin
            value = PATTERN[i % 16] ^ (i >= 16);
            check_count($sformatf("read %0d word", i), read_word[i], i % 16);
            check_count($sformatf("write %0d word", i), write_word[i], i % 16);
            if (read_expect[i] !== value)
                fail($sformatf("read %0d expect %b, wanted %b", i, read_expect[i], value));
            if (write_data[i] !== value)
                fail($sformatf("write %0d data %b, wanted %b", i, write_data[i], value));
            if (i < 16 && write_asleep[i] !== 1'b1)
                fail($sformatf("write %0d woke the array", i));
        end
        check_count("SLEEP falls", sleep_falls, 1);
        check_count("SLEEP rises", sleep_rises, 0);
        check_count("wake to first word line", first_wl_cycle - sleep_fall_cycle, 2);
        check_count("first read start", sleep_fall_cycle, 1 + 16 * 4);
    endtask

    task automatic check_wake(input logic [2:0] run_wait);
        run(2'd1, run_wait, 30);
        check_count("reads", reads, 1);
        check_count("writes", writes, 0);
        if (reads > 0) begin
            check_count("read word", read_word[0], 1);
            if (read_expect[0] !== 1'b1)
                fail("wake read expect is not 1");
        end
        check_count("SLEEP falls", sleep_falls, 1);
        check_count("SLEEP rises", sleep_rises, 1);
        check_count("read start", sleep_fall_cycle, 5);
        check_count("wake to word line", first_wl_cycle - sleep_fall_cycle, run_wait + 1);
        check_count("read end to SLEEP", sleep_rise_cycle - read_end_cycle, 1);
    endtask

    task automatic check_alternating(input logic [2:0] run_wait);
        run(2'd2, run_wait, 60);
        check_count("reads", reads, 9);
        check_count("writes", writes, 0);
        for (int i = 0; i < 9 && i < reads; i++) begin
            check_count($sformatf("read %0d word", i), read_word[i], i % 2);
            if (read_expect[i] !== (i % 2 == 1 ? 1'b1 : 1'b0))
                fail($sformatf("read %0d expect %b", i, read_expect[i]));
            if (i > 0)
                check_count($sformatf("read %0d spacing", i), sen_cycle[i] - sen_cycle[i - 1], 4);
        end
        check_count("SLEEP falls", sleep_falls, 1);
        check_count("SLEEP rises", sleep_rises, 1);
        check_count("read start", sleep_fall_cycle, 1);
        check_count("wake to word line", first_wl_cycle - sleep_fall_cycle, run_wait + 1);
        check_count("read end to SLEEP", sleep_rise_cycle - read_end_cycle, 1);
    endtask

    task automatic check_idle();
        run(2'd3, 3'd0, 20);
        check_count("reads", reads, 0);
        check_count("writes", writes, 0);
        check_count("SLEEP falls", sleep_falls, 0);
    endtask

    initial begin
        #(PERIOD / 5);
        rst_n = 1'b0;

        check_pattern();
        check_wake(3'd0);
        check_wake(3'd2);
        check_alternating(3'd1);
        check_idle();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
