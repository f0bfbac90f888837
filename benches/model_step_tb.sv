`timescale 1ps/1fs

module model_step_tb;
    parameter integer CODE = 42;
    parameter integer RANGE_HI = 1;
    parameter real STEP_V = 1.0e-3;
    parameter real STEP_AT_PS = 100.25;
    parameter real STOP_PS = 150000.0;
    parameter real SAMPLE_PS = 10.0;

    real inp = 0.0, inn = 0.0, outp, outn;
    logic [5:0] code = CODE;
    logic range_hi = RANGE_HI;
    integer file;

    cavel #(
`include "model_params.svh"
    ) dut (.inp(inp), .inn(inn), .code(code), .range_hi(range_hi), .outp(outp), .outn(outn));

    initial begin
        #(STEP_AT_PS);
        inp = 0.5 * STEP_V;
        inn = -0.5 * STEP_V;
    end

    // samples sit half a picosecond off the model's step grid, away from its updates
    initial begin
        file = $fopen("model_step.txt", "w");
        if (file == 0) $fatal(1, "cannot open model_step.txt");
        #0.5;
        while ($realtime < STOP_PS) begin
            $fwrite(file, "%.6e %.12e %.12e\n", $realtime * 1.0e-12, inp - inn, outp - outn);
            #(SAMPLE_PS);
        end
        $fclose(file);
        $finish;
    end
endmodule
