`timescale 1ns/1ps
// Timed model of the Cutover-Bank macro, with the delays of one corner read from a parameter file.

module cb_macro_model #(
    parameter        PARAMS = "cb_macro_params.txt",
    parameter real   T_HOLD = 2.5,                    // A and D after PRE falls, one 400 MHz tick
    parameter real   T_SKEW = 0.25                    // PRE falling after WLE rising, most the precharge allows
) (
    input  logic [4:0] A,
    input  logic [3:0] D,
    input  logic       PRE,
    input  logic       WLE,
    input  logic       WE,
    input  logic       FAST,
    output logic [3:0] Q
);

    // DELAYS OF THE CORNER, INDEXED BY MODE (1 FAST, 0 LOW)

    real t_wordline [0:1];    // WLE pin to far wordline at 50%
    real t_release  [0:1];    // WLE pin falling to far wordline at 50%
    real t_bitline  [0:1];    // wordline at 50% to DLB at the buffer trip
    real t_buffer   [0:1];    // DLB at the trip to Q at 90%
    real t_write    [0:1];    // wordline at 50% to the far cell flipped
    real t_restore  [0:1];    // PRE pin to the far bitline at 90%
    real t_setup    [0:1];    // A pin to the selected wordline at 50%, WLE high

    // READ ACCESS AND WRITE TIME

    function automatic real read_access(input logic mode);
        return t_wordline[mode] + t_bitline[mode] + t_buffer[mode];
    endfunction

    function automatic real write_time(input logic mode);
        return t_wordline[mode] + t_write[mode];
    endfunction

    // PARAMETER FILE
    // Lines are "name value" in ns, '#' starts a comment. A missing, repeated,
    // unknown or non-positive entry stops the run, so a bad file can't pass.

    // Entry number 2 * quantity + mode, or -1 for a name that isn't one.
    function automatic int entry_of(input string name);
        string base;
        int    mode;
        if (name.len() > 5 && name.substr(name.len() - 5, name.len() - 1) == "_fast") begin
            mode = 1;
            base = name.substr(0, name.len() - 6);
        end else if (name.len() > 4 && name.substr(name.len() - 4, name.len() - 1) == "_low") begin
            mode = 0;
            base = name.substr(0, name.len() - 5);
        end else
            return -1;
        if (base == "t_wordline") return 0 + mode;
        if (base == "t_bitline")  return 2 + mode;
        if (base == "t_buffer")   return 4 + mode;
        if (base == "t_write")    return 6 + mode;
        if (base == "t_restore")  return 8 + mode;
        if (base == "t_setup")    return 10 + mode;
        if (base == "t_release")  return 12 + mode;
        return -1;
    endfunction

    function automatic string name_of(input int entry);
        string base;
        case (entry / 2)
            0: base = "t_wordline";
            1: base = "t_bitline";
            2: base = "t_buffer";
            3: base = "t_write";
            4: base = "t_restore";
            5: base = "t_setup";
            default: base = "t_release";
        endcase
        return {base, (entry % 2) ? "_fast" : "_low"};
    endfunction

    initial begin : load_params
        int    fd;
        int    count;
        int    entry;
        int    line_number;
        string line;
        string name;
        string extra;
        real   value;
        bit    seen [0:13];

        fd = $fopen(PARAMS, "r");
        if (fd == 0)
            $fatal(1, "cb_macro_model: can't open parameter file %s", PARAMS);

        foreach (seen[i])
            seen[i] = 1'b0;
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2)
                $fatal(1, "cb_macro_model: %s line %0d is not 'name value'", PARAMS, line_number);
            entry = entry_of(name);
            if (entry < 0)
                $fatal(1, "cb_macro_model: %s line %0d has unknown name %s", PARAMS, line_number, name);
            if (seen[entry])
                $fatal(1, "cb_macro_model: %s gives %s twice", PARAMS, name);
            if (!(value > 0.0 && value < 1000.0))
                $fatal(1, "cb_macro_model: %s gives %s = %f ns, out of range", PARAMS, name, value);
            seen[entry] = 1'b1;
            case (entry / 2)
                0: t_wordline[entry % 2] = value;
                1: t_bitline[entry % 2]  = value;
                2: t_buffer[entry % 2]   = value;
                3: t_write[entry % 2]    = value;
                4: t_restore[entry % 2]  = value;
                5: t_setup[entry % 2]    = value;
                default: t_release[entry % 2] = value;
            endcase
        end
        $fclose(fd);

        foreach (seen[i])
            if (!seen[i])
                $fatal(1, "cb_macro_model: %s lacks %s", PARAMS, name_of(i));
    end

    // ARRAY AND INPUT LATCHES

    logic [3:0] memory [0:31];
    logic [4:0] address;
    logic [3:0] data;
    logic       mode;
    logic       write;
    logic       restored;             // bitlines at 90% before the wordline
    logic       settled  = 1'b1;      // A and D met setup and hold
    logic       steady   = 1'b1;      // FAST and WE held over the access
    real        input_changed = 0.0;
    real        pre_rose      = 0.0;
    real        pre_fell      = 0.0;
    real        wle_rose      = 0.0;
    real        wle_fell      = 0.0;
    logic [4:0] last_word;
    int         access_count  = 0;

    initial
        foreach (memory[w])
            memory[w] = 4'bxxxx;

    function automatic logic [4:0] neighbour(input logic [4:0] word);
        return {word[4:1], ~word[0]};
    endfunction

    // Latches are open while PRE is high and hold from PRE falling.
    always @(A or D) begin
        input_changed = $realtime;
        if (PRE) begin
            address = A;
            data    = D;
        end else if ($realtime - pre_fell < T_HOLD)
            settled = 1'b0;
    end

    // FAST and WE may change only while PRE is high.
    always @(FAST or WE)
        if (!PRE)
            steady = 1'b0;

    // PRECHARGE
    // Q leaves its read value as the data line is restored, and settles at 0.
    // A wordline still on when PRE rises lets the precharge fight its cells.

    always @(posedge PRE) begin
        pre_rose = $realtime;
        address  = A;
        data     = D;
        if (access_count > 0 && $realtime < wle_fell + t_release[mode]) begin
            memory[last_word]            = 4'bxxxx;
            memory[neighbour(last_word)] = 4'bxxxx;
        end
        settled = 1'b1;
        steady  = 1'b1;
        Q      <= 4'bxxxx;
        fork
            begin
                #(t_restore[FAST]);
                if (PRE)
                    Q <= 4'b0000;
            end
        join_none
    end

    // The precharge also turns off on WLE rising, which covers a PRE up to
    // T_SKEW late. A later PRE fights the wordline and the write stacks.
    always @(negedge PRE) begin
        pre_fell = $realtime;
        if (WLE && $realtime - wle_rose > T_SKEW)
            restored = 1'b0;
    end

    // WORDLINE PHASE
    // PRE falls on the edge that raises WLE, so the precharge is taken to end
    // here if PRE has not been seen low yet.

    always @(posedge WLE) begin
        wle_rose = $realtime;
        mode     = FAST;
        write    = WE;
        restored = ((PRE ? $realtime : pre_fell) - pre_rose >= t_restore[mode]);
        if ($realtime - (input_changed > pre_rose ? input_changed : pre_rose) < t_setup[mode])
            settled = 1'b0;
        last_word = address;
        access_count++;
        fork
            drive_q(access_count, !write, address, mode);
        join_none
    end

    // The far wordline is on from t_wordline after WLE rises to t_release
    // after it falls, and DLB must reach the trip within that time.
    task automatic drive_q(input int access, input logic reading, input logic [4:0] word,
                           input logic access_mode);
        #(t_wordline[access_mode]);
        Q <= 4'bxxxx;
        if (reading) begin
            #(t_bitline[access_mode]);
            if (access == access_count && (WLE || $realtime <= wle_fell + t_release[access_mode])) begin
                #(t_buffer[access_mode]);
                if (access == access_count && !PRE && restored && settled && steady)
                    Q <= memory[word];
            end
        end
    endtask

    // END OF THE WORDLINE PHASE
    // A bitline left low by a short precharge can flip both cells of the row.
    // A write whose address was not held can land on any word. The stacks stop
    // as WLE falls, so a write needs the wordline up for t_write before then.

    always @(negedge WLE) begin
        wle_fell = $realtime;
        if (!restored || !steady) begin
            memory[address]            = 4'bxxxx;
            memory[neighbour(address)] = 4'bxxxx;
        end

        if (write) begin
            if (!settled)
                foreach (memory[w])
                    memory[w] = 4'bxxxx;
            else if (restored && steady && $realtime - wle_rose >= write_time(mode))
                memory[address] = data;
            else
                memory[address] = 4'bxxxx;
        end else if (!(restored && settled && steady))
            Q <= 4'bxxxx;
    end

endmodule
