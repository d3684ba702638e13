// ==============================================================
// logic_tb.sv   Self-checking testbench of the sequencer
// ==============================================================

`timescale 1ns/1ps

module logic_tb;

    localparam realtime PERIOD         = 2.5;
    localparam realtime DRIVE          = 0.25;
    localparam int      CYCLES         = 20000;
    localparam int      SEED           = 20261225;
    localparam int      START_PERCENT  = 40;
    localparam int      SLEEP_PERCENT  = 25;
    localparam int      RESET_PERMILLE = 10;
    localparam int      SHOWN          = 30;

    // --------------------------------------------------------------
    // Sequencer and read path model
    // --------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b1;
    logic        start     = 1'b0;
    logic        write     = 1'b0;
    logic [3:0]  addr      = '0;
    logic        din       = 1'b0;
    logic [2:0]  wake_wait = '0;
    logic        sleep_req = 1'b0;

    logic        sleep;
    logic        cl;
    logic        sen;
    logic        we;
    logic        wdata;
    logic        busy;
    logic [15:0] wl;

    logic        dout;
    real         against_ua = 0.0;
    real         sleep_na;
    real         delay_ns;
    real         wake_ns;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .write     (write),
        .addr      (addr),
        .din       (din),
        .wake_wait (wake_wait),
        .sleep_req (sleep_req),
        .sleep     (sleep),
        .cl        (cl),
        .sen       (sen),
        .we        (we),
        .wdata     (wdata),
        .busy      (busy),
        .wl        (wl)
    );

    readpath_model column (
        .wl           (wl),
        .cl           (cl),
        .we           (we),
        .din          (wdata),
        .sen          (sen),
        .sleep        (sleep),
        .i_against_ua (against_ua),
        .dout         (dout),
        .sleep_na     (sleep_na),
        .delay_ns     (delay_ns),
        .wake_ns      (wake_ns)
    );

    always #(PERIOD / 2) clk = !clk;

    // --------------------------------------------------------------
    // Failure log
    // --------------------------------------------------------------

    int failures = 0;
    bit checking = 1'b0;

    function automatic void fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL  %0.3f ns  %s", $realtime, message);
    endfunction

    // --------------------------------------------------------------
    // Reference timeline
    // --------------------------------------------------------------

    // The reference keeps the access as a count of rising edges since
    // the edge that accepted it, and places every output on that count.
    // A read that finds SLEEP high raises WL and CL wake_wait + 1 edges
    // after that edge, and one that finds it low after one edge. SEN
    // follows WL by one edge, and WL, CL, SEN and busy fall one edge
    // after SEN. A write raises WL and WE on the first edge, drops them
    // on the second, and keeps busy through one recovery cycle.

    bit          active;
    bit          writing;
    bit          from_sleep;
    int          word;
    int          lead;
    int          phase;
    bit          asleep;
    logic        held_data;

    logic        expect_sleep;
    logic        expect_cl;
    logic        expect_sen;
    logic        expect_we;
    logic        expect_wdata;
    logic        expect_busy;
    logic [15:0] expect_wl;

    // stored data
    logic        memory [16];
    bit          known  [16];

    // Finished read awaiting its DOUT check, kept through a reset
    // because the output latch holds DOUT.
    bit          read_due;
    int          read_word;
    int          read_wait;
    bit          read_from_sleep;

    function automatic int finish_phase();
        return writing ? 3 : lead + 3;
    endfunction

    task automatic place_outputs();
        bit lines;
        if (writing)
            lines = active && phase == 1;
        else
            lines = active && phase >= lead + 1 && phase <= lead + 2;
        expect_wl    = lines ? 16'd1 << word : 16'd0;
        expect_cl    = lines && !writing;
        expect_we    = lines && writing;
        expect_sen   = active && !writing && phase == lead + 2;
        expect_busy  = active;
        expect_sleep = asleep;
        expect_wdata = held_data;
    endtask

    task automatic clear_reference();
        active    = 1'b0;
        writing   = 1'b0;
        phase     = 0;
        lead      = 0;
        asleep    = 1'b1;
        held_data = 1'b0;
        place_outputs();
    endtask

    initial begin
        for (int i = 0; i < 16; i++) begin
            memory[i] = 1'bx;
            known[i]  = 1'b0;
        end
        read_due = 1'b0;
        clear_reference();
    end

    // --------------------------------------------------------------
    // Case counts
    // --------------------------------------------------------------

    int writes_of     [2][16];
    int reads_of      [2][16];
    int sleep_reads   [8];
    int awake_reads;
    int unchecked_reads;
    int starts_busy;
    int requests_busy;
    int sleeps_idle;
    int resets_read;
    int resets_read_lines;
    int resets_read_wait;
    int resets_write;
    int resets_write_lines;
    int resets_idle;
    int resets;
    int dout_checks;
    int output_checks;

    initial begin
        for (int i = 0; i < 16; i++) begin
            writes_of[0][i] = 0;
            writes_of[1][i] = 0;
            reads_of[0][i]  = 0;
            reads_of[1][i]  = 0;
        end
        for (int i = 0; i < 8; i++)
            sleep_reads[i] = 0;
        awake_reads         = 0;
        unchecked_reads     = 0;
        starts_busy         = 0;
        requests_busy       = 0;
        sleeps_idle         = 0;
        resets_read         = 0;
        resets_read_lines   = 0;
        resets_read_wait    = 0;
        resets_write        = 0;
        resets_write_lines  = 0;
        resets_idle         = 0;
        resets              = 0;
        dout_checks         = 0;
        output_checks       = 0;
    end

    // --------------------------------------------------------------
    // Reference on each edge
    // --------------------------------------------------------------

    // Inputs change only away from the clock edges, so the reference
    // reads them here without racing the sequencer.
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (active) begin
                phase++;
                if (start)
                    starts_busy++;
                if (sleep_req)
                    requests_busy++;

                // write done as WL and WE fall
                if (writing && phase == 2) begin
                    memory[word] = held_data;
                    known[word]  = 1'b1;
                    writes_of[held_data][word]++;
                end

                if (phase == finish_phase()) begin
                    active = 1'b0;
                    if (!writing) begin
                        read_due        = 1'b1;
                        read_word       = word;
                        read_wait       = lead;
                        read_from_sleep = from_sleep;
                    end
                end
            end else if (start) begin
                active  = 1'b1;
                phase   = 0;
                writing = write;
                word    = addr;
                if (write) begin
                    held_data = din;
                end else begin
                    from_sleep = asleep;
                    lead       = asleep ? wake_wait : 0;
                    asleep     = 1'b0;
                end
            end else if (sleep_req) begin
                if (!asleep)
                    sleeps_idle++;
                asleep = 1'b1;
            end
            place_outputs();
        end
    end

    always @(negedge rst_n) begin
        resets++;
        if (!active)
            resets_idle++;
        else if (writing) begin
            resets_write++;
            if (phase == 1)
                resets_write_lines++;

            // a write cut before WL falls leaves its word unknown
            if (phase < 2) begin
                memory[word] = 1'bx;
                known[word]  = 1'b0;
            end
        end else begin
            resets_read++;
            if (phase >= lead + 1)
                resets_read_lines++;
            else if (from_sleep && lead > 0)
                resets_read_wait++;
        end
        clear_reference();
    end

    // --------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------

    task automatic compare(string when);
        output_checks++;
        if (sleep !== expect_sleep)
            fail($sformatf("%s  sleep %b, expected %b", when, sleep, expect_sleep));
        if (cl !== expect_cl)
            fail($sformatf("%s  cl %b, expected %b", when, cl, expect_cl));
        if (sen !== expect_sen)
            fail($sformatf("%s  sen %b, expected %b", when, sen, expect_sen));
        if (we !== expect_we)
            fail($sformatf("%s  we %b, expected %b", when, we, expect_we));
        if (wdata !== expect_wdata)
            fail($sformatf("%s  wdata %b, expected %b", when, wdata, expect_wdata));
        if (busy !== expect_busy)
            fail($sformatf("%s  busy %b, expected %b", when, busy, expect_busy));
        if (wl !== expect_wl)
            fail($sformatf("%s  wl %h, expected %h", when, wl, expect_wl));
    endtask

    task automatic check_read();
        string source;
        read_due = 1'b0;
        if (read_from_sleep)
            sleep_reads[read_wait]++;
        else
            awake_reads++;

        if (!known[read_word]) begin
            unchecked_reads++;
            return;
        end
        dout_checks++;
        reads_of[memory[read_word]][read_word]++;
        if (dout !== memory[read_word]) begin
            if (read_from_sleep)
                source = $sformatf("from sleep, wait %0d", read_wait);
            else
                source = "awake";
            fail($sformatf("read of word %0d %s  dout %b, written %b", read_word, source,
                           dout, memory[read_word]));
        end
    endtask

    always @(negedge clk) begin
        if (checking) begin
            compare("cycle");
            if (read_due)
                check_read();
        end
    end

    always @(negedge rst_n) begin
        #(PERIOD / 25);
        if (checking)
            compare("reset");
    end

    // --------------------------------------------------------------
    // Random stimulus
    // --------------------------------------------------------------

    integer seed = SEED;

    function automatic int pick(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic drive_inputs();
        start     = pick(100) < START_PERCENT;
        write     = pick(2);
        addr      = pick(16);
        din       = pick(2);
        wake_wait = pick(8);
        sleep_req = pick(100) < SLEEP_PERCENT;
    endtask

    // Reset is asserted at one of 16 times spread over the cycle, never
    // within 0.1 ns of a clock edge, and held for one to three falling
    // edges.
    task automatic pulse_reset(inout int cycle);
        int      slot;
        int      hold;
        realtime offset;
        slot   = pick(16);
        offset = 0.1 + slot * 0.1 + (slot >= 8 ? 0.4 : 0.0);
        hold   = 1 + pick(3);
        #(offset) rst_n = 1'b0;
        repeat (hold) begin
            @(negedge clk);
            #(DRIVE) drive_inputs();
        end
        rst_n = 1'b1;
        cycle += hold;
    endtask

    initial begin
        #(PERIOD / 5) rst_n = 1'b0;
        @(negedge clk);
        #(DRIVE) rst_n = 1'b1;
        checking = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            #(DRIVE) drive_inputs();
            if (pick(1000) < RESET_PERMILLE)
                pulse_reset(cycle);
        end

        @(negedge clk);
        checking = 1'b0;
        report();
        $finish;
    end

    // --------------------------------------------------------------
    // Report
    // --------------------------------------------------------------

    task automatic need(string name, int count);
        if (count == 0)
            fail($sformatf("case never reached: %s", name));
    endtask

    task automatic show(string label, string counts);
        $display("%-40s%s", label, counts);
    endtask

    task automatic report();
        string line;

        show("case", "counts");
        for (int data = 0; data < 2; data++) begin
            line = "";
            for (int i = 0; i < 16; i++) begin
                line = {line, $sformatf(" %4d", writes_of[data][i])};
                need($sformatf("write of %0d to word %0d", data, i), writes_of[data][i]);
            end
            show($sformatf("writes of %0d, words 0 to 15", data), line);
        end
        for (int data = 0; data < 2; data++) begin
            line = "";
            for (int i = 0; i < 16; i++) begin
                line = {line, $sformatf(" %4d", reads_of[data][i])};
                need($sformatf("checked read of %0d from word %0d", data, i), reads_of[data][i]);
            end
            show($sformatf("checked reads of %0d, words 0 to 15", data), line);
        end
        line = "";
        for (int i = 0; i < 8; i++) begin
            line = {line, $sformatf(" %4d", sleep_reads[i])};
            need($sformatf("read from sleep at wake_wait %0d", i), sleep_reads[i]);
        end
        show("reads from sleep, wake_wait 0 to 7", line);
        show("reads while awake",                   $sformatf("%5d", awake_reads));
        show("reads with DOUT checked",             $sformatf("%5d", dout_checks));
        show("reads of unknown words, not checked", $sformatf("%5d", unchecked_reads));
        show("starts while busy",                   $sformatf("%5d", starts_busy));
        show("sleep_req while busy",                $sformatf("%5d", requests_busy));
        show("SLEEP raised on request",             $sformatf("%5d", sleeps_idle));
        show("resets in a read",                    $sformatf("%5d", resets_read));
        show("  with WL high",                      $sformatf("%5d", resets_read_lines));
        show("  during the wait from sleep",        $sformatf("%5d", resets_read_wait));
        show("resets in a write",                   $sformatf("%5d", resets_write));
        show("  with WL high",                      $sformatf("%5d", resets_write_lines));
        show("resets while idle",                   $sformatf("%5d", resets_idle));
        show("resets in all",                       $sformatf("%5d", resets));
        show("output vectors checked",              $sformatf("%5d", output_checks));
        show("cycles",                              $sformatf("%5d", CYCLES));

        need("read while awake", awake_reads);
        need("start while busy", starts_busy);
        need("sleep_req while busy", requests_busy);
        need("SLEEP raised on request", sleeps_idle);
        need("reset in a read with WL high", resets_read_lines);
        need("reset in a read during the wait", resets_read_wait);
        need("reset in a write with WL high", resets_write_lines);

        $display("failures = %0d", failures);
    endtask

endmodule
