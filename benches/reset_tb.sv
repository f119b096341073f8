// Decoder reset test

`timescale 1ns / 1ps

module reset_tb;

    logic [2:0] sel;
    logic       en;
    wire c_p, c_x, c_x2, c_xn, c_zn, cb_p, cb_x, cb_x2, cb_xn, cb_zn, bias_en;

    // The synthesised netlist has its select bus split into single-bit ports
`ifdef NETLIST
    risquad_ctrl dut (.\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]), .*);
`else
    risquad_ctrl dut (.*);
`endif

    wire [10:0] outputs = {c_p, c_x, c_x2, c_xn, c_zn, cb_p, cb_x, cb_x2, cb_xn, cb_zn, bias_en};
    int checks = 0;
    int unknown = 0;

    function automatic int unknown_bits(logic [10:0] value);
        int count = 0;
        foreach (value[bit_index])
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    // Settle the inputs, then print the outputs and, if asked, count their unknown bits
    task automatic step(string label, logic judged);
        int found;
        #10;
        found = unknown_bits(outputs);
        if (judged) begin
            checks++;
            unknown += found;
            $display("check %s: en %b sel %b outputs %b, %0d unknown", label, en, sel, outputs, found);
        end else begin
            $display("info %s: en %b sel %b outputs %b, %0d unknown, not judged", label, en, sel, outputs, found);
        end
    endtask

    initial begin
        // Power up with every input unknown
        sel = 3'bx;
        en = 1'bx;
        step("power-up", 1'b0);

        // Pull EN low with the select still unknown
        en = 1'b0;
        step("en low, sel unknown", 1'b1);

        // Hold EN low through every select code
        for (int code = 0; code < 8; code++) begin
            sel = code[2:0];
            step($sformatf("en low, sel %0d", code), 1'b1);
        end

        $display("result: %0d checks, %0d unknown outputs", checks, unknown);
        $finish;
    end

endmodule
