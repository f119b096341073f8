// risquad select decoder

module risquad_ctrl (
    input  logic [2:0] sel,
    input  logic       en,
    output logic       c_p,
    output logic       c_x,
    output logic       c_x2,
    output logic       c_xn,
    output logic       c_zn,
    output logic       cb_p,
    output logic       cb_x,
    output logic       cb_x2,
    output logic       cb_xn,
    output logic       cb_zn,
    output logic       bias_en
);

    typedef enum logic [2:0] {
        LOWPASS  = 3'b000,
        BANDPASS = 3'b001,
        HIGHPASS = 3'b010,
        BANDSTOP = 3'b011,
        ALLPASS  = 3'b100
    } function_t;

    logic p_on, x_on, x2_on, xn_on, zn_on;

    // copy routing per function
    always_comb begin
        {p_on, x_on, x2_on, xn_on, zn_on} = 5'b00000;
        case (sel)
            LOWPASS:  zn_on = 1'b1;
            BANDPASS: xn_on = 1'b1;
            HIGHPASS: {p_on, x_on} = 2'b11;
            BANDSTOP: {p_on, x_on, zn_on} = 3'b111;
            ALLPASS:  {p_on, x_on, x2_on, zn_on} = 4'b1111;
            default:  ;
        endcase
    end

    // gate with enable; complements steer to the dumps
    assign c_p  = en & p_on;
    assign c_x  = en & x_on;
    assign c_x2 = en & x2_on;
    assign c_xn = en & xn_on;
    assign c_zn = en & zn_on;
    assign cb_p  = ~c_p;
    assign cb_x  = ~c_x;
    assign cb_x2 = ~c_x2;
    assign cb_xn = ~c_xn;
    assign cb_zn = ~c_zn;
    assign bias_en = en;

endmodule
