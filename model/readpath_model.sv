// ==============================================================
// readpath_model.sv   Real-number model of the column read path
// ==============================================================

`timescale 1ns/1ps

module readpath_model #(
    // Defaults are the tt figures of the model bench (signoff sim
    // signoff/readpath.toml model --corner tt, extracted core, 2026-12-25).

    // latch delay law, fitted to the bench's latch block run
    parameter real T0_NS      = 0.8663,
    parameter real TAU_NS     = 0.0848,
    parameter real I_FULL_UA  = 20.44,
    parameter real I_OS_UA    = 0.305,
    parameter real Q_FC       = 6.70,
    parameter real I_LOAD_UA  = 30.17,

    // cell currents at the SEN edge of the same run: the read current
    // sunk from one bit line, and what the high side feeds into the other
    parameter real I_CELL_UA  = 20.16,
    parameter real I_PUSH_UA  = 0.284,

    // rail rise and sleep current, from the bench's wake block run
    parameter real T_RAIL_NS  = 0.945,
    parameter real I_SLEEP_NA = 0.463
) (
    input  logic [15:0] wl,
    input  logic        cl,
    input  logic        we,
    input  logic        din,
    input  logic        sen,
    input  logic        sleep,
    input  real         i_against_ua,
    output logic        dout,
    output real         sleep_na,
    output real         delay_ns,
    output real         wake_ns
);

    logic [15:0] cells;
    realtime     sleep_fell;
    realtime     sen_rose;
    logic        first_read;
    logic        pending;
    logic        result;
    integer      resolve;

    // --------------------------------------------------------------
    // Sleep
    // --------------------------------------------------------------

    // The output latch sits on the true rail and holds DOUT through sleep.
    assign sleep_na = sleep ? I_SLEEP_NA : 0.0;

    initial begin
        sleep_fell = 0.0;
        first_read = 1'b0;
        delay_ns   = 0.0;
        wake_ns    = 0.0;
        pending    = 1'b0;
        resolve    = 0;
        dout       = 1'bx;
        cells      = 'x;
    end

    always @(negedge sleep) begin
        sleep_fell = $realtime;
        first_read = 1'b1;
    end

    // --------------------------------------------------------------
    // Write
    // --------------------------------------------------------------

    // Level-sensitive, as the write driver holds the bit lines while WE
    // and the word line are both high; two words at once are lost.
    always @* begin
        if (we === 1'b1) begin
            if ($countones(wl) == 1)
                cells[$clog2(wl)] = din;
            else if ($countones(wl) > 1)
                cells = cells & ~wl | (wl & 'x);
        end
    end

    // --------------------------------------------------------------
    // Read
    // --------------------------------------------------------------

    // Delay of the latch against the net input current
    //   t = T0 + TAU ln(I_FULL / |I_in - I_OS|)
    //       + Q (1 / (I_LOAD - I_opp) - 1 / I_LOAD)
    // with I_in the cell's differential current less any current applied
    // against the read, signed towards the stored value, and I_opp the net
    // current drawn from the bit line that the read does not pull. That
    // current comes out of the conveyor branch that feeds the winning side
    // of the latch, which then charges its output from what is left of the
    // load current, hence the Q term (ss_cold, 4 uA differential: 0.41 ns
    // more with 12 uA opposed than with none).
    function automatic real latch_delay(input real net_ua, input real opposed_ua);
        real magnitude;
        magnitude = net_ua < 0.0 ? -net_ua : net_ua;
        if (magnitude < 1e-3)
            magnitude = 1e-3;
        return T0_NS + TAU_NS * $ln(I_FULL_UA / magnitude)
               + Q_FC * (1.0 / (I_LOAD_UA - opposed_ua) - 1.0 / I_LOAD_UA);
    endfunction

    always @(posedge sen) begin
        real    input_ua;
        real    net_ua;
        real    opposed_ua;
        logic   bit_read;
        logic   valid;

        sen_rose = $realtime;
        valid    = cl === 1'b1 && sleep === 1'b0 && we === 1'b0
                   && $countones(wl) == 1
                   && $realtime - sleep_fell >= T_RAIL_NS;
        bit_read = valid ? cells[$clog2(wl)] : 1'bx;

        // A current against the read is drawn from the other bit line, and
        // the cell's high side feeds that line; once what is drawn takes the
        // whole load, the winning side gets no current.
        opposed_ua = (i_against_ua > 0.0 ? i_against_ua : 0.0) - I_PUSH_UA;
        if (opposed_ua >= I_LOAD_UA)
            bit_read = 1'bx;

        if (bit_read === 1'b1 || bit_read === 1'b0) begin
            input_ua = (bit_read ? 1.0 : -1.0) * (I_CELL_UA + I_PUSH_UA - i_against_ua);
            net_ua   = input_ua - I_OS_UA;
            result   = (net_ua > 0.0) ? 1'b1 : 1'b0;
            delay_ns = latch_delay(net_ua, opposed_ua);
        end else begin
            result   = 1'bx;
            delay_ns = 0.0;
        end

        resolve = resolve + 1;
        fork
            settle(resolve, result, delay_ns);
        join_none
    end

    // A latch still undecided when SEN falls is reset by its equaliser,
    // and the output latch may be left half written, so DOUT is unknown.
    task automatic settle(input integer ticket, input logic value, input real after_ns);
        #(after_ns);
        if (ticket == resolve && sen === 1'b1) begin
            dout = value;
            if (first_read) begin
                wake_ns    = $realtime - sleep_fell;
                first_read = 1'b0;
            end
        end else if (ticket == resolve) begin
            dout = 1'bx;
        end
    endtask

endmodule
