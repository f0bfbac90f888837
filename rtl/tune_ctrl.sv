module tune_ctrl #(
    parameter logic [5:0] RESET_CODE = 6'd42
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] data,
    output logic [5:0] code,
    output logic       range_hi
);

    // data[6] is the range, data[5:0] the code; a load takes both on one edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= RESET_CODE;
            range_hi <= 1'b1;
        end else if (load) begin
            code     <= data[5:0];
            range_hi <= data[6];
        end
    end

endmodule
