`timescale 1ns/1ps
// Precharge, wordline and latch sequencer on the always-on rail.

module cb_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic we,
    input  logic fast,
    output logic pre,
    output logic wle,
    output logic lat,
    output logic write,
    output logic fast_q,
    output logic busy
);

    // PHASE LENGTHS IN TICKS

    localparam int FAST_PRE = 1;
    localparam int FAST_WL  = 2;
    localparam int FAST_LAT = 1;
    localparam int LOW_PRE  = 4;
    localparam int LOW_WL   = 8;
    localparam int LOW_LAT  = 4;

    typedef enum logic [1:0] {
        IDLE = 2'd0,
        PRE  = 2'd1,
        WL   = 2'd2,
        LAT  = 2'd3
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [2:0] count;        // ticks left in phase, minus one
    logic [2:0] count_next;
    logic       mode_next;
    logic       write_next;
    logic       last_tick;
    logic       start;

    // NEXT STATE

    assign last_tick = (count == 3'd0);

    // The mode is taken from the fast pin only when leaving IDLE. A mode
    // change with req held high therefore drops to IDLE for one tick first.
    assign start = (state == IDLE && req)
                || (state == LAT && last_tick && req && fast == fast_q);

    always_comb begin
        state_next = state;
        count_next = last_tick ? 3'd0 : count - 3'd1;
        mode_next  = fast_q;
        write_next = write;

        case (state)
            PRE: if (last_tick) begin
                state_next = WL;
                count_next = fast_q ? 3'(FAST_WL - 1) : 3'(LOW_WL - 1);
            end
            WL: if (last_tick) begin
                state_next = LAT;
                count_next = fast_q ? 3'(FAST_LAT - 1) : 3'(LOW_LAT - 1);
            end
            LAT: if (last_tick) begin
                state_next = IDLE;
            end
            default: ;
        endcase

        if (start) begin
            state_next = PRE;
            mode_next  = (state == IDLE) ? fast : fast_q;
            count_next = mode_next ? 3'(FAST_PRE - 1) : 3'(LOW_PRE - 1);
            write_next = we;
        end
    end

    // STATE REGISTERS

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= 3'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // OUTPUT REGISTERS

    // Outputs are decoded from the next state and registered so that every
    // pin is driven by a flop with no gate behind it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre    <= 1'b1;
            wle    <= 1'b0;
            lat    <= 1'b0;
            write  <= 1'b0;
            fast_q <= 1'b1;
            busy   <= 1'b0;
        end else begin
            pre    <= (state_next == IDLE) || (state_next == PRE);
            wle    <= (state_next == WL);
            lat    <= (state_next == LAT);
            write  <= write_next;
            fast_q <= mode_next;
            busy   <= (state_next != IDLE);
        end
    end

endmodule
