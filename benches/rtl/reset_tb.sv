// ==============================================================
// reset_tb.sv   Reset test of the sequencer
// ==============================================================

`timescale 1ns/1ps

module reset_tb;

    localparam realtime PERIOD = 2.5;
    localparam realtime DRIVE  = 0.25;
    localparam realtime SETTLE = 0.1;
    localparam int      WAIT   = 5;

    // --------------------------------------------------------------
    // Two sequencers
    // --------------------------------------------------------------

    // Unit 0 powers up with every input unknown, its clock included.
    // Unit 1 powers up with known inputs that request a read.

    logic             clock = 1'b0;
    logic [1:0]       clocked;
    logic [1:0]       clk;
    logic [1:0]       rst_n;
    logic [1:0]       start;
    logic [1:0]       write;
    logic [1:0][3:0]  addr;
    logic [1:0]       din;
    logic [1:0][2:0]  wake_wait;
    logic [1:0]       sleep_req;

    logic [1:0]       sleep;
    logic [1:0]       cl;
    logic [1:0]       sen;
    logic [1:0]       we;
    logic [1:0]       wdata;
    logic [1:0]       busy;
    logic [1:0][15:0] wl;

    always #(PERIOD / 2) clock = !clock;

    assign clk[0] = clocked[0] ? clock : 1'bx;
    assign clk[1] = clocked[1] ? clock : 1'bx;

    for (genvar unit = 0; unit < 2; unit++) begin : units
        sequencer dut (
            .clk       (clk[unit]),
            .rst_n     (rst_n[unit]),
            .start     (start[unit]),
            .write     (write[unit]),
            .addr      (addr[unit]),
            .din       (din[unit]),
            .wake_wait (wake_wait[unit]),
            .sleep_req (sleep_req[unit]),
            .sleep     (sleep[unit]),
            .cl        (cl[unit]),
            .sen       (sen[unit]),
            .we        (we[unit]),
            .wdata     (wdata[unit]),
            .busy      (busy[unit]),
            .wl        (wl[unit])
        );
    end

    // --------------------------------------------------------------
    // Output check
    // --------------------------------------------------------------

    localparam logic [21:0] AFTER_RESET = {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 16'h0000};

    int unknown_outputs = 0;
    int checks          = 0;
    int cuts_read       = 0;
    int cuts_wait       = 0;
    int cuts_write      = 0;

    task automatic check(int unit, string when);
        logic [21:0] seen;
        int          bad;
        seen = {sleep[unit], cl[unit], sen[unit], we[unit], wdata[unit], busy[unit], wl[unit]};
        bad  = 0;
        for (int i = 0; i < 22; i++)
            if (seen[i] !== AFTER_RESET[i])
                bad++;
        checks++;
        unknown_outputs += bad;
        if (bad != 0)
            $display("FAIL  %0.3f ns  unit %0d  %s  outputs %b, expected %b",
                     $realtime, unit, when, seen, AFTER_RESET);
    endtask

    // --------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------

    task automatic idle(int unit);
        start[unit]     = 1'b0;
        write[unit]     = 1'b0;
        addr[unit]      = 4'd0;
        din[unit]       = 1'b0;
        wake_wait[unit] = 3'd0;
        sleep_req[unit] = 1'b0;
    endtask

    // Reset held over at least two rising edges, then released between edges;
    // the outputs are checked on assertion, while held, on release and
    // one idle edge later.
    task automatic reset_and_check(int unit, string when);
        rst_n[unit] = 1'b0;
        #(SETTLE) check(unit, {when, ", asserted"});
        repeat (3) begin
            @(negedge clock);
            check(unit, {when, ", held"});
        end
        idle(unit);
        #(DRIVE) rst_n[unit] = 1'b1;
        #(SETTLE) check(unit, {when, ", released"});
        @(negedge clock);
        check(unit, {when, ", one edge after release"});
    endtask

    // Access accepted on the next rising edge, then cut by reset after
    // the given count of further edges, with the clock high or low.
    task automatic cut_access(int unit, bit writing, int edges, bit clock_low);
        string kind;
        string level;
        string when;
        @(negedge clock);
        #(DRIVE);
        start[unit]     = 1'b1;
        write[unit]     = writing;
        addr[unit]      = 4'd9;
        din[unit]       = 1'b1;
        wake_wait[unit] = WAIT;
        @(posedge clock);
        #(DRIVE) idle(unit);
        repeat (edges) @(posedge clock);
        #(clock_low ? PERIOD / 2 + 0.6 : 0.6);

        if (busy[unit] !== 1'b1)
            $fatal(1, "unit %0d: access not in progress at the cut, edge %0d", unit, edges);
        if (writing)
            cuts_write++;
        else if (edges < WAIT + 1)
            cuts_wait++;
        else
            cuts_read++;

        kind  = writing ? "write" : "read from sleep";
        level = clock_low ? "low" : "high";
        when  = $sformatf("%s cut %0d edges after start, clock %s", kind, edges, level);
        reset_and_check(unit, when);
    endtask

    initial begin
        clocked = 2'b10;
        rst_n   = 2'bx1;

        // power-up, inputs known, a read requested throughout reset
        start[1]     = 1'b1;
        write[1]     = 1'b0;
        addr[1]      = 4'd5;
        din[1]       = 1'b1;
        wake_wait[1] = 3'd3;
        sleep_req[1] = 1'b0;

        // power-up, inputs unknown
        #1.0;
        rst_n[0] = 1'b0;
        #(SETTLE) check(0, "power-up, inputs and clock unknown");
        clocked[0] = 1'b1;
        repeat (3) begin
            @(negedge clock);
            check(0, "power-up, inputs unknown, clock running");
        end
        reset_and_check(0, "power-up, inputs unknown");

        reset_and_check(1, "power-up, inputs known");

        // resets within an access
        for (int unit = 0; unit < 2; unit++) begin
            for (int edges = 0; edges <= WAIT + 2; edges++) begin
                cut_access(unit, 1'b0, edges, 1'b0);
                cut_access(unit, 1'b0, edges, 1'b1);
            end
            for (int edges = 0; edges <= 2; edges++) begin
                cut_access(unit, 1'b1, edges, 1'b0);
                cut_access(unit, 1'b1, edges, 1'b1);
            end
        end

        $display("%-44s%5d", "resets in the wait of a read from sleep", cuts_wait);
        $display("%-44s%5d", "resets with WL high in a read from sleep", cuts_read);
        $display("%-44s%5d", "resets in a write", cuts_write);
        $display("%-44s%5d", "output vectors checked", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
