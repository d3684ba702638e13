// ==============================================================
// cosim_top.sv   Sequencer and host program for d_cosim
// ==============================================================

`timescale 1ns/1ps

module cosim_top (
    input  logic [6:0]  in,
    output logic [22:0] out
);

    // --------------------------------------------------------------
    // Port vectors
    // --------------------------------------------------------------

    logic        clk;
    logic        rst_n;
    logic [1:0]  mode;
    logic [2:0]  wake_wait;

    logic        start;
    logic        write;
    logic [3:0]  addr;
    logic        din;
    logic        sleep_req;
    logic        expected;

    logic        sleep;
    logic        cl;
    logic        sen;
    logic        we;
    logic        wdata;
    logic        busy;
    logic [15:0] wl;

    assign {clk, rst_n, mode, wake_wait} = in;
    assign out = {wl, cl, we, wdata, sen, sleep, busy, expected};

    // --------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------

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

    // --------------------------------------------------------------
    // Host program
    // --------------------------------------------------------------

    localparam logic [1:0]  PATTERN_MODE     = 2'd0;
    localparam logic [1:0]  WAKE_MODE        = 2'd1;
    localparam logic [1:0]  ALTERNATING_MODE = 2'd2;

    // word 0 in bit 0: 0,0,1,1,0,1,0,1,1,1,0,0,0,1,1,0
    localparam logic [15:0] PATTERN          = 16'h63AC;

    logic [6:0]  step;
    logic [6:0]  length;
    logic [2:0]  delay;
    logic [2:0]  launch;
    logic        data;

    logic [3:0]  word;
    logic        writing;
    logic        inverse;
    logic        odd;

    assign word    = step[3:0];
    assign writing = !step[4];
    assign inverse = step[5];
    assign odd     = step[0];

    // program table
    always_comb begin
        length = 7'd0;
        launch = 3'd0;
        write  = 1'b0;
        addr   = 4'd0;
        data   = 1'b0;
        case (mode)
            PATTERN_MODE: begin
                length = 7'd64;
                write  = writing;
                addr   = word;
                data   = PATTERN[word] ^ inverse;
            end
            WAKE_MODE: begin
                length = 7'd1;
                launch = 3'd4;
                addr   = 4'd1;
                data   = 1'b1;
            end
            ALTERNATING_MODE: begin
                length = 7'd9;
                addr   = {3'd0, odd};
                data   = odd;
            end
        endcase
    end

    // The next access is offered as soon as the previous one is accepted,
    // so start stays high across back-to-back accesses.
    assign start     = rst_n && delay == launch && step < length;
    assign din       = data;
    assign sleep_req = (mode == WAKE_MODE || mode == ALTERNATING_MODE) && step == length;

    // Busy is low only while the sequencer is idle, so the edge that sees
    // start with busy low is the edge that accepts the access.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 7'd0;
            delay    <= 3'd0;
            expected <= 1'b0;
        end else begin
            if (delay != launch)
                delay <= delay + 3'd1;
            if (start && !busy) begin
                step <= step + 7'd1;
                if (!write)
                    expected <= data;
            end
        end
    end

endmodule
