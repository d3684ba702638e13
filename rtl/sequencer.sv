// ==============================================================
// sequencer.sv   Read, write and sleep sequencer of the column
// ==============================================================

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic        din,
    input  logic [2:0]  wake_wait,
    input  logic        sleep_req,
    output logic        sleep,
    output logic        cl,
    output logic        sen,
    output logic        we,
    output logic        wdata,
    output logic        busy,
    output logic [15:0] wl
);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        WORD,
        SENSE,
        STROBE,
        PULSE,
        RECOVER
    } state_t;

    state_t      state;
    logic [2:0]  count;
    logic        last;
    logic        ending;
    logic        load;
    logic        clear;
    logic [3:0]  high;
    logic [3:0]  low;

    // --------------------------------------------------------------
    // Wait counter and word
    // --------------------------------------------------------------

    // Both load on every idle edge and the counter runs down in every
    // other state, so neither waits for the decode of start; only the
    // values loaded on the accepting edge are used. The word is
    // predecoded in two halves and the end of the wait flagged one edge
    // ahead, so the word-line flops load from flops through one gate and
    // setup holds at the slow corner.
    assign ending = count == 3'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            last  <= 1'b0;
            high  <= '0;
            low   <= '0;
        end else if (state == IDLE) begin
            count <= sleep ? wake_wait : 3'd0;
            last  <= !sleep || wake_wait == 3'd0;
            high  <= 4'd1 << addr[3:2];
            low   <= 4'd1 << addr[1:0];
        end else begin
            count <= count - 3'd1;
            last  <= ending;
        end
    end

    // --------------------------------------------------------------
    // Word lines
    // --------------------------------------------------------------

    // The sixteen word-line flops take their load and clear from flops
    // set one edge ahead, so their wide fan-out follows no state decode.
    // load marks the edges of WAKE at the end of the wait and of STROBE;
    // clear marks those of SENSE and PULSE.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            load  <= 1'b0;
            clear <= 1'b0;
            wl    <= '0;
        end else begin
            load  <= (state == IDLE && start && (write || !sleep || wake_wait == 3'd0))
                     || (state == WAKE && !last && ending);
            clear <= state == WORD || state == STROBE;
            if (load)
                for (int line = 0; line < 16; line++)
                    wl[line] <= high[line / 4] && low[line % 4];
            else if (clear)
                wl <= '0;
        end
    end

    // --------------------------------------------------------------
    // Control flops
    // --------------------------------------------------------------

    // Every output is a flop, so WL, CL, SEN and SLEEP change once per
    // edge and never glitch into the array.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            sleep <= 1'b1;
            cl    <= 1'b0;
            sen   <= 1'b0;
            we    <= 1'b0;
            wdata <= 1'b0;
            busy  <= 1'b0;
        end else begin
            case (state)

                // accept an access
                IDLE: begin
                    if (start) begin
                        busy <= 1'b1;
                        if (write) begin
                            wdata <= din;
                            state <= STROBE;
                        end else begin
                            sleep <= 1'b0;
                            state <= WAKE;
                        end
                    end else if (sleep_req) begin
                        sleep <= 1'b1;
                    end
                end

                // read
                WAKE: begin
                    if (last) begin
                        cl    <= 1'b1;
                        state <= WORD;
                    end
                end

                WORD: begin
                    sen   <= 1'b1;
                    state <= SENSE;
                end

                SENSE: begin
                    cl    <= 1'b0;
                    sen   <= 1'b0;
                    busy  <= 1'b0;
                    state <= IDLE;
                end

                // write
                STROBE: begin
                    we    <= 1'b1;
                    state <= PULSE;
                end

                PULSE: begin
                    we    <= 1'b0;
                    state <= RECOVER;
                end

                RECOVER: begin
                    busy  <= 1'b0;
                    state <= IDLE;
                end

                default: begin
                    state <= IDLE;
                end

            endcase
        end
    end

endmodule
