`timescale 1ns/1ps
// Prints the delays that the macro model reads from its parameter file.

module params_probe_tb;

    parameter FILE = "params_good.txt";

    logic [3:0] q;

    cb_macro_model #(.PARAMS(FILE)) macro (
        .A    (5'd0),
        .D    (4'd0),
        .PRE  (1'b1),
        .WLE  (1'b0),
        .WE   (1'b0),
        .FAST (1'b1),
        .Q    (q)
    );

    initial begin
        #1;
        for (int mode = 1; mode >= 0; mode--) begin
            $display("read_access_%0s = %.4f", mode ? "fast" : "low", macro.read_access(mode));
            $display("write_time_%0s = %.4f", mode ? "fast" : "low", macro.write_time(mode));
            $display("restore_%0s = %.4f", mode ? "fast" : "low", macro.t_restore[mode]);
            $display("setup_%0s = %.4f", mode ? "fast" : "low", macro.t_setup[mode]);
            $display("release_%0s = %.4f", mode ? "fast" : "low", macro.t_release[mode]);
        end
        $finish;
    end

endmodule
