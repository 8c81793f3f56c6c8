// Feedback edge counter

`timescale 1ns / 1ps

module fb_counter #(
    parameter int BITS = 11
) (
    input  logic            fb,
    input  logic            rst_n,
    output logic [BITS-1:0] gray
);

    logic [BITS-1:0] count;
    logic [BITS-1:0] count_next;

    assign count_next = count + 1'b1;

    // Reset releases while div_rst holds fb still, so the release needs no
    // synchroniser in this domain.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
