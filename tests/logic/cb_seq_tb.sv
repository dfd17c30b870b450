`timescale 1ns/1ps

module cb_seq_tb;

    localparam real TICK  = 2.5;
    localparam int  TRACE = 256;
    localparam int  TAIL  = 4;

    localparam int FAST_PRE = 1;
    localparam int FAST_WL  = 2;
    localparam int FAST_LAT = 1;
    localparam int LOW_PRE  = 4;
    localparam int LOW_WL   = 8;
    localparam int LOW_LAT  = 4;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic req   = 1'b0;
    logic we    = 1'b0;
    logic fast  = 1'b1;

    wire pre;
    wire wle;
    wire lat;
    wire write;
    wire fast_q;
    wire busy;

    int  passed = 0;
    int  failed = 0;
    real busy_rise;

    // per tick stimulus and samples
    logic stim_req  [0:TRACE-1];
    logic stim_we   [0:TRACE-1];
    logic stim_fast [0:TRACE-1];
    real  tick_time [0:TRACE-1];

    logic [TRACE-1:0] seen_pre;
    logic [TRACE-1:0] seen_wle;
    logic [TRACE-1:0] seen_lat;
    logic [TRACE-1:0] seen_write;
    logic [TRACE-1:0] seen_fast_q;
    logic [TRACE-1:0] seen_busy;
    logic [TRACE-1:0] seen_unknown;

    cb_seq dut (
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

    always #(TICK / 2) clk = ~clk;

    always @(posedge busy)
        if (busy_rise < 0.0)
            busy_rise = $realtime;

    // CHECK HELPERS

    task automatic check(input logic ok, input string what);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("%t FAIL %s", $realtime, what);
        end
    endtask

    task automatic check_count(input int got, input int expected, input string what);
        check(got == expected, $sformatf("%s: got %0d, expected %0d", what, got, expected));
    endtask

    function automatic int count_high(input logic [TRACE-1:0] trace, input int first, input int last);
        int total;
        total = 0;
        for (int t = first; t <= last; t++)
            if (trace[t] === 1'b1)
                total++;
        return total;
    endfunction

    function automatic int count_rises(input logic [TRACE-1:0] trace, input int first, input int last);
        int total;
        total = 0;
        for (int t = first; t <= last; t++)
            if (trace[t] === 1'b1 && trace[t-1] === 1'b0)
                total++;
        return total;
    endfunction

    // Icarus misreads $isunknown inside conditions, so an X or Z is found
    // through the reduction XOR instead.
    function automatic logic unknown(input logic [5:0] value);
        return (^value) === 1'bx;
    endfunction

    // STIMULUS AND SAMPLING

    task automatic clear_stimulus();
        for (int t = 0; t < TRACE; t++) begin
            stim_req[t]  = 1'b0;
            stim_we[t]   = 1'b0;
            stim_fast[t] = 1'b1;
        end
    endtask

    // Inputs change on the rising edge after the sequencer has sampled them,
    // so a value set in tick t is seen by the edge that opens tick t + 1.
    task automatic run(input int ticks, input string name);
        busy_rise = -1.0;
        for (int t = 0; t < ticks; t++) begin
            @(posedge clk);
            tick_time[t] = $realtime;
            req  <= stim_req[t];
            we   <= stim_we[t];
            fast <= stim_fast[t];

            @(negedge clk);
            seen_pre[t]     = pre;
            seen_wle[t]     = wle;
            seen_lat[t]     = lat;
            seen_write[t]   = write;
            seen_fast_q[t]  = fast_q;
            seen_busy[t]    = busy;
            seen_unknown[t] = unknown({pre, wle, lat, write, fast_q, busy});
        end
        check_count(count_high(seen_unknown, 0, ticks - 1), 0, {name, ": ticks with unknown outputs"});
    endtask

    // ACCESS AND IDLE CHECKS

    task automatic check_access(input int base, input logic mode, input logic written, input string name);
        int   pre_ticks;
        int   wl_ticks;
        int   lat_ticks;
        int   period;
        int   last;
        int   offset;
        logic order;
        logic write_held;
        logic mode_held;

        pre_ticks = mode ? FAST_PRE : LOW_PRE;
        wl_ticks  = mode ? FAST_WL  : LOW_WL;
        lat_ticks = mode ? FAST_LAT : LOW_LAT;
        period    = pre_ticks + wl_ticks + lat_ticks;
        last      = base + period - 1;

        order      = 1'b1;
        write_held = 1'b1;
        mode_held  = 1'b1;
        for (int t = base; t <= last; t++) begin
            offset = t - base;
            order &= seen_busy[t] === 1'b1
                  && seen_pre[t] === (offset < pre_ticks)
                  && seen_wle[t] === (offset >= pre_ticks && offset < pre_ticks + wl_ticks)
                  && seen_lat[t] === (offset >= pre_ticks + wl_ticks);
            write_held &= seen_write[t] === written;
            mode_held  &= seen_fast_q[t] === mode;
        end

        check_count(count_high(seen_pre, base, last), pre_ticks, {name, ": pre high ticks"});
        check_count(period - count_high(seen_pre, base, last), wl_ticks + lat_ticks, {name, ": pre low ticks"});
        check_count(count_high(seen_wle, base, last), wl_ticks, {name, ": wle high ticks"});
        check_count(count_high(seen_lat, base, last), lat_ticks, {name, ": lat high ticks"});
        check(order, {name, ": phase order PRE, WL, LAT"});
        check(write_held, $sformatf("%s: write held at %b", name, written));
        check(mode_held, $sformatf("%s: fast_q held at %b", name, mode));
    endtask

    task automatic check_idle(input int first, input int last, input logic mode, input string name);
        int wrong;
        wrong = 0;
        for (int t = first; t <= last; t++)
            if (seen_pre[t] !== 1'b1 || seen_wle[t] !== 1'b0 || seen_lat[t] !== 1'b0
                || seen_busy[t] !== 1'b0 || seen_fast_q[t] !== mode)
                wrong++;
        check_count(wrong, 0, $sformatf("%s: ticks %0d to %0d not idle with fast_q %b", name, first, last, mode));
    endtask

    task automatic check_reset_values(input string name);
        check(!unknown(pre),    {name, ": pre known"});
        check(!unknown(wle),    {name, ": wle known"});
        check(!unknown(lat),    {name, ": lat known"});
        check(!unknown(write),  {name, ": write known"});
        check(!unknown(fast_q), {name, ": fast_q known"});
        check(!unknown(busy),   {name, ": busy known"});
        check(pre === 1'b1,    {name, ": pre high"});
        check(wle === 1'b0,    {name, ": wle low"});
        check(lat === 1'b0,    {name, ": lat low"});
        check(write === 1'b0,  {name, ": write low"});
        check(fast_q === 1'b1, {name, ": fast_q high"});
        check(busy === 1'b0,   {name, ": busy low"});
    endtask

    // BACK TO BACK BURST

    // With wiggle set, we and fast are inverted on every tick the sequencer
    // must ignore, so only the sampling ticks carry the intended values.
    task automatic burst(input logic mode, input int accesses, input logic [15:0] pattern,
                         input logic wiggle, input string name);
        int   period;
        int   span;
        int   total;
        int   access;
        logic sampled;
        real  latency;

        period = mode ? FAST_PRE + FAST_WL + FAST_LAT : LOW_PRE + LOW_WL + LOW_LAT;
        span   = period * accesses;
        total  = span + 1 + TAIL;

        clear_stimulus();
        for (int t = 0; t < total; t++) begin
            access  = t / period;
            sampled = (t % period == 0) || !wiggle;
            stim_req[t]  = (t < span);
            stim_fast[t] = (t <= span) ? (sampled ? mode : !mode) : !mode;
            stim_we[t]   = (access < accesses) ? (sampled ? pattern[access] : !pattern[access]) : 1'b0;
        end
        run(total, name);

        check_idle(0, 0, seen_fast_q[0], {name, ": before request"});
        latency = (busy_rise < 0.0) ? -1.0 : busy_rise - tick_time[0];
        check(latency > TICK - 0.001 && latency < TICK + 0.001,
              $sformatf("%s: access starts %0.3f ns after request, expected %0.3f ns",
                        name, latency, TICK));
        check_count(count_rises(seen_pre & seen_busy, 1, span), accesses,
                    $sformatf("%s: access starts in %0d ticks", name, span));
        check_count(count_rises(seen_lat, 1, span), accesses,
                    $sformatf("%s: lat pulses in %0d ticks", name, span));
        check_count(count_high(seen_busy, 1, span), span, {name, ": busy ticks"});

        for (int k = 0; k < accesses; k++)
            check_access(1 + period * k, mode, pattern[k], $sformatf("%s access %0d", name, k));

        check_idle(span + 1, total - 1, mode, {name, ": after req falls"});
    endtask

    // MODE CHANGE WITH REQ HELD

    task automatic mode_change();
        string name;
        name = "mode change";

        // fast 1 to 8, idle 9, low 10 to 25, idle 26, fast 27 to 30
        clear_stimulus();
        for (int t = 0; t < 35; t++) begin
            stim_req[t]  = (t < 30);
            stim_fast[t] = (t < 8 || t >= 25);
        end
        stim_we[0]  = 1'b1;
        stim_we[4]  = 1'b0;
        stim_we[9]  = 1'b1;
        stim_we[26] = 1'b1;
        run(35, name);

        check_access(1, 1'b1, 1'b1, {name, ": fast access 0"});
        check_access(5, 1'b1, 1'b0, {name, ": fast access 1"});
        check_idle(9, 9, 1'b1, {name, ": fast to low"});
        check_access(10, 1'b0, 1'b1, {name, ": low access"});
        check_idle(26, 26, 1'b0, {name, ": low to fast"});
        check_access(27, 1'b1, 1'b1, {name, ": fast access 2"});
        check_idle(31, 34, 1'b1, {name, ": after req falls"});
    endtask

    // SINGLE REQUEST

    task automatic single_request();
        string name;
        name = "single request";

        clear_stimulus();
        for (int t = 0; t < 22; t++) begin
            stim_fast[t] = (t != 0);
            stim_we[t]   = (t == 0);
        end
        stim_req[0] = 1'b1;
        run(22, name);

        check_access(1, 1'b0, 1'b1, name);
        check_idle(17, 21, 1'b0, {name, ": after access"});
    endtask

    // RESET DURING ACCESS

    task automatic reset_during_access();
        string name;
        name = "reset in WL";

        clear_stimulus();
        for (int t = 0; t < 8; t++) begin
            stim_req[t]  = 1'b1;
            stim_we[t]   = 1'b1;
            stim_fast[t] = 1'b0;
        end
        run(8, name);
        check(wle === 1'b1 && write === 1'b1 && fast_q === 1'b0, {name, ": low write access in WL"});

        // Assert reset away from any clock edge to show it acts without one.
        #(TICK / 4);
        rst_n = 1'b0;
        req   = 1'b0;
        #(TICK / 10);
        check_reset_values({name, ": during reset"});

        @(negedge clk);
        rst_n = 1'b1;
        clear_stimulus();
        run(4, {name, ": after release"});
        check_idle(0, 3, 1'b1, {name, ": after release"});
        check(seen_write[3:0] === 4'b0000, {name, ": write low after release"});
    endtask

    // SEQUENCE

    initial begin
        $timeformat(-9, 2, " ns", 0);

        #(TICK * 2 + 0.3);
        check_reset_values("in reset");

        @(negedge clk);
        rst_n = 1'b1;
        check_reset_values("after reset");

        // fast toggles while idle and must not reach fast_q
        clear_stimulus();
        for (int t = 0; t < 6; t++)
            stim_fast[t] = (t % 2 == 1);
        run(6, "idle after reset");
        check_idle(0, 5, 1'b1, "idle after reset");
        check(seen_write[5:0] === 6'b000000, "idle after reset: write low");

        burst(1'b1, 4, 16'h0000, 1'b0, "fast burst");
        burst(1'b0, 4, 16'h0000, 1'b0, "low burst");
        burst(1'b1, 8, 16'h00aa, 1'b1, "fast alternating we");
        burst(1'b0, 4, 16'h0005, 1'b1, "low alternating we");
        burst(1'b1, 4, 16'h000f, 1'b1, "fast write burst");
        mode_change();
        single_request();
        reset_during_access();

        // Finish quietly so that the summary stays the last line printed.
        $display("seq: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
