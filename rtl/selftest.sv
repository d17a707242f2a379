`timescale 1ns/1ps

// On a rising edge of start we fire one kick of KICK_CYCLES clock cycles into the test port and
// count the cycles for which the returned trigger sense is high, from the first kick cycle until the
// sense falls again or the time-out ends the measurement. The count is then checked against the
// window WINDOW_LO..WINDOW_HI and shifted out on sdo behind the pass bit, pass first and then the
// count from its MSB down, one bit per clock while shift is high. A new test is refused until
// HOLDOFF_CYCLES have passed since the last kick began, because every firing leaves VX low for a while.
module selftest #(
    parameter int KICK_CYCLES    = 10,
    parameter int TIMEOUT_CYCLES = 400,
    parameter int HOLDOFF_CYCLES = 15000,
    // 1 to 3 us through the kick's measured offset, with one count of guard
    parameter int WINDOW_LO      = 55,
    parameter int WINDOW_HI      = 148
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic trig_sense,
    output logic kick,
    output logic busy,
    output logic done,
    output logic pass,
    input  logic shift,
    output logic sdo
);

    localparam int TIMER_BITS   = $clog2(KICK_CYCLES + TIMEOUT_CYCLES + 1);
    localparam int HOLDOFF_BITS = $clog2(HOLDOFF_CYCLES);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] FIRE    = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] CHECK   = 2'd3;

    // reset synchroniser
    // Reset reaches every flop at once, with or without a clock, and is released on a clock edge.
    logic reset_meta_n, reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end

    // start synchroniser and edge
    logic start_meta, start_sync, start_last;
    logic start_edge;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    assign start_edge = start_sync && !start_last;

    // sense synchroniser
    logic sense_meta, sense_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sense_meta <= 1'b0;
            sense_sync <= 1'b0;
        end else begin
            sense_meta <= trig_sense;
            sense_sync <= sense_meta;
        end

    // hold-off
    logic [1:0]              state;
    logic [HOLDOFF_BITS-1:0] holdoff;
    logic                    ready;
    logic                    accept;

    assign ready  = (holdoff == '0);
    assign accept = start_edge && ready && (state == IDLE);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            holdoff <= '0;
        else if (accept)
            holdoff <= HOLDOFF_BITS'(HOLDOFF_CYCLES - 1);
        else if (!ready)
            holdoff <= holdoff - 1'b1;

    // sequence
    logic [TIMER_BITS-1:0] timer;
    logic [7:0]            count;
    logic                  seen_high;
    logic                  timed_out;
    logic [8:0]            result;

    wire kick_end     = (timer == TIMER_BITS'(KICK_CYCLES - 1));
    wire timeout_end  = (timer == TIMER_BITS'(KICK_CYCLES + TIMEOUT_CYCLES - 1));
    wire pulse_end    = seen_high && !sense_sync;
    wire in_window    = (count >= 8'(WINDOW_LO)) && (count <= 8'(WINDOW_HI));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            timer     <= '0;
            count     <= '0;
            seen_high <= 1'b0;
            timed_out <= 1'b0;
            kick      <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            pass      <= 1'b0;
            result    <= '0;
        end else begin
            case (state)
                IDLE:
                    if (accept) begin
                        state     <= FIRE;
                        timer     <= '0;
                        count     <= '0;
                        seen_high <= 1'b0;
                        timed_out <= 1'b0;
                        kick      <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        pass      <= 1'b0;
                        result    <= '0;
                    end else if (done && shift) begin
                        result <= {result[7:0], 1'b0};
                    end

                FIRE, MEASURE: begin
                    timer <= timer + 1'b1;
                    if (sense_sync) begin
                        seen_high <= 1'b1;
                        if (count != 8'hff)
                            count <= count + 1'b1;
                    end

                    if (state == FIRE && kick_end) begin
                        kick  <= 1'b0;
                        state <= MEASURE;
                    end

                    // The time-out also ends a pulse that never fell, so a stuck sense fails.
                    if (state == MEASURE && pulse_end)
                        state <= CHECK;
                    else if (state == MEASURE && timeout_end) begin
                        timed_out <= 1'b1;
                        state     <= CHECK;
                    end
                end

                CHECK: begin
                    state  <= IDLE;
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    pass   <= in_window && !timed_out;
                    result <= {in_window && !timed_out, count};
                end
            endcase
        end

    assign sdo = result[8];

endmodule
