`timescale 1ps/1fs
module tune_ctrl_tb;
    import step_response::*;

    localparam real CLOCK_PS = 10000.0;     // configuration bus at 100 MHz
    localparam real SAMPLE_PS = 5.0;
    localparam real STEP_V = 0.01;          // small against the cells' linear range
    // the banks are three times each node's capacitors, but the cells' own capacitance is not
    // banked, so a node holds 3.0 to 3.9 times its high-range total; the band catches a range
    // pin that does nothing or is inverted, and a bank set left out or doubled
    localparam real RANGE_RATIO = 4.0;
    localparam real RANGE_TOLERANCE = 0.25;
    localparam logic [5:0] RESET_CODE = 6'd42;

    logic       clk = 1'b0, rst_n = 1'b1, load = 1'b0;
    logic [6:0] data = 7'd0;
    logic [5:0] code;
    logic       range_hi;
    real        inp = 0.0, inn = 0.0, outp, outn;
    int         checks = 0, failures = 0;

    tune_ctrl dut (.clk, .rst_n, .load, .data, .code, .range_hi);
    cavel filter (.inp, .inn, .code, .range_hi, .outp, .outn);

    always #(CLOCK_PS / 2) clk = ~clk;

    task automatic check(input string label, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("check %s: %s %s", label, passed ? "pass" : "fail", detail);
    endtask

    task automatic check_registers(input string label, input logic [5:0] want_code, input logic want_range);
        check(label, code === want_code && range_hi === want_range,
              $sformatf("code %0d range_hi %b, expected %0d and %b", code, range_hi, want_code, want_range));
    endtask

    // data and load change on the falling edge, the registers take them on the rising one
    task automatic bus_write(input logic [5:0] new_code, input logic new_range, input logic strobe);
        @(negedge clk);
        data = {new_range, new_code};
        load = strobe;
        @(negedge clk);
        load = 1'b0;
        data = 7'd0;
    endtask

    // differential output after a step of the input, sampled between the model's steps
    task automatic step_record(input real duration_ps, output real samples[]);
        samples = new[int'(duration_ps / SAMPLE_PS) + 1];
        inp = 0.0;
        inn = 0.0;
        #(duration_ps / 2);
        #(0.5);
        inp = 0.5 * STEP_V;
        inn = -0.5 * STEP_V;
        foreach (samples[index]) begin
            samples[index] = outp - outn;
            #(SAMPLE_PS);
        end
        inp = 0.0;
        inn = 0.0;
    endtask

    // time to half the final output after a step at one setting
    task automatic half_time_at(input string label, input logic [5:0] new_code, input logic new_range,
                                input real duration_ps, output real time_ps);
        real samples[];
        real spread;
        bus_write(new_code, new_range, 1'b1);
        check_registers({label, "_registers"}, new_code, new_range);
        step_record(duration_ps, samples);
        time_ps = half_time(samples, SAMPLE_PS);
        spread = tail_spread(samples);
        check({label, "_settled"}, spread >= 0.0 && spread < 0.01 && time_ps > 0.0,
              $sformatf("final %.4g V, spread %.4g over the last tenth, half time %.2f ps",
                        samples[samples.size() - 1], spread, time_ps));
    endtask

    // the dac sets every cell's gm in proportion to 12 + code; a higher code must take at least
    // half of that law's change off the half time, so numerical noise can't pass as a move
    task automatic check_faster(input string label, input int new_code, input real new_time,
                                input int old_code, input real old_time);
        real law, limit;
        law = (12.0 + old_code) / (12.0 + new_code);
        limit = 1.0 - 0.5 * (1.0 - law);
        check(label, new_time > 0.0 && old_time > 0.0 && new_time / old_time < limit,
              $sformatf("half time %.2f ps at code %0d over %.2f ps at code %0d is %.4f, law %.4f, limit %.4f",
                        new_time, new_code, old_time, old_code, new_time / old_time, law, limit));
    endtask

    int  codes[5] = '{0, 12, 24, 42, 63};
    real high_times[5];
    real low_time_reset, low_time_top, high_time_top;

    initial begin
        // reset, then idle edges with load low
        #(CLOCK_PS / 4);
        rst_n = 1'b0;
        #(CLOCK_PS / 4);
        check_registers("reset", RESET_CODE, 1'b1);
        #(CLOCK_PS);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_registers("released", RESET_CODE, 1'b1);

        // load low holds, load high takes code and range together
        bus_write(6'd5, 1'b0, 1'b0);
        check_registers("load_low_holds", RESET_CODE, 1'b1);
        bus_write(6'd21, 1'b0, 1'b1);
        check_registers("load_21_low", 6'd21, 1'b0);
        bus_write(6'd63, 1'b1, 1'b1);
        check_registers("load_63_high", 6'd63, 1'b1);
        bus_write(6'd0, 1'b0, 1'b1);
        check_registers("load_0_low", 6'd0, 1'b0);
        bus_write(6'd42, 1'b1, 1'b1);
        check_registers("load_42_high", 6'd42, 1'b1);

        // reset acts at once, without a clock edge
        @(negedge clk);
        #(CLOCK_PS / 8);
        rst_n = 1'b0;
        #(CLOCK_PS / 8);
        check_registers("reset_without_clock", RESET_CODE, 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // cutoff up with the code in the high range: the half time falls
        foreach (codes[index]) begin
            half_time_at($sformatf("high_%0d", codes[index]), codes[index][5:0], 1'b1, 60000.0, high_times[index]);
            if (index > 0)
                check_faster($sformatf("high_%0d_faster", codes[index]), codes[index], high_times[index],
                             codes[index - 1], high_times[index - 1]);
        end

        // low range four times lower at the reset code and at the top code
        half_time_at("low_42", 6'd42, 1'b0, 80000.0, low_time_reset);
        check("low_42_ratio", low_time_reset / high_times[3] > RANGE_RATIO * (1.0 - RANGE_TOLERANCE)
                              && low_time_reset / high_times[3] < RANGE_RATIO * (1.0 + RANGE_TOLERANCE),
              $sformatf("low over high half time %.4f at code 42", low_time_reset / high_times[3]));
        half_time_at("low_63", 6'd63, 1'b0, 80000.0, low_time_top);
        check("low_63_ratio", low_time_top / high_times[4] > RANGE_RATIO * (1.0 - RANGE_TOLERANCE)
                              && low_time_top / high_times[4] < RANGE_RATIO * (1.0 + RANGE_TOLERANCE),
              $sformatf("low over high half time %.4f at code 63", low_time_top / high_times[4]));
        check_faster("low_63_faster", 63, low_time_top, 42, low_time_reset);

        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
