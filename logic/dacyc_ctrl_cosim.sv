`timescale 1ns / 1ps

// ngspice's d_cosim takes its ports in declaration order, most significant
// bit first. Verilator's shim misreads ports wider than 32 bits, so the
// outputs are split in two.
module dacyc_ctrl_cosim (
    input  logic [6:0]  pins_in,
    output logic [17:0] pins_control,
    output logic [17:0] pins_steps
);

    dacyc_ctrl control (
        .clk        (pins_in[6]),
        .rst_n      (pins_in[5]),
        .cmp_high   (pins_in[4]),
        .cmp_low    (pins_in[3]),
        .test_force (pins_in[2]),
        .test_code  (pins_in[1:0]),
        .track_a    (pins_control[17]),
        .select_a   (pins_control[16]),
        .select_b   (pins_control[15]),
        .look_input (pins_control[14]),
        .clear      (pins_control[13]),
        .code       (pins_control[12:11]),
        .data       (pins_control[10:1]),
        .valid      (pins_control[0]),
        .step_codes (pins_steps)
    );

endmodule
