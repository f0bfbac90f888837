`timescale 1ps/1fs

module model_tone_tb;
    parameter integer CODE = 42;
    parameter integer RANGE_HI = 1;
    parameter real FREQUENCY_HZ = 100.0e6;
    parameter real AMPLITUDE_V = 0.1;      // differential peak at the input
    parameter real STOP_PS = 100000.0;
    parameter real RECORD_PS = 40000.0;    // recorded at the end of the run
    parameter real SAMPLE_PS = 5.0;
    parameter integer STEP_FS = 1000;

    localparam real PI = 3.14159265358979323846;

    real inp = 0.0, inn = 0.0, outp, outn, phase;
    logic [5:0] code = CODE;
    logic range_hi = RANGE_HI;
    integer file;

    cavel #(
`include "model_params.svh"
    ) dut (.inp(inp), .inn(inn), .code(code), .range_hi(range_hi), .outp(outp), .outn(outn));

    // the input moves half a picosecond off the model's step grid, so each step reads one value
    initial begin
        #0.5;
        forever begin
            phase = 2.0 * PI * FREQUENCY_HZ * $realtime * 1.0e-12;
            inp = 0.5 * AMPLITUDE_V * $sin(phase);
            inn = -inp;
            #(STEP_FS / 1000.0);
        end
    end

    initial begin
        file = $fopen("model_tone.txt", "w");
        if (file == 0) $fatal(1, "cannot open model_tone.txt");
        #(STOP_PS - RECORD_PS + 0.25);
        while ($realtime <= STOP_PS) begin
            $fwrite(file, "%.9e %.12e\n", $realtime * 1.0e-12, outp - outn);
            #(SAMPLE_PS);
        end
        $fclose(file);
        $finish;
    end
endmodule
