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

    logic [1:0] release_sync;
    logic       rst_sync_n;

    // reset asserts at once and releases two clock edges later, so a release
    // that lands near a clock edge with load high can't split the code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_sync_n = release_sync[1];

    // data[6] is the range, data[5:0] the code; a load takes both on one edge
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code     <= RESET_CODE;
            range_hi <= 1'b1;
        end else if (load) begin
            code     <= data[5:0];
            range_hi <= data[6];
        end
    end

endmodule
