// risquad real-number model

`timescale 1ns/1ps

module risquad_model #(
    // CDTA transconductor and tracking
    parameter real GM = 250e-6,          // x = gm·Vz, S
    parameter real ALPHA_P = 1.0,        // z from p
    parameter real ALPHA_N = 1.0,        // z from n
    parameter real ALPHA_PC = 1.0,       // zc from p
    parameter real ALPHA_NC = 1.0,       // zc from n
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

    real vz = 0.0, vx = 0.0, vp = 0.0, vn = 0.0;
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

    // node currents for a state (vz, vx) and an input current u, with the
    // copies Ia = ga*u into p, Ic = gc*u into X and Id = gd*u into Z
    function automatic real dvz(input real z, input real x, input real u);
        dvz = (ALPHA_P * ga * u - ALPHA_N * x / (R + RN) + gd * u - z / RZ) / C2;
    endfunction

    function automatic real dvx(input real z, input real x, input real u);
        dvx = (GM * z - x / RX - x / (R + RN) + gc * u) / C1;
    endfunction

    // classical Runge-Kutta step, the input taken as a straight line
    // between the last step and this one
    always #(STEP_NS) begin : step
        real k1z, k1x, k2z, k2x, k3z, k3x, k4z, k4x, um;

        ga = c_p === 1'b1 ? A_P : 0.0;
        gc = (c_x === 1'b1 ? A_X : 0.0) + (c_x2 === 1'b1 ? A_X2 : 0.0) + (c_xn === 1'b1 ? A_XN : 0.0);
        gd = c_zn === 1'b1 ? A_ZN : 0.0;
        um = 0.5 * (u0 + iin);

        if (live) begin
            k1z = dvz(vz, vx, u0);
            k1x = dvx(vz, vx, u0);
            k2z = dvz(vz + 0.5 * H * k1z, vx + 0.5 * H * k1x, um);
            k2x = dvx(vz + 0.5 * H * k1z, vx + 0.5 * H * k1x, um);
            k3z = dvz(vz + 0.5 * H * k2z, vx + 0.5 * H * k2x, um);
            k3x = dvx(vz + 0.5 * H * k2z, vx + 0.5 * H * k2x, um);
            k4z = dvz(vz + H * k3z, vx + H * k3x, iin);
            k4x = dvx(vz + H * k3z, vx + H * k3x, iin);
            vz = vz + H / 6.0 * (k1z + 2.0 * k2z + 2.0 * k3z + k4z);
            vx = vx + H / 6.0 * (k1x + 2.0 * k2x + 2.0 * k3x + k4x);
        end else begin
            // EN low turns the bias off, so Z and X hold no signal
            vz = 0.0;
            vx = 0.0;
        end

        // terminal currents and the output copies
        u0 = iin;
        ip = ga * iin;
        in_n = vx / (R + RN);
        vp = RP * ip;
        vn = RN * in_n;
        iz = ALPHA_P * ip - ALPHA_N * in_n;
        izc = ALPHA_PC * ip - ALPHA_NC * in_n;
        outp = live ? G_OUTP * izc : 0.0;
        outn = live ? G_OUTN * izc : 0.0;
    end

endmodule
