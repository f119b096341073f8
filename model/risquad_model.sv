// risquad real-number model

`timescale 1ns/1ps

module risquad_model #(
    // CDTA transconductor and tracking
    parameter real GM = 250e-6,          // x = gm·Vz, S
    parameter real ALPHA_P = 1.0,        // z from p
    parameter real ALPHA_N = 1.0,        // z from n
    parameter real ALPHA_PC = 1.0,       // zc from p
    parameter real ALPHA_NC = 1.0,       // zc from n
    // lags of gm and of the n branch, and delay of the p branch, s
    parameter real T_GM = 0.0,
    parameter real T_P = 0.0,
    parameter real T_N = 0.0,
    // terminal impedances
    parameter real RP = 30.0,            // p input, ohm
    parameter real RN = 30.0,            // n input, ohm
    parameter real RZ = 1.2e9,           // every conductance on node Z, as one resistance
    parameter real RX = 1.2e9,           // every conductance on node X, as one resistance
    // passives, parasitics at Z and X included
    parameter real R = 4.0e3,
    parameter real C1 = 20e-12,
    parameter real C2 = 20e-12,
    // mux copies, current into the target node over iin
    parameter real A_P = 0.5,
    parameter real A_X = 0.5,
    parameter real A_X2 = 0.5,
    parameter real A_XN = -0.5,
    parameter real A_ZN = -0.5,
    // output mirrors, pin current over zc
    parameter real G_OUTP = 2.0,
    parameter real G_OUTN = -2.0,
    // fixed integration step, ns
    parameter real STEP_NS = 1.0
) (
    input  real        iin,
    input  logic [2:0] sel,
    input  logic       en,
    output real        outp,
    output real        outn
);

    localparam real H = STEP_NS * 1e-9;

    // A lag shorter than 0.4 steps would leave the Runge-Kutta step's
    // stable region, so it is taken as instant (under 0.36 deg at 2 MHz
    // for a 1 ns step)
    localparam real LAG_FLOOR = 0.4 * H;
    localparam bit LAG_GM = T_GM >= LAG_FLOOR;
    localparam bit LAG_N = T_N >= LAG_FLOOR;

    // The p copy is the direct path to z, which must hold its magnitude up
    // to 10 f0, so its phase is a delay of the input rather than a lag
    localparam integer HISTORY = 64;
    localparam real DELAY_P = T_P / H;

    real vz = 0.0, vx = 0.0, jx = 0.0, jn = 0.0, vp = 0.0, vn = 0.0;
    real history [0:HISTORY-1];
    integer newest = 0;

    initial begin
        if (DELAY_P > HISTORY - 2) $fatal(1, "risquad_model: T_P of %g s exceeds the input history", T_P);
        for (int i = 0; i < HISTORY; i++) history[i] = 0.0;
    end
    real ga, gc, gd, u0 = 0.0, ip, in_n, iz, izc;
    logic c_p, c_x, c_x2, c_xn, c_zn, bias_en, live;

    // copies routed by the decoder's RTL
    risquad_ctrl decoder (
        .sel(sel), .en(en),
        .c_p(c_p), .c_x(c_x), .c_x2(c_x2), .c_xn(c_xn), .c_zn(c_zn),
        .cb_p(), .cb_x(), .cb_x2(), .cb_xn(), .cb_zn(),
        .bias_en(bias_en)
    );

    assign live = (bias_en === 1'b1);

    // Input current at a time 'back' steps before this step's end, on the
    // straight line from the last step's input u0 to this step's u
    function automatic real input_at(input real back, input real u);
        integer whole;
        real share, later, earlier;
        if (back <= 0.0) return u;
        if (back < 1.0) return u + back * (u0 - u);
        whole = $rtoi(back);
        share = back - whole;
        later = history[(newest - whole + 1 + HISTORY) % HISTORY];
        earlier = history[(newest - whole + HISTORY) % HISTORY];
        return later + share * (earlier - later);
    endfunction

    // Node and branch equations for a state (vz, vx, jx, jn), the delayed
    // input up of the p copy and the input u, with the copies Ia = ga*u into
    // p, Ic = gc*u into X and Id = gd*u into Z. jx is the transconductor's
    // current into X and jn the n branch current that reaches z. A lag left
    // out makes its branch current follow at once.
    function automatic real x_current(input real z, input real j);
        x_current = LAG_GM ? j : GM * z;
    endfunction

    function automatic real n_current(input real x, input real j);
        n_current = LAG_N ? j : ALPHA_N * x / (R + RN);
    endfunction

    function automatic real dvz(input real z, input real x, input real n, input real up, input real u);
        dvz = (ALPHA_P * ga * up - n_current(x, n) + gd * u - z / RZ) / C2;
    endfunction

    function automatic real dvx(input real z, input real x, input real j, input real u);
        dvx = (x_current(z, j) - x / RX - x / (R + RN) + gc * u) / C1;
    endfunction

    function automatic real djx(input real z, input real j);
        djx = LAG_GM ? (GM * z - j) / T_GM : 0.0;
    endfunction

    function automatic real djn(input real x, input real j);
        djn = LAG_N ? (ALPHA_N * x / (R + RN) - j) / T_N : 0.0;
    endfunction

    // classical Runge-Kutta step, the input taken as a straight line
    // between the last step and this one
    always #(STEP_NS) begin : step
        real k1z, k1x, k1g, k1n, k2z, k2x, k2g, k2n;
        real k3z, k3x, k3g, k3n, k4z, k4x, k4g, k4n, um, p0, pm, p1;

        ga = c_p === 1'b1 ? A_P : 0.0;
        gc = (c_x === 1'b1 ? A_X : 0.0) + (c_x2 === 1'b1 ? A_X2 : 0.0) + (c_xn === 1'b1 ? A_XN : 0.0);
        gd = c_zn === 1'b1 ? A_ZN : 0.0;
        um = 0.5 * (u0 + iin);
        p0 = input_at(DELAY_P + 1.0, iin);
        pm = input_at(DELAY_P + 0.5, iin);
        p1 = input_at(DELAY_P, iin);

        if (live) begin
            k1z = dvz(vz, vx, jn, p0, u0);
            k1x = dvx(vz, vx, jx, u0);
            k1g = djx(vz, jx);
            k1n = djn(vx, jn);
            k2z = dvz(vz + 0.5 * H * k1z, vx + 0.5 * H * k1x, jn + 0.5 * H * k1n, pm, um);
            k2x = dvx(vz + 0.5 * H * k1z, vx + 0.5 * H * k1x, jx + 0.5 * H * k1g, um);
            k2g = djx(vz + 0.5 * H * k1z, jx + 0.5 * H * k1g);
            k2n = djn(vx + 0.5 * H * k1x, jn + 0.5 * H * k1n);
            k3z = dvz(vz + 0.5 * H * k2z, vx + 0.5 * H * k2x, jn + 0.5 * H * k2n, pm, um);
            k3x = dvx(vz + 0.5 * H * k2z, vx + 0.5 * H * k2x, jx + 0.5 * H * k2g, um);
            k3g = djx(vz + 0.5 * H * k2z, jx + 0.5 * H * k2g);
            k3n = djn(vx + 0.5 * H * k2x, jn + 0.5 * H * k2n);
            k4z = dvz(vz + H * k3z, vx + H * k3x, jn + H * k3n, p1, iin);
            k4x = dvx(vz + H * k3z, vx + H * k3x, jx + H * k3g, iin);
            k4g = djx(vz + H * k3z, jx + H * k3g);
            k4n = djn(vx + H * k3x, jn + H * k3n);
            vz = vz + H / 6.0 * (k1z + 2.0 * k2z + 2.0 * k3z + k4z);
            vx = vx + H / 6.0 * (k1x + 2.0 * k2x + 2.0 * k3x + k4x);
            jx = jx + H / 6.0 * (k1g + 2.0 * k2g + 2.0 * k3g + k4g);
            jn = jn + H / 6.0 * (k1n + 2.0 * k2n + 2.0 * k3n + k4n);
        end else begin
            // EN low turns the bias off, so Z and X hold no signal
            vz = 0.0;
            vx = 0.0;
            jx = 0.0;
            jn = 0.0;
        end

        // terminal currents and the output copies
        newest = (newest + 1) % HISTORY;
        history[newest] = iin;
        u0 = iin;
        ip = ga * p1;
        in_n = vx / (R + RN);
        vp = RP * ip;
        vn = RN * in_n;
        iz = ALPHA_P * ip - n_current(vx, jn);
        izc = ALPHA_PC * ip - ALPHA_NC / ALPHA_N * n_current(vx, jn);
        outp = live ? G_OUTP * izc : 0.0;
        outn = live ? G_OUTN * izc : 0.0;
    end

endmodule
