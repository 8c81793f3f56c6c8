// Feedback count and wide flag into the reference domain

`timescale 1ns / 1ps

module fb_sync #(
    parameter int BITS = 11
) (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic [BITS-1:0] gray,
    input  logic            wide,
    output logic [BITS-1:0] count,
    output logic            wide_sync
);

    logic [BITS-1:0] gray_first;
    logic [BITS-1:0] gray_second;
    logic            wide_first;

    // First stage on the falling edge. In lock the fb and ref_clk rising
    // edges coincide, so this samples half a period away from every change.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_first <= '0;
            wide_first <= 1'b0;
        end else begin
            gray_first <= gray;
            wide_first <= wide;
        end
    end

    // second stage
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_second <= '0;
            wide_sync <= 1'b0;
        end else begin
            gray_second <= gray_first;
            wide_sync <= wide_first;
        end
    end

    // Gray to binary
    function automatic logic [BITS-1:0] to_binary(input logic [BITS-1:0] code);
        logic [BITS-1:0] value;
        value[BITS-1] = code[BITS-1];
        for (int i = BITS - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    assign count = to_binary(gray_second);

endmodule
