// risquad decoder and model self-check

`timescale 1ns/1ps

module logic_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_NS = 1.0;
    localparam real F0 = 2e6;
    localparam real Q = 1.0;
    localparam real AMPLITUDE = 10e-6;
    localparam real SETTLE_NS = 3000.0;
    localparam real DC_NS = 1000.0;
    localparam integer PERIODS = 4;

    // Tolerances are fractions of the input amplitude, except PASS_DB. A mute
    // case is judged while the state left by the case before it still decays,
    // so SILENT is small but not zero.
    localparam real DC_TOLERANCE = 0.05;
    localparam real PASS_DB = 0.5;
    localparam real STOP_TOLERANCE = 0.1;
    localparam real SILENT = 1e-6;
    localparam real MIRROR = 1e-3;

    real iin = 0.0, outp, outn;
    logic [2:0] sel = 3'b000;
    logic en = 1'b0;
    logic c_p, c_x, c_x2, c_xn, c_zn, cb_p, cb_x, cb_x2, cb_xn, cb_zn, bias_en;

    risquad_model #(.STEP_NS(STEP_NS)) dut (
        .iin(iin), .sel(sel), .en(en), .outp(outp), .outn(outn)
    );

    risquad_ctrl decoder (
        .sel(sel), .en(en),
        .c_p(c_p), .c_x(c_x), .c_x2(c_x2), .c_xn(c_xn), .c_zn(c_zn),
        .cb_p(cb_p), .cb_x(cb_x), .cb_x2(cb_x2), .cb_xn(cb_xn), .cb_zn(cb_zn),
        .bias_en(bias_en)
    );

    integer checks = 0, failures = 0;
    real mean, sine, cosine, peak, mirror;

    // Count one check and log it
    task automatic judge(input string name, input logic ok, input string detail);
        checks = checks + 1;
        if (ok === 1'b1) begin
            $display("pass %s: %s", name, detail);
        end else begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic string case_name(input logic [2:0] code, input logic enable);
        string function_name;
        case (code)
            3'd0: function_name = "lowpass";
            3'd1: function_name = "bandpass";
            3'd2: function_name = "highpass";
            3'd3: function_name = "bandstop";
            3'd4: function_name = "allpass";
            default: function_name = "mute";
        endcase
        if (!enable) function_name = "off";
        case_name = $sformatf("sel %b, en %b (%s)", code, enable, function_name);
    endfunction

    // Look up the copies on, as {p, x, x2, xn, zn}
    function automatic logic [4:0] copies(input logic [2:0] code, input logic enable);
        if (!enable) copies = 5'b00000;
        else case (code)
            3'd0: copies = 5'b00001;
            3'd1: copies = 5'b00010;
            3'd2: copies = 5'b11000;
            3'd3: copies = 5'b11001;
            3'd4: copies = 5'b11101;
            default: copies = 5'b00000;
        endcase
    endfunction

    // Take the ideal biquad's magnitude at F0 and Q, zero where the output is off
    function automatic real ideal(input logic [2:0] code, input logic enable, input real frequency);
        real x, denominator;
        x = frequency / F0;
        denominator = $sqrt((1.0 - x * x) * (1.0 - x * x) + (x / Q) * (x / Q));
        if (!enable) ideal = 0.0;
        else case (code)
            3'd0: ideal = 1.0 / denominator;
            3'd1: ideal = x / Q / denominator;
            3'd2: ideal = x * x / denominator;
            3'd3: ideal = (x > 1.0 ? x * x - 1.0 : 1.0 - x * x) / denominator;
            3'd4: ideal = 1.0;
            default: ideal = 0.0;
        endcase
    endfunction

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    function automatic logic silent(input logic [2:0] code, input logic enable);
        silent = !enable || code > 3'd4;
    endfunction

    // Compare every decoder output of one code with the routing table
    task automatic check_routing(input logic [2:0] code, input logic enable);
        logic [4:0] want, on, off;
        string names [5];
        names = '{"p", "x", "x2", "xn", "zn"};
        want = copies(code, enable);
        on = {c_p, c_x, c_x2, c_xn, c_zn};
        off = {cb_p, cb_x, cb_x2, cb_xn, cb_zn};
        for (int index = 0; index < 5; index++) begin
            judge($sformatf("%s c_%s", case_name(code, enable), names[index]),
                on[4 - index] === want[4 - index],
                $sformatf("reads %b, table %b", on[4 - index], want[4 - index]));
            judge($sformatf("%s cb_%s", case_name(code, enable), names[index]),
                off[4 - index] === !want[4 - index],
                $sformatf("reads %b, table %b", off[4 - index], !want[4 - index]));
        end
        judge($sformatf("%s bias_en", case_name(code, enable)), bias_en === enable,
            $sformatf("reads %b, table %b", bias_en, enable));
    endtask

    // Hold the input between steps, half a step off the model's grid, and
    // gather the output when asked. A frequency of 0 gives a DC level.
    task automatic drive(input real frequency, input integer count, input logic gather);
        real t_out, angle;
        for (int step = 0; step < count; step++) begin
            t_out = $realtime - 0.5 * STEP_NS;
            if (gather) begin
                angle = 2.0 * PI * frequency * t_out * 1e-9;
                mean = mean + outp;
                sine = sine + outp * $sin(angle);
                cosine = cosine + outp * $cos(angle);
                if (magnitude(outp) > peak) peak = magnitude(outp);
                if (magnitude(outn) > peak) peak = magnitude(outn);
                if (magnitude(outp + outn) > mirror) mirror = magnitude(outp + outn);
            end
            iin = frequency == 0.0 ? AMPLITUDE : AMPLITUDE * $sin(2.0 * PI * frequency * $realtime * 1e-9);
            #(STEP_NS);
        end
    endtask

    // Settle, gather over whole periods, and judge the gain and OUTN
    task automatic check_response(input logic [2:0] code, input logic enable, input real frequency);
        integer count;
        real gain, expected, low, high;
        string name;
        if (frequency == 0.0) begin
            count = $rtoi(DC_NS / STEP_NS);
            name = $sformatf("%s at DC", case_name(code, enable));
        end else begin
            count = $rtoi(1e9 * PERIODS / frequency / STEP_NS + 0.5);
            name = $sformatf("%s at %.1f MHz", case_name(code, enable), frequency * 1e-6);
        end
        drive(frequency, $rtoi(SETTLE_NS / STEP_NS), 1'b0);
        mean = 0.0; sine = 0.0; cosine = 0.0; peak = 0.0; mirror = 0.0;
        drive(frequency, count, 1'b1);
        expected = ideal(code, enable, frequency);

        if (silent(code, enable)) begin
            judge({name, " silent"}, peak <= SILENT * AMPLITUDE,
                $sformatf("peak %.3e A, at most %.3e A", peak, SILENT * AMPLITUDE));
        end else if (frequency == 0.0) begin
            gain = mean / count / AMPLITUDE;
            judge({name, " gain"}, magnitude(gain - expected) <= DC_TOLERANCE,
                $sformatf("OUTP/IIN %.4f, expected %.4f +- %.2f", gain, expected, DC_TOLERANCE));
        end else begin
            gain = 2.0 / count / AMPLITUDE * $sqrt(sine * sine + cosine * cosine);
            if (expected >= 0.5) begin
                low = expected * 10.0 ** (-PASS_DB / 20.0);
                high = expected * 10.0 ** (PASS_DB / 20.0);
            end else begin
                low = expected > STOP_TOLERANCE ? expected - STOP_TOLERANCE : 0.0;
                high = expected + STOP_TOLERANCE;
            end
            judge({name, " gain"}, gain >= low && gain <= high,
                $sformatf("|OUTP/IIN| %.4f, expected %.4f to %.4f", gain, low, high));
        end

        judge({name, " OUTN opposite OUTP"}, mirror <= MIRROR * AMPLITUDE,
            $sformatf("|OUTP + OUTN| up to %.3e A, at most %.3e A", mirror, MIRROR * AMPLITUDE));
    endtask

    initial begin
        #(0.5 * STEP_NS);

        // Check the routing of every code, enabled and not
        for (int enable = 1; enable >= 0; enable--) begin
            for (int code = 0; code < 8; code++) begin
                sel = code[2:0];
                en = enable[0];
                #(STEP_NS);
                check_routing(sel, en);
            end
        end
        $display("routing: %0d checks, %0d failures", checks, failures);

        // Check the response of every code enabled, then of three with EN low
        for (int index = 0; index < 11; index++) begin
            if (index < 8) begin
                sel = index[2:0];
                en = 1'b1;
            end else begin
                sel = index == 8 ? 3'd1 : index == 9 ? 3'd3 : 3'd4;
                en = 1'b0;
            end
            check_response(sel, en, 0.0);
            check_response(sel, en, F0 / 4.0);
            check_response(sel, en, F0);
            check_response(sel, en, 4.0 * F0);
            $display("%s: %0d checks, %0d failures so far", case_name(sel, en), checks, failures);
        end

        $display("logic_tb: %0d checks, %0d failures", checks, failures);
        $finish(0);
    end

endmodule
