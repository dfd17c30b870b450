`timescale 1ns/1ps

module cb_logic_tb #(
    parameter string PARAMS = "cb_macro_params.txt"
);

    localparam real TICK     = 2.5;
    localparam int  LIMIT    = 512;       // accesses in one list
    localparam int  PATIENCE = 64;        // ticks to wait for PRE to fall
    localparam int  GROUPS   = 5;
    localparam int  WATCHDOG = 50000;     // ticks

    localparam int FAST_PRE = 1;
    localparam int FAST_WL  = 2;
    localparam int FAST_LAT = 1;
    localparam int LOW_PRE  = 4;
    localparam int LOW_WL   = 8;
    localparam int LOW_LAT  = 4;

    localparam int FAST_PERIOD = FAST_PRE + FAST_WL + FAST_LAT;
    localparam int LOW_PERIOD  = LOW_PRE + LOW_WL + LOW_LAT;

    // CHECK GROUPS
    localparam int TICK_RULES = 0;
    localparam int PHASES     = 1;
    localparam int SPACING    = 2;
    localparam int DATA       = 3;
    localparam int RESET      = 4;

    // PINS

    logic       clk     = 1'b0;
    logic       rst_n;
    logic       req     = 1'b0;
    logic       we      = 1'b0;
    logic       fast    = 1'b1;
    logic [4:0] address = 5'd2;
    logic [3:0] data    = 4'b0000;

    wire       pre;
    wire       wle;
    wire       lat;
    wire       write;
    wire       fast_q;
    wire       busy;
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

    cb_macro_model #(.PARAMS(PARAMS)) macro (
        .A    (address),
        .D    (data),
        .PRE  (pre),
        .WLE  (wle),
        .WE   (write),
        .FAST (fast_q),
        .Q    (q)
    );

    always #(TICK / 2) clk = ~clk;

    // RESULTS

    string corner = "unnamed";
    string list_name = "power-up reset";
    int    checks = 0;
    int    failures = 0;
    int    reads = 0;
    int    samples = 0;
    int    unknown = 0;
    int    group_checks [0:GROUPS-1] = '{0, 0, 0, 0, 0};
    int    group_failures [0:GROUPS-1] = '{0, 0, 0, 0, 0};

    function automatic string group_name(input int group);
        case (group)
            TICK_RULES: return "tick rules";
            PHASES:     return "access phases";
            SPACING:    return "access spacing";
            DATA:       return "read data";
            default:    return "reset values";
        endcase
    endfunction

    task automatic check(input int group, input logic ok, input string what);
        checks++;
        group_checks[group]++;
        if (ok !== 1'b1) begin
            failures++;
            group_failures[group]++;
            if (failures <= 40)
                $display("%t FAIL %s: %s", $realtime, list_name, what);
        end
    endtask

    // Tick n opens with the n-th rising edge, counted from 0.
    function automatic int tick_at(input real moment);
        return $rtoi($floor((moment - TICK / 2) / TICK + 0.001));
    endfunction

    function automatic real time_of(input int tick);
        return TICK / 2 + TICK * tick;
    endfunction

    // UNKNOWN OUTPUTS
    // Every output is sampled on both clock edges, before the edge's own
    // updates, from time 0 to the end, reset included.

    task automatic sample_outputs(input string where);
        logic [5:0] value;
        int         found;
        value = {pre, wle, lat, write, fast_q, busy};
        found = 0;
        for (int i = 0; i < 6; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                found++;
        samples += 6;
        if (found > 0 && unknown < 20)
            $display("%t UNKNOWN %s: pre wle lat write fast_q busy at %b", $realtime, where, value);
        unknown += found;
    endtask

    always @(clk)
        sample_outputs(clk ? "rising edge" : "falling edge");

    // REFERENCE MEMORY

    logic [3:0] reference [0:31];

    initial
        foreach (reference[w])
            reference[w] = 4'bxxxx;

    // ACCESS LIST

    int         list_count = 0;
    int         list_first = 0;           // access_total when the list starts
    logic [4:0] item_word    [0:LIMIT-1];
    logic [3:0] item_data    [0:LIMIT-1];
    logic       item_write   [0:LIMIT-1];
    logic       item_mode    [0:LIMIT-1];
    int         item_gap     [0:LIMIT-1];  // ticks with req low before the access
    int         item_request [0:LIMIT-1];  // tick whose edge raised req, or -1
    int         access_start [0:LIMIT-1];
    int         access_end   [0:LIMIT-1];

    function automatic void clear_list(input string name);
        list_name  = name;
        list_count = 0;
    endfunction

    function automatic void add(input logic [4:0] word, input logic writing, input logic [3:0] value,
                                input logic mode, input int gap);
        if (list_count >= LIMIT)
            $fatal(1, "cb_logic_tb: list %s longer than %0d", list_name, LIMIT);
        item_word[list_count]    = word;
        item_write[list_count]   = writing;
        item_data[list_count]    = writing ? value : 4'b0000;
        item_mode[list_count]    = mode;
        item_gap[list_count]     = gap;
        item_request[list_count] = -1;
        list_count++;
    endfunction

    // ACCESS TRACKER
    // Outputs are read in the middle of each tick. An access opens on a tick
    // with busy and pre high that follows any other tick, and closes on the
    // first tick after it that is neither WL nor LAT of the same access.

    int   access_total = 0;
    int   finished     = 0;
    logic tracking     = 1'b0;
    int   current      = 0;
    int   phase;                          // 0 PRE, 1 WL, 2 LAT
    int   pre_ticks;
    int   wl_ticks;
    int   lat_ticks;
    logic in_order;
    logic steady;
    logic access_mode;
    logic access_write;

    logic prev_valid = 1'b0;
    logic prev_pre;
    logic prev_wle;
    logic prev_lat;
    logic prev_write;
    logic prev_fast_q;
    logic prev_busy;

    real  pre_fell_at = -1.0;
    real  wle_rose_at = -2.0;

    always @(negedge pre)
        pre_fell_at = $realtime;

    always @(posedge wle)
        wle_rose_at = $realtime;

    task automatic open_access(input int tick);
        current = access_total - list_first;
        access_total++;
        tracking     = 1'b1;
        phase        = 0;
        pre_ticks    = 1;
        wl_ticks     = 0;
        lat_ticks    = 0;
        in_order     = 1'b1;
        steady       = 1'b1;
        access_mode  = fast_q;
        access_write = write;
        if (current < LIMIT)
            access_start[current] = tick;
    endtask

    task automatic close_access(input int last);
        string name;
        logic  mode;
        int    pre_expected;
        int    wl_expected;
        int    lat_expected;

        tracking = 1'b0;
        if (current >= list_count) begin
            check(PHASES, 1'b0, $sformatf("access %0d was not requested", current));
            return;
        end
        access_end[current] = last;
        finished++;

        name         = $sformatf("access %0d", current);
        mode         = item_mode[current];
        pre_expected = mode ? FAST_PRE : LOW_PRE;
        wl_expected  = mode ? FAST_WL  : LOW_WL;
        lat_expected = mode ? FAST_LAT : LOW_LAT;

        check(PHASES, access_mode === mode,
              $sformatf("%s: fast_q %b, expected %b", name, access_mode, mode));
        check(PHASES, access_write === item_write[current],
              $sformatf("%s: write %b, expected %b", name, access_write, item_write[current]));
        check(PHASES, steady, {name, ": fast_q or write moved during the access"});
        check(PHASES, in_order, {name, ": phases not in the order PRE, WL, LAT"});
        check(PHASES, pre_ticks == pre_expected,
              $sformatf("%s: PRE %0d ticks, expected %0d", name, pre_ticks, pre_expected));
        check(PHASES, wl_ticks == wl_expected,
              $sformatf("%s: WL %0d ticks, expected %0d", name, wl_ticks, wl_expected));
        check(PHASES, lat_ticks == lat_expected,
              $sformatf("%s: LAT %0d ticks, expected %0d", name, lat_ticks, lat_expected));
        check(PHASES, wle_rose_at == pre_fell_at && pre_fell_at > time_of(access_start[current]),
              $sformatf("%s: PRE fell at %0.3f ns, WLE rose at %0.3f ns", name, pre_fell_at, wle_rose_at));
    endtask

    always @(negedge clk) begin : tracker
        int   now;
        logic start;

        now = tick_at($realtime);
        if (rst_n !== 1'b1) begin
            check(RESET, {pre, wle, lat, write, fast_q, busy} === 6'b100010,
                  $sformatf("pre wle lat write fast_q busy at %b in reset, expected 100010",
                            {pre, wle, lat, write, fast_q, busy}));
            tracking   = 1'b0;
            prev_valid = 1'b0;
        end else begin
            start = busy === 1'b1 && pre === 1'b1 && !(prev_valid && prev_busy === 1'b1 && prev_pre === 1'b1);

            // TICK RULES
            check(TICK_RULES, pre === 1'b0 || wle === 1'b0, "WLE high while PRE is high");
            check(TICK_RULES, busy === 1'b1 || {busy, pre, wle, lat} === 4'b0100,
                  $sformatf("idle tick with pre wle lat at %b", {pre, wle, lat}));
            check(TICK_RULES, busy === 1'b0 || {pre, wle, lat} === 3'b100 || {pre, wle, lat} === 3'b010
                              || {pre, wle, lat} === 3'b001,
                  $sformatf("busy tick with pre wle lat at %b", {pre, wle, lat}));
            if (prev_valid) begin
                if (fast_q !== prev_fast_q)
                    check(TICK_RULES, prev_busy === 1'b0 && prev_pre === 1'b1 && prev_wle === 1'b0
                                      && prev_lat === 1'b0 && start,
                          "fast_q changed other than on leaving IDLE");
                if (write !== prev_write)
                    check(TICK_RULES, start, "write changed other than at the start of an access");
            end

            // ACCESS PHASES
            if (tracking && (start || busy !== 1'b1 || (phase == 2 && lat !== 1'b1)))
                close_access(now - 1);
            if (start)
                open_access(now);
            else if (tracking) begin
                if (pre === 1'b1) begin
                    in_order &= (phase == 0);
                    pre_ticks++;
                end else if (wle === 1'b1) begin
                    in_order &= (phase <= 1);
                    phase = 1;
                    wl_ticks++;
                end else if (lat === 1'b1) begin
                    in_order &= (phase >= 1);
                    phase = 2;
                    lat_ticks++;
                end
                steady &= (fast_q === access_mode && write === access_write);
            end

            prev_valid  = 1'b1;
            prev_pre    = pre;
            prev_wle    = wle;
            prev_lat    = lat;
            prev_write  = write;
            prev_fast_q = fast_q;
            prev_busy   = busy;
        end
    end

    // DATA CHECKS
    // The reference takes a write as WLE falls, and Q is compared as LAT falls,
    // where a client latches it. Both edges act before the model's own updates
    // of that time step, which are nonblocking.

    always @(negedge wle)
        if (rst_n === 1'b1 && tracking && current < list_count && item_write[current] === 1'b1)
            reference[item_word[current]] = item_data[current];

    always @(negedge lat) begin : read_check
        logic [3:0] expected;
        if (rst_n === 1'b1 && tracking && current < list_count && item_write[current] === 1'b0) begin
            reads++;
            expected = reference[item_word[current]];
            check(DATA, (^expected) !== 1'bx && q === expected,
                  $sformatf("access %0d: word %0d read %b, expected %b, %s mode", current,
                            item_word[current], q, expected, item_mode[current] ? "fast" : "low"));
        end
    end

    // CLIENT
    // A, D, we and fast for the next access change one tick after PRE falls,
    // the end of the hold time. With wiggle set, we and fast are inverted for
    // one tick first, which the sequencer must ignore outside its sampling edge.

    logic pre_seen = 1'b1;
    logic pre_fell_now = 1'b0;

    task automatic step();
        @(posedge clk);
        pre_fell_now = (pre_seen === 1'b1 && pre === 1'b0);
        pre_seen     = pre;
    endtask

    task automatic present(input int index, input logic inverted);
        we      <= item_write[index] ^ inverted;
        fast    <= item_mode[index] ^ inverted;
        address <= item_word[index];
        data    <= item_data[index];
    endtask

    task automatic park();
        req     <= 1'b0;
        we      <= 1'b0;
        address <= 5'd2;
        data    <= 4'b1111;
    endtask

    task automatic wait_idle();
        int waited;
        waited = 0;
        do begin
            step();
            waited++;
        end while (busy !== 1'b0 && waited < PATIENCE);
    endtask

    task automatic run_list(input logic wiggle);
        int waited;
        int first;
        int span;

        wait_idle();
        list_first = access_total;
        finished   = 0;
        foreach (access_end[k])
            access_end[k] = -100;

        present(0, 1'b0);
        req <= 1'b1;
        item_request[0] = tick_at($realtime);

        for (int k = 0; k < list_count; k++) begin
            waited = 0;
            do begin
                step();
                waited++;
            end while (!pre_fell_now && waited < PATIENCE);
            if (!pre_fell_now) begin
                check(SPACING, 1'b0, $sformatf("PRE of access %0d never fell", k));
                break;
            end

            if (k + 1 == list_count)
                park();
            else if (item_gap[k + 1] > 0) begin
                present(k + 1, 1'b0);
                req <= 1'b0;
                wait_idle();
                repeat (item_gap[k + 1] - 1)
                    step();
                req <= 1'b1;
                item_request[k + 1] = tick_at($realtime);
            end else if (wiggle && item_mode[k + 1] == item_mode[k]) begin
                present(k + 1, 1'b1);
                step();
                present(k + 1, 1'b0);
            end else
                present(k + 1, 1'b0);
        end
        park();
        wait_idle();
        repeat (2)
            step();

        // SPACING OF THE ACCESSES
        check(SPACING, finished == list_count,
              $sformatf("%0d accesses completed, expected %0d", finished, list_count));
        if (finished != list_count)
            return;

        for (int k = 0; k < list_count; k++) begin
            if (item_request[k] >= 0)
                check(SPACING, access_start[k] == item_request[k] + 1,
                      $sformatf("access %0d starts %0d ticks after its request, expected 1", k,
                                access_start[k] - item_request[k]));
            else if (item_mode[k] == item_mode[k - 1])
                check(SPACING, access_start[k] == access_end[k - 1] + 1,
                      $sformatf("access %0d starts %0d ticks after access %0d ends, expected 1", k,
                                access_start[k] - access_end[k - 1], k - 1));
            else
                check(SPACING, access_start[k] == access_end[k - 1] + 2,
                      $sformatf("access %0d in the new mode starts %0d ticks after access %0d ends, expected 2",
                                k, access_start[k] - access_end[k - 1], k - 1));
        end

        // Runs of two or more accesses in one mode with req held high
        first = 0;
        for (int k = 1; k <= list_count; k++)
            if (k == list_count || item_request[k] >= 0 || item_mode[k] != item_mode[first]) begin
                if (k - first >= 2) begin
                    span = (item_mode[first] ? FAST_PERIOD : LOW_PERIOD) * (k - first);
                    check(SPACING, access_end[k - 1] - access_start[first] + 1 == span,
                          $sformatf("accesses %0d to %0d take %0d ticks, expected %0d", first, k - 1,
                                    access_end[k - 1] - access_start[first] + 1, span));
                end
                first = k;
            end
    endtask

    // LISTS

    function automatic logic [4:0] cutover_word(input int slot);
        case (slot % 4)
            0: return 5'd0;
            1: return 5'd1;
            2: return 5'd30;
            default: return 5'd31;
        endcase
    endfunction

    function automatic logic [3:0] cutover_pattern(input int slot);
        case (slot % 4)
            0: return 4'b0101;
            1: return 4'b1010;
            2: return 4'b0011;
            default: return 4'b1100;
        endcase
    endfunction

    // Fast writes and reads, low reads, low writes of the complements and
    // reads, then fast reads. A gap of 0 holds req high across both mode changes.
    function automatic void cutover_list(input string name, input int gap);
        clear_list(name);
        for (int slot = 0; slot < 4; slot++)
            add(cutover_word(slot), 1'b1, cutover_pattern(slot), 1'b1, 0);
        for (int slot = 0; slot < 4; slot++)
            add(cutover_word(slot), 1'b0, 4'b0000, 1'b1, 0);
        for (int slot = 0; slot < 4; slot++)
            add(cutover_word(slot), 1'b0, 4'b0000, 1'b0, slot == 0 ? gap : 0);
        for (int slot = 0; slot < 4; slot++)
            add(cutover_word(slot), 1'b1, ~cutover_pattern(slot), 1'b0, 0);
        for (int slot = 0; slot < 4; slot++)
            add(cutover_word(slot), 1'b0, 4'b0000, 1'b0, 0);
        for (int slot = 0; slot < 4; slot++)
            add(cutover_word(slot), 1'b0, 4'b0000, 1'b1, slot == 0 ? gap : 0);
    endfunction

    // Word w sits in row w[4:1] and column 2b + w[0] for bit b.
    function automatic logic [3:0] checker_value(input int word, input logic inverse);
        return {4{(((word >> 1) + (word & 1)) % 2 == 1) ^ inverse}};
    endfunction

    logic [31:0] random_state = 32'h2545f491;

    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // RESET WITH UNKNOWN INPUTS
    // Inputs go X a quarter tick before reset and stay X through it, so no rising
    // edge samples them outside reset. They are known again from the release.

    task automatic reset_unknown_inputs();
        list_name = "reset with X inputs";
        wait_idle();
        @(negedge clk);
        req     = 1'bx;
        we      = 1'bx;
        fast    = 1'bx;
        address = 5'bxxxxx;
        data    = 4'bxxxx;
        #(TICK / 4);
        rst_n = 1'b0;
        #(TICK / 10);
        check(RESET, {pre, wle, lat, write, fast_q, busy} === 6'b100010,
              "outputs not at their reset values without a clock edge");
        sample_outputs("reset asserted");

        repeat (4)
            @(negedge clk);
        #(TICK / 4);
        rst_n   = 1'b1;
        req     = 1'b0;
        we      = 1'b0;
        fast    = 1'b0;
        address = 5'd2;
        data    = 4'b0000;

        // fast is low here, and fast_q must keep its reset value while idle
        repeat (4)
            step();
        check(RESET, fast_q === 1'b1 && busy === 1'b0 && pre === 1'b1,
              "fast_q left its reset value or an access started while idle");
    endtask

    // SEQUENCE

    initial begin
        logic [31:0] value;
        logic        mode;

        // Reset is driven here rather than in its declaration, which makes no
        // event, so that the sequencer sees it fall at time 0.
        rst_n = 1'b0;
        $timeformat(-9, 3, " ns", 0);
        void'($value$plusargs("corner=%s", corner));

        // POWER-UP RESET, INPUTS KNOWN
        #(TICK / 10);
        sample_outputs("time 0");
        #(4 * TICK + TICK / 4 - TICK / 10);
        rst_n = 1'b1;

        // fast toggles while idle and must not reach fast_q
        list_name = "idle after reset";
        for (int t = 0; t < 6; t++) begin
            step();
            fast <= (t % 2 == 0) ? 1'b0 : 1'b1;
        end
        step();
        check(RESET, fast_q === 1'b1 && busy === 1'b0 && write === 1'b0,
              "fast_q, busy or write moved while idle after reset");

        // BACK TO BACK
        clear_list("fast write burst");
        add(5'd4, 1'b1, 4'h9, 1'b1, 0);
        add(5'd5, 1'b1, 4'h6, 1'b1, 0);
        add(5'd6, 1'b1, 4'he, 1'b1, 0);
        add(5'd7, 1'b1, 4'h1, 1'b1, 0);
        run_list(1'b0);

        clear_list("fast read burst");
        for (int w = 4; w < 8; w++)
            add(w, 1'b0, 4'h0, 1'b1, 0);
        run_list(1'b0);

        clear_list("low write burst");
        add(5'd8,  1'b1, 4'h3, 1'b0, 0);
        add(5'd9,  1'b1, 4'hc, 1'b0, 0);
        add(5'd10, 1'b1, 4'h5, 1'b0, 0);
        add(5'd11, 1'b1, 4'ha, 1'b0, 0);
        run_list(1'b0);

        clear_list("low read burst");
        for (int w = 8; w < 12; w++)
            add(w, 1'b0, 4'h0, 1'b0, 0);
        run_list(1'b0);

        clear_list("fast alternating burst");
        for (int k = 0; k < 4; k++) begin
            add(12 + k % 2, 1'b1, 4'h7 + 4'(3 * k), 1'b1, 0);
            add(12 + k % 2, 1'b0, 4'h0, 1'b1, 0);
        end
        run_list(1'b1);

        clear_list("low alternating burst");
        add(5'd14, 1'b1, 4'hb, 1'b0, 0);
        add(5'd14, 1'b0, 4'h0, 1'b0, 0);
        add(5'd15, 1'b1, 4'h4, 1'b0, 0);
        add(5'd15, 1'b0, 4'h0, 1'b0, 0);
        run_list(1'b1);

        // MODE CHANGES WITH REQ HELD
        clear_list("mode change");
        add(5'd16, 1'b1, 4'h2, 1'b1, 0);
        add(5'd16, 1'b0, 4'h0, 1'b1, 0);
        add(5'd16, 1'b0, 4'h0, 1'b0, 0);
        add(5'd17, 1'b1, 4'hd, 1'b0, 0);
        add(5'd17, 1'b0, 4'h0, 1'b1, 0);
        add(5'd16, 1'b1, 4'hf, 1'b0, 0);
        add(5'd16, 1'b0, 4'h0, 1'b1, 0);
        run_list(1'b0);

        // CUTOVER ORDER OF THE MACRO BENCH
        cutover_list("cutover with idle gaps", 8);
        run_list(1'b0);
        cutover_list("cutover with req held", 0);
        run_list(1'b0);

        // CHECKERBOARD
        clear_list("checkerboard");
        for (int w = 0; w < 32; w++)
            add(w, 1'b1, checker_value(w, 1'b0), 1'b1, 0);
        for (int w = 0; w < 32; w++)
            add(w, 1'b0, 4'h0, 1'b0, 0);
        for (int w = 0; w < 32; w++)
            add(w, 1'b1, checker_value(w, 1'b1), 1'b0, 0);
        for (int w = 0; w < 32; w++)
            add(w, 1'b0, 4'h0, 1'b1, 0);
        run_list(1'b1);

        // RANDOM TRAFFIC
        // One access in eight changes the mode, and one in eight follows 1 to 4 ticks with req low.
        clear_list("random traffic");
        mode = 1'b1;
        for (int k = 0; k < 200; k++) begin
            value = next_random();
            if (value[2:0] == 3'd0)
                mode = !mode;
            add(value[12:8], value[13], value[17:14], mode, value[5:3] == 3'd0 ? 1 + value[7:6] : 0);
        end
        run_list(1'b1);

        // RESET WITH UNKNOWN INPUTS, THEN THE ARRAY READ BACK
        reset_unknown_inputs();
        clear_list("after reset with X inputs");
        for (int w = 0; w < 32; w += 3)
            add(w, 1'b0, 4'h0, 1'b1, 0);
        for (int w = 1; w < 32; w += 3)
            add(w, 1'b0, 4'h0, 1'b0, 0);
        add(5'd2, 1'b1, 4'h6, 1'b0, 0);
        add(5'd2, 1'b0, 4'h0, 1'b1, 0);
        run_list(1'b0);

        repeat (4)
            step();
        for (int group = 0; group < GROUPS; group++)
            $display("logic: %s, %0d checks, %0d failures", group_name(group), group_checks[group],
                     group_failures[group]);
        $display("logic: corner %s, %0d checks, %0d reads, %0d failures", corner, checks, reads, failures);
        $display("logic: corner %s, %0d output samples, %0d unknown", corner, samples, unknown);
        $finish;
    end

    initial begin
        #(TICK * WATCHDOG);
        $fatal(1, "cb_logic_tb: no end after %0d ticks", WATCHDOG);
    end

endmodule
