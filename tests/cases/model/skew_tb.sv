`timescale 1ns/1ps
// Writes and reads the macro model with PRE falling late against WLE rising.

module skew_tb;

    parameter FILE = "params_good.txt";

    logic [4:0] a    = 5'd0;
    logic [3:0] d    = 4'd0;
    logic       pre  = 1'b1;
    logic       wle  = 1'b0;
    logic       we   = 1'b0;
    logic [3:0] q;

    cb_macro_model #(.PARAMS(FILE)) macro (
        .A    (a),
        .D    (d),
        .PRE  (pre),
        .WLE  (wle),
        .WE   (we),
        .FAST (1'b1),
        .Q    (q)
    );

    // One fast-mode access, with PRE falling late after WLE rises.
    task automatic access(input logic write, input logic [4:0] word, input logic [3:0] value,
                          input real late, output logic [3:0] read);
        a   = word;
        d   = value;
        we  = write;
        #2.5;
        wle = 1'b1;
        #(late);
        pre = 1'b0;
        #(5.0 - late);
        read = q;
        wle = 1'b0;
        #2.5;
        pre = 1'b1;
    endtask

    logic [3:0] read;

    initial begin
        for (int word = 0; word < 32; word++)
            macro.memory[word] = 4'h0;

        access(1'b1, 5'd3, 4'ha, 0.0, read);
        access(1'b0, 5'd3, 4'h0, 0.0, read);
        $display("late_0.00 = %h", read);
        access(1'b1, 5'd5, 4'h5, 0.2, read);
        access(1'b0, 5'd5, 4'h0, 0.2, read);
        $display("late_0.20 = %h", read);
        access(1'b1, 5'd6, 4'hc, 0.3, read);
        access(1'b0, 5'd6, 4'h0, 0.0, read);
        $display("written_late_0.30 = %h", read);
        access(1'b0, 5'd3, 4'h0, 0.3, read);
        $display("read_late_0.30 = %h", read);
        $finish;
    end

endmodule
