`timescale 1ns / 1ps

module dacyc_ctrl_tb;

    localparam real HALF_PERIOD = 83.333;
    localparam int  RANDOM_CONVERSIONS = 1200;

    logic        clk = 1'b1;
    logic        rst_n;
    logic        cmp_high = 1'b0;
    logic        cmp_low = 1'b0;
    logic        test_force = 1'b0;
    logic [1:0]  test_code = 2'b01;
    logic        track_a, select_a, select_b, look_input, clear, valid;
    logic [1:0]  code;
    logic [9:0]  data;
    logic [17:0] step_codes;

    int failures = 0;
    int compared = 0;
    int unknown_after_reset = 0;
    int seed = 20261222;

    dacyc_ctrl dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // integer reference of one conversion
    int planned [1:9];
    int used [1:9];

    function automatic int reference_data();
        int total = 0;
        for (int j = 1; j <= 9; j++)
            total += used[j] * (1 << (9 - j));
        return total;
    endfunction

    function automatic int reference_steps();
        int packed_codes = 0;
        for (int j = 1; j <= 9; j++)
            packed_codes = packed_codes * 4 + used[j];
        return packed_codes;
    endfunction

    task automatic expect_bit(input string name, input logic value, input logic wanted, input int cycle);
        if (value !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("mismatch: %s is %b in cycle %0d, reference %b at %0t", name, value, cycle, wanted, $time);
        end
    endtask

    task automatic expect_word(input string name, input int value, input int wanted, input int cycle);
        if (value !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("mismatch: %s is %0d in cycle %0d, reference %0d at %0t", name, value, cycle, wanted, $time);
        end
    endtask

    task automatic check_cycle(input int cycle, input int last_data, input int last_steps);
        int step = cycle - 1;
        bit stepping = cycle >= 2 && cycle <= 10;
        expect_bit("track_a", track_a, cycle <= 1, cycle);
        expect_bit("look_input", look_input, cycle <= 1, cycle);
        expect_bit("clear", clear, cycle <= 1 || cycle == 11, cycle);
        expect_bit("select_a", select_a, stepping && step % 2 == 1, cycle);
        expect_bit("select_b", select_b, stepping && step % 2 == 0, cycle);
        expect_word("code", code, stepping ? used[step] : 1, cycle);
        expect_bit("valid", valid, cycle == 11, cycle);
        expect_word("data", data, last_data, cycle);
        expect_word("step_codes", step_codes, last_steps, cycle);
    endtask

    // comparator pair for a step code; 01 is sometimes the inconsistent pair
    task automatic drive_decision(input int step_code);
        case (step_code)
            2: {cmp_high, cmp_low} = 2'b11;
            0: {cmp_high, cmp_low} = 2'b00;
            default: {cmp_high, cmp_low} = ($urandom(seed) % 4 == 0) ? 2'b10 : 2'b01;
        endcase
    endtask

    task automatic count_unknown(input string when);
        int bits = $countbits({track_a, select_a, select_b, look_input, clear, code, data, valid, step_codes}, 1'bx, 1'bz);
        if (bits != 0)
            $display("unknown output bits after reset (%s): %0d", when, bits);
        unknown_after_reset += bits;
    endtask

    // one conversion from cycle 0; abort_at < 12 pulls rst_n low in that cycle
    int last_data = 0;
    int last_steps = 0;

    task automatic convert(input bit force_first, input logic [1:0] forced, input int abort_at);
        test_force = force_first;
        test_code = forced;
        for (int j = 1; j <= 9; j++)
            used[j] = planned[j];
        if (force_first)
            used[1] = (forced == 2'b11) ? 1 : forced;
        for (int cycle = 0; cycle <= 11; cycle++) begin
            if (cycle > 0) begin
                @(negedge clk);
                #1;
            end
            if (cycle == 11) begin
                last_data = reference_data();
                last_steps = reference_steps();
                compared++;
            end
            check_cycle(cycle, last_data, last_steps);
            @(posedge clk);
            #5;
            if (cycle >= 1 && cycle <= 9)
                drive_decision(planned[cycle]);
            else
                drive_decision($urandom(seed) % 3);
            if (cycle == abort_at) begin
                #20 rst_n = 1'b0;
                #1 count_unknown("mid-conversion");
                last_data = 0;
                last_steps = 0;
                check_cycle(0, 0, 0);
                release_reset();
                return;
            end
        end
        @(negedge clk);
        #1;
    endtask

    // release just after a falling edge, so cycle 0 lasts a whole period
    task automatic release_reset();
        @(negedge clk);
        #10 rst_n = 1'b1;
    endtask

    task automatic plan_all(input int value);
        for (int j = 1; j <= 9; j++)
            planned[j] = value;
    endtask

    task automatic plan_random();
        for (int j = 1; j <= 9; j++)
            planned[j] = $urandom(seed) % 3;
    endtask

    initial begin
        rst_n = 1'b0;
        #1 count_unknown("power-up");
        release_reset();

        // edge sequences
        for (int value = 0; value <= 2; value++) begin
            plan_all(value);
            convert(0, 2'b01, 99);
        end
        for (int j = 1; j <= 9; j++)
            planned[j] = (j % 2) ? 2 : 0;
        convert(0, 2'b01, 99);
        for (int j = 1; j <= 9; j++)
            planned[j] = (j % 2) ? 0 : 2;
        convert(0, 2'b01, 99);

        // forced first codes, including the unused 11
        for (int forced = 0; forced <= 3; forced++) begin
            plan_random();
            convert(1, forced[1:0], 99);
        end

        // reset in mid-conversion, at every cycle
        for (int abort_at = 0; abort_at <= 11; abort_at++) begin
            plan_random();
            convert(0, 2'b01, abort_at);
            plan_random();
            convert(0, 2'b01, 99);
        end

        // random sequences
        for (int n = 0; n < RANDOM_CONVERSIONS; n++) begin
            plan_random();
            convert($urandom(seed) % 8 == 0, $urandom(seed) % 4, 99);
        end

        $display("failures = %0d", failures);
        $display("compared = %0d", compared);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
