// risquad model sine sweep

`timescale 1ns/1ps

module risquad_model_tb;

    // parameters written for one corner by the model bench
    `include "model_params.svh"

    localparam real PI = 3.14159265358979323846;

    real iin = 0.0, outp, outn;
    logic [2:0] sel = 3'b001;
    logic en = 1'b1;

    risquad_model #(
        .GM(GM), .ALPHA_P(ALPHA_P), .ALPHA_N(ALPHA_N), .ALPHA_PC(ALPHA_PC), .ALPHA_NC(ALPHA_NC),
        .T_GM(T_GM), .T_P(T_P), .T_N(T_N),
        .RP(RP), .RN(RN), .RZ(RZ), .RX(RX), .R(R), .C1(C1), .C2(C2),
        .A_P(A_P), .A_X(A_X), .A_X2(A_X2), .A_XN(A_XN), .A_ZN(A_ZN),
        .G_OUTP(G_OUTP), .G_OUTN(G_OUTN), .STEP_NS(STEP_NS)
    ) dut (.iin(iin), .sel(sel), .en(en), .outp(outp), .outn(outn));

    real frequency, amplitude, settle_ns, t_out, s, c, ss, cc, sc, sp, cp, sn, cn, det, ap, bp, an, bn;
    real record_ns, sample_ns, next_sample;
    integer code, enable, periods, steps, k, list, result, status, wave;
    string list_path, out_path, wave_path;

    // set the tone half a step ahead of each model step, to its value at that step
    task automatic tone(input integer count, input logic accumulate);
        for (k = 0; k < count; k = k + 1) begin
            t_out = $realtime - 0.5 * STEP_NS;
            if (accumulate) begin
                s = $sin(2.0 * PI * frequency * t_out * 1e-9);
                c = $cos(2.0 * PI * frequency * t_out * 1e-9);
                ss = ss + s * s;
                cc = cc + c * c;
                sc = sc + s * c;
                sp = sp + outp * s;
                cp = cp + outp * c;
                sn = sn + outn * s;
                cn = cn + outn * c;
            end
            if (wave != 0 && $realtime >= next_sample) begin
                $fdisplay(wave, "%.6e %.6e %.6e", t_out * 1e-9, outp, outn);
                next_sample = next_sample + sample_ns;
            end
            iin = amplitude * $sin(2.0 * PI * frequency * ($realtime + 0.5 * STEP_NS) * 1e-9);
            #(STEP_NS);
        end
    endtask

    initial begin
        if (!$value$plusargs("sel=%d", code)) code = 1;
        if (!$value$plusargs("en=%d", enable)) enable = 1;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1e-6;
        if (!$value$plusargs("settle_ns=%f", settle_ns)) settle_ns = 2000.0;
        if (!$value$plusargs("periods=%d", periods)) periods = 2;
        if (!$value$plusargs("list=%s", list_path)) $fatal(1, "no +list= frequency list");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out= result file");
        wave = 0;
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave = $fopen(wave_path, "w");
            if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 5.0;
            next_sample = 0.0;
        end
        sel = code[2:0];
        en = enable[0];
        list = $fopen(list_path, "r");
        if (list == 0) $fatal(1, "can't read %s", list_path);
        result = $fopen(out_path, "w");
        if (result == 0) $fatal(1, "can't write %s", out_path);
        #(0.5 * STEP_NS);

        // settle, then fit a sine and a cosine by least squares, which
        // stays exact where the record ends off a whole period
        while ($fscanf(list, "%f", frequency) == 1) begin
            steps = $rtoi(1e9 * periods / frequency / STEP_NS + 0.5);
            tone($rtoi(settle_ns / STEP_NS), 1'b0);
            ss = 0.0; cc = 0.0; sc = 0.0; sp = 0.0; cp = 0.0; sn = 0.0; cn = 0.0;
            tone(steps, 1'b1);
            det = ss * cc - sc * sc;
            ap = (cc * sp - sc * cp) / det;
            bp = (ss * cp - sc * sp) / det;
            an = (cc * sn - sc * cn) / det;
            bn = (ss * cn - sc * sn) / det;
            $fdisplay(result, "%.9e %.9e %.9e %.9e %.9e", frequency,
                $sqrt(ap * ap + bp * bp) / amplitude, $atan2(bp, ap),
                $sqrt(an * an + bn * bn) / amplitude, $atan2(bn, an));
        end
        $fclose(result);
        if (wave != 0) $fclose(wave);
        $finish;
    end

endmodule
