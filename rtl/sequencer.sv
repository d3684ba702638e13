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
    logic [3:0]  word;

    // --------------------------------------------------------------
    // Control flops
    // --------------------------------------------------------------

    // Every output is a flop, so WL, CL, SEN and SLEEP change once per
    // edge and never glitch into the array.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            word  <= '0;
            sleep <= 1'b1;
            cl    <= 1'b0;
            sen   <= 1'b0;
            we    <= 1'b0;
            wdata <= 1'b0;
            busy  <= 1'b0;
            wl    <= '0;
        end else begin
            case (state)

                // accept an access
                IDLE: begin
                    if (start) begin
                        busy <= 1'b1;
                        word <= addr;
                        if (write) begin
                            wdata <= din;
                            state <= STROBE;
                        end else begin
                            sleep <= 1'b0;
                            count <= sleep ? wake_wait : 3'd0;
                            state <= WAKE;
                        end
                    end else if (sleep_req) begin
                        sleep <= 1'b1;
                    end
                end

                // read
                WAKE: begin
                    if (count == 3'd0) begin
                        wl    <= 16'd1 << word;
                        cl    <= 1'b1;
                        state <= WORD;
                    end else begin
                        count <= count - 3'd1;
                    end
                end

                WORD: begin
                    sen   <= 1'b1;
                    state <= SENSE;
                end

                SENSE: begin
                    wl    <= '0;
                    cl    <= 1'b0;
                    sen   <= 1'b0;
                    busy  <= 1'b0;
                    state <= IDLE;
                end

                // write
                STROBE: begin
                    wl    <= 16'd1 << word;
                    we    <= 1'b1;
                    state <= PULSE;
                end

                PULSE: begin
                    wl    <= '0;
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
