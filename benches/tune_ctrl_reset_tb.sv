`timescale 1ns/1ps
module tune_ctrl_reset_tb;

    logic       clk, rst_n, load;
    logic [6:0] data;
    logic [5:0] code;
    logic       range_hi;
    int         unknowns = 0;

    tune_ctrl dut (.clk, .rst_n, .load, .data, .code, .range_hi);

    // every output bit that is x or z counts once at each check
    task automatic check(input string label);
        logic [6:0] outputs;
        int         count;
        outputs = {range_hi, code};
        count = 0;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index]))
                count++;
        unknowns += count;
        $display("check %s: unknown_bits %0d code %b range_hi %b", label, count, code, range_hi);
    endtask

    task automatic clock_edges(input int count);
        repeat (count) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
    endtask

    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        load  = 1'bx;
        data  = 'x;
        #10;

        // asserted with every input unknown, no clock edge yet
        rst_n = 1'b0;
        #1 check("asserted_before_clock");

        // held through clock edges with unknown load and data
        clk = 1'b0;
        clock_edges(3);
        check("held_with_clock");

        // released with load low and data still unknown
        load = 1'b0;
        #5 rst_n = 1'b1;
        check("released");
        clock_edges(4);
        check("released_after_clock");

        $display("reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
