`timescale 1ns / 1ps

module dacyc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp_high,
    input  logic        cmp_low,
    input  logic        test_force,
    input  logic [1:0]  test_code,
    output logic        track_a,
    output logic        select_a,
    output logic        select_b,
    output logic        look_input,
    output logic        clear,
    output logic [1:0]  code,
    output logic [9:0]  data,
    output logic        valid,
    output logic [17:0] step_codes
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [1:0] CODE_MID = 2'b01;

    logic [3:0]  cycle;
    logic [3:0]  next_cycle;
    logic [1:0]  decision;
    logic [1:0]  captured;
    logic [17:0] codes;
    logic        stepping;

    assign next_cycle = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
    assign stepping = next_cycle >= 4'd2 && next_cycle <= 4'd10;

    // both comparators high is 10, neither is 00; an unresolved or
    // inconsistent pair reads as 01, which the redundancy absorbs
    assign decision = (cmp_high && cmp_low) ? 2'b10 :
                      (!cmp_high && !cmp_low) ? 2'b00 : CODE_MID;

    // test mode replaces d1 for the DAC and for the addition
    assign captured = (cycle != 4'd1 || !test_force) ? decision :
                      (test_code == 2'b11) ? CODE_MID : test_code;

    // overlapped addition, d_j weighted 2^(9-j); d1 sits in bits 17:16
    function automatic logic [9:0] overlapped_sum(input logic [17:0] steps);
        logic [9:0] total = '0;
        for (int j = 1; j <= 9; j++)
            total = total + ({8'd0, steps[(9 - j) * 2 +: 2]} << (9 - j));
        return total;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= 4'd0;
            codes      <= '0;
            track_a    <= 1'b1;
            select_a   <= 1'b0;
            select_b   <= 1'b0;
            look_input <= 1'b1;
            clear      <= 1'b1;
            code       <= CODE_MID;
            data       <= '0;
            valid      <= 1'b0;
            step_codes <= '0;
        end else begin
            cycle      <= next_cycle;
            track_a    <= next_cycle <= 4'd1;
            look_input <= next_cycle <= 4'd1;
            clear      <= next_cycle <= 4'd1 || next_cycle == LAST_CYCLE;

            // step j runs in cycle j+1 with bank A on odd steps
            select_a   <= stepping && next_cycle[0] == 1'b0;
            select_b   <= stepping && next_cycle[0] == 1'b1;
            code       <= stepping ? captured : CODE_MID;

            if (cycle >= 4'd1 && cycle <= 4'd9)
                codes[(9 - cycle) * 2 +: 2] <= captured;

            valid      <= next_cycle == LAST_CYCLE;
            if (next_cycle == LAST_CYCLE) begin
                data       <= overlapped_sum(codes);
                step_codes <= codes;
            end
        end
    end

endmodule
