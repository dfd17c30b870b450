`timescale 1ps/1ps
// Bench client that runs the cutover sequence through the sequencer.

module cb_macro_client (
    input  logic clk,
    input  logic rst_n,
    output logic pre,
    output logic wle,
    output logic we_pin,
    output logic fast_pin,
    output logic lat,
    output logic a0,
    output logic a1,
    output logic a2,
    output logic a3,
    output logic a4,
    output logic d0,
    output logic d1,
    output logic d2,
    output logic d3
);

    // SCHEDULE IN TICKS
    // The deck ramps the core rail between these starts, so both files must agree.

    localparam int START_FAST   = 8;
    localparam int START_LOW    = 72;
    localparam int START_RETURN = 296;

    localparam int ACCESSES = 24;

    logic        req;
    logic        we;
    logic        fast;
    logic        busy;
    logic        pre_seen;
    logic [4:0]  address;
    logic [3:0]  data;
    logic [4:0]  index;
    logic [8:0]  tick;
    logic        running;

    logic [4:0]  word_of   [0:ACCESSES-1];
    logic [3:0]  data_of   [0:ACCESSES-1];
    logic        write_of  [0:ACCESSES-1];
    logic [1:0]  group_of  [0:ACCESSES-1];

    cb_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .we     (we),
        .fast   (fast),
        .pre    (pre),
        .wle    (wle),
        .lat    (lat),
        .write  (we_pin),
        .fast_q (fast_pin),
        .busy   (busy)
    );

    assign {a4, a3, a2, a1, a0} = address;
    assign {d3, d2, d1, d0} = data;

    // ACCESS LIST
    // Words 0 and 1 share row 0, words 30 and 31 share row 15.

    function automatic logic [4:0] word_at(input int slot);
        case (slot % 4)
            0: word_at = 5'd0;
            1: word_at = 5'd1;
            2: word_at = 5'd30;
            default: word_at = 5'd31;
        endcase
    endfunction

    function automatic logic [3:0] pattern_at(input int slot);
        case (slot % 4)
            0: pattern_at = 4'b0101;
            1: pattern_at = 4'b1010;
            2: pattern_at = 4'b0011;
            default: pattern_at = 4'b1100;
        endcase
    endfunction

    initial begin
        for (int slot = 0; slot < ACCESSES; slot++) begin
            word_of[slot] = word_at(slot);
            if (slot < 8) begin
                group_of[slot] = 2'd0;
                write_of[slot] = slot < 4;
                data_of[slot]  = pattern_at(slot);
            end else if (slot < 20) begin
                group_of[slot] = 2'd1;
                write_of[slot] = slot >= 12 && slot < 16;
                data_of[slot]  = ~pattern_at(slot);
            end else begin
                group_of[slot] = 2'd2;
                write_of[slot] = 1'b0;
                data_of[slot]  = 4'b0000;
            end
        end
    end

    // CLIENT
    // A and D for the next access change one tick after PRE falls, the end of
    // their hold time, which in fast mode is also the middle of the wordline.
    // Between groups they move to word 2, which is never checked.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req      <= 1'b0;
            we       <= 1'b0;
            fast     <= 1'b1;
            address  <= 5'd2;
            data     <= 4'b0000;
            index    <= '0;
            tick     <= '0;
            running  <= 1'b0;
            pre_seen <= 1'b1;
        end else begin
            tick     <= tick + 9'd1;
            pre_seen <= pre;

            if (!running && index < ACCESSES && !busy
                && tick == (group_of[index] == 2'd0 ? START_FAST
                           : group_of[index] == 2'd1 ? START_LOW : START_RETURN)) begin
                running <= 1'b1;
                req     <= 1'b1;
                fast    <= group_of[index] != 2'd1;
                we      <= write_of[index];
                address <= word_of[index];
                data    <= write_of[index] ? data_of[index] : 4'b0000;
            end else if (running && pre_seen && !pre) begin
                index <= index + 5'd1;
                if (index + 1 < ACCESSES && group_of[index + 1] == group_of[index]) begin
                    we      <= write_of[index + 1];
                    address <= word_of[index + 1];
                    data    <= write_of[index + 1] ? data_of[index + 1] : 4'b0000;
                end else begin
                    running <= 1'b0;
                    req     <= 1'b0;
                    we      <= 1'b0;
                    address <= 5'd2;
                    data    <= 4'b1111;
                end
            end
        end
    end

endmodule
