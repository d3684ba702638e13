// ==============================================================
// model_tb.sv   Delay bench's read on the real-number model
// ==============================================================

`timescale 1ns/1ps

module model_tb #(
    parameter real    IOFFSET_UA = 10.0,
    parameter real    ILEAK_UA   = 0.0001,
    parameter integer READ       = 4
);

    logic        clk;
    logic        rst_n;
    logic [22:0] out;

    logic [15:0] wl;
    logic        cl;
    logic        we;
    logic        wdata;
    logic        sen;
    logic        sleep;
    logic        busy;
    logic        expected;

    logic        dout;
    real         i_against_ua;
    real         sleep_na;
    real         delay_ns;
    real         wake_ns;

    // --------------------------------------------------------------
    // Sequencer and host program, alternating mode, wait of 1
    // --------------------------------------------------------------

    cosim_top host (
        .in  ({clk, rst_n, 2'd2, 3'd1}),
        .out (out)
    );

    assign {wl, cl, we, wdata, sen, sleep, busy, expected} = out;

    // Clock and reset cross the bridge threshold where the delay bench's
    // sources do: 1.275 ns, then every 2.5 ns, and 4.025 ns.
    initial begin
        clk = 1'b0;
        #1.275;
        forever begin
            clk = 1'b1;
            #1.25;
            clk = 1'b0;
            #1.25;
        end
    end

    initial begin
        rst_n = 1'b0;
        #4.025;
        rst_n = 1'b1;
    end

    // --------------------------------------------------------------
    // Model
    // --------------------------------------------------------------

    // The delay bench sinks ileak from BLB throughout and ioffset while
    // WL0 is high. Word 0 holds 0 and reads on BL, so the sink opposes
    // it; word 1 holds 1 and reads on BLB, which the sink helps.
    assign i_against_ua = wl[0] ? IOFFSET_UA + ILEAK_UA : -ILEAK_UA;

    readpath_model #(
`include "model_parameters.svh"
    ) model (
        .wl           (wl),
        .cl           (cl),
        .we           (we),
        .din          (wdata),
        .sen          (sen),
        .sleep        (sleep),
        .i_against_ua (i_against_ua),
        .dout         (dout),
        .sleep_na     (sleep_na),
        .delay_ns     (delay_ns),
        .wake_ns      (wake_ns)
    );

    // odd words hold 1, as the delay bench presets them
    // The model clears its cells at time 0, so the preset waits 1 ps.
    initial begin
        #0.001;
        model.cells = 16'hAAAA;
    end

    // --------------------------------------------------------------
    // SEN to DOUT of the measured read
    // --------------------------------------------------------------

    integer  reads;
    realtime sen_at;
    logic    want;

    initial begin
        reads = 0;
        @(posedge rst_n);
        forever begin
            @(posedge sen);
            if (reads == READ) begin
                sen_at = $realtime;
                want   = expected;
                if (dout === want) begin
                    $display("model_tb: DOUT already holds %b when read %0d starts", want, READ);
                    $finish;
                end
                fork
                    begin
                        wait (dout === want);
                        $display("model_delay_ns = %.4f", ($realtime - sen_at));
                        $display("model_read = %0d", want);
                        $finish;
                    end
                    begin
                        @(negedge sen);
                        $display("model_tb: DOUT is %b, not %b, when SEN falls in read %0d",
                                 dout, want, READ);
                        $finish;
                    end
                join_any
            end
            reads = reads + 1;
        end
    end

    initial begin
        #200;
        $display("model_tb: read %0d never came, %0d reads seen", READ, reads);
        $finish;
    end

endmodule
