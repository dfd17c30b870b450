`timescale 1ns/1ps
// Checkerboard and its inverse through the sequencer and the timed macro model, in both modes.

module checkerboard_tb;

    localparam real TICK   = 2.5;
    localparam int  WORDS  = 32;
    localparam int  PASSES = 4;               // write, read, write inverse, read
    localparam int  PER_MODE = WORDS * PASSES;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic req   = 1'b0;
    logic we    = 1'b0;
    logic fast  = 1'b1;

    logic [4:0] address = 5'd0;
    logic [3:0] data    = 4'd0;

    wire pre, wle, lat, write, fast_q, busy;
    wire [3:0] q;

    cb_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .we     (we),
        .fast   (fast),
        .pre    (pre),
        .wle    (wle),
        .lat    (lat),
        .write  (write),
        .fast_q (fast_q),
        .busy   (busy)
    );

    cb_macro_model #(.PARAMS("cb_macro_params.txt")) macro (
        .A    (address),
        .D    (data),
        .PRE  (pre),
        .WLE  (wle),
        .WE   (write),
        .FAST (fast_q),
        .Q    (q)
    );

    always #(TICK / 2) clk = ~clk;

    // PATTERN
    // Word w sits in row w[4:1] and column 2b + w[0] for bit b, so a word of
    // equal bits whose value follows row + w[0] lays a checkerboard.

    function automatic logic [3:0] pattern(input int slot);
        int   word  = slot % WORDS;
        int   pass  = (slot % PER_MODE) / WORDS;
        logic level = ((word >> 1) + (word & 1)) % 2;
        if (pass >= 2)
            level = ~level;
        return {4{level}};
    endfunction

    function automatic logic writes(input int slot);
        return ((slot % PER_MODE) / WORDS) % 2 == 0;
    endfunction

    // CLIENT
    // The next access is presented one tick after PRE falls, the end of the
    // hold time of A and D.

    int   slot       = 0;
    logic running    = 1'b0;
    logic pre_seen   = 1'b1;
    int   errors     = 0;
    int   reads      = 0;
    real  wle_rose   = 0.0;
    real  q_changed  = 0.0;
    real  access_max [0:1] = '{0.0, 0.0};
    int   good_reads [0:1] = '{0, 0};

    logic [3:0] expect_q;
    logic [4:0] expect_word;
    logic       expect_read;

    task automatic present(input int index);
        we      <= writes(index);
        address <= 5'(index % WORDS);
        data    <= writes(index) ? pattern(index) : 4'b0000;
    endtask

    always @(posedge clk) begin
        pre_seen <= pre;
        if (running && pre_seen && !pre) begin
            if ((slot + 1) % PER_MODE != 0) begin
                present(slot + 1);
            end else begin
                req     <= 1'b0;
                running <= 1'b0;
            end
            slot <= slot + 1;
        end
    end

    // CHECKS
    // Q is sampled as LAT falls, where the client latches it.

    always @(posedge wle) begin
        wle_rose    = $realtime;
        expect_read = !write;
        expect_q    = pattern(slot);
        expect_word = address;
    end

    always @(q)
        q_changed = $realtime;

    always @(negedge lat) begin
        if (expect_read) begin
            reads++;
            if (q !== expect_q) begin
                errors++;
                $display("checkerboard: word %0d read %b, expected %b, %0s mode", expect_word, q,
                         expect_q, fast_q ? "fast" : "low");
            end else begin
                good_reads[fast_q]++;
                if (q_changed - wle_rose > access_max[fast_q])
                    access_max[fast_q] = q_changed - wle_rose;
            end
        end
    end

    // RUN

    task automatic run_mode(input logic mode);
        wait (!busy);
        @(posedge clk);
        fast    <= mode;
        running <= 1'b1;
        req     <= 1'b1;
        present(slot);
        @(posedge clk);
        wait (!running);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (4) @(posedge clk);

        run_mode(1'b1);
        run_mode(1'b0);
        wait (!busy);
        repeat (4) @(posedge clk);

        if (reads != WORDS * 2 * 2)
            $fatal(1, "checkerboard: %0d reads checked, expected %0d", reads, WORDS * 4);
        // A mode with no good read has no read access to give.
        if (good_reads[1] > 0)
            $display("model_read_fast_ns = %.4f", access_max[1]);
        if (good_reads[0] > 0)
            $display("model_read_low_ns = %.4f", access_max[0]);
        $display("checkerboard_errors = %0d", errors);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "checkerboard: no end after 100 us");
    end

endmodule
