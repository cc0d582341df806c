`timescale 1ns / 1ps

// real-number model of dacyc: the control logic as built, the analog blocks as
// the residue equation with parameters from block simulations at one corner
module dacyc_model #(
    parameter real GAIN_ERROR_A_300 = 0.0,  // bank A residue gain error at 0.3 V per side
    parameter real GAIN_ERROR_A_400 = 0.0,  // and at 0.4 V per side
    parameter real GAIN_ERROR_B_300 = 0.0,
    parameter real GAIN_ERROR_B_400 = 0.0,
    parameter real DAC_ERROR_A      = 0.0,  // relative error of the subtracted reference
    parameter real DAC_ERROR_B      = 0.0,
    parameter real THRESHOLD_HIGH   = 0.0,  // comparator errors from plus and minus vref/4, V
    parameter real THRESHOLD_LOW    = 0.0,
    parameter real OFFSET           = 0.0,  // input-referred offset of each step, V
    parameter real NOISE            = 0.0,  // input-referred noise of a conversion, V rms
    parameter int  SEED             = 1
) (
    input  real         inp,
    input  real         inn,
    input  real         vrefp,
    input  real         vrefn,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_force,
    input  logic [1:0]  test_code,
    output logic [9:0]  data,
    output logic        valid,
    output logic [17:0] step_codes
);

    logic       select_a;
    logic       select_b;
    logic       look_input;
    logic [1:0] code;
    logic       cmp_high;
    logic       cmp_low;

    real held;
    int  seed = SEED;

    dacyc_ctrl control (
        .clk, .rst_n, .cmp_high, .cmp_low, .test_force, .test_code,
        .track_a(), .select_a, .select_b, .look_input, .clear(), .code,
        .data, .valid, .step_codes
    );

    // gain error at a differential output, flat to 0.3 V per side and
    // compressing linearly to its value at 0.4 V per side
    function automatic real gain_error(input real output_diff, input real at_300, input real at_400);
        real swing = (output_diff < 0.0 ? -output_diff : output_diff) / 2.0;
        if (swing <= 0.3)
            return at_300;
        return at_300 + (at_400 - at_300) * (swing - 0.3) / 0.1;
    endfunction

    // r' = G(r) * r - d * (1 + e_dac) * vref + 2 * offset, d = +1, 0, -1 for codes 10, 01, 00
    function automatic real residue(input real r, input logic [1:0] step_code, input logic bank_a);
        real vref = vrefp - vrefn;
        real ideal;
        real subtracted;
        real d = (step_code == 2'b10) ? 1.0 : (step_code == 2'b00) ? -1.0 : 0.0;
        subtracted = d * vref * (1.0 + (bank_a ? DAC_ERROR_A : DAC_ERROR_B));
        ideal = 2.0 * r - subtracted;
        if (bank_a)
            return ideal * (1.0 + gain_error(ideal, GAIN_ERROR_A_300, GAIN_ERROR_A_400))
                   + 2.0 * OFFSET;
        return ideal * (1.0 + gain_error(ideal, GAIN_ERROR_B_300, GAIN_ERROR_B_400))
               + 2.0 * OFFSET;
    endfunction

    // the held value is sampled or amplified in the first half of a cycle, and the
    // comparators decide on it before the logic captures at the falling clk edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held <= 0.0;
        else if (look_input)
            held <= (inp - inn) + NOISE * ($dist_normal(seed, 0, 1000000) / 1.0e6);
        else if (select_a || select_b)
            held <= residue(held, code, select_a);
    end

    assign cmp_high = held > (vrefp - vrefn) / 4.0 + THRESHOLD_HIGH;
    assign cmp_low  = held > -(vrefp - vrefn) / 4.0 + THRESHOLD_LOW;

endmodule
