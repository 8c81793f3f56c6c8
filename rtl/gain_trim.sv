// Pump code from the trim counts

`timescale 1ns / 1ps

module gain_trim #(
    // (16 + code) * delta is driven to K, see the top level
    parameter int K = 1536,
    parameter int DELTA_BITS = 12
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic signed [DELTA_BITS-1:0] delta,
    output logic [3:0]                   code,
    output logic                         fail,
    output logic                         done
);

    localparam int PRODUCT_BITS = DELTA_BITS + 8;
    localparam logic [PRODUCT_BITS-1:0] TWICE_K = PRODUCT_BITS'(2 * K);

    logic                    busy;
    logic                    finish;
    logic [DELTA_BITS-2:0]   step;
    logic [3:0]              mask;
    logic [3:0]              result;
    logic [3:0]              trial;
    logic [PRODUCT_BITS-1:0] step_wide;
    logic [PRODUCT_BITS-1:0] product;
    logic [PRODUCT_BITS-1:0] low_edge;
    logic [PRODUCT_BITS-1:0] high_edge;

    assign trial = result | mask;
    assign step_wide = PRODUCT_BITS'(step);

    // (2 * (16 + code) - 1) * delta <= 2 * K keeps the code, so the result
    // is K / delta rounded half up, less 16
    assign product = PRODUCT_BITS'(6'd31 + {1'b0, trial, 1'b0}) * step_wide;

    // 15.5 and 31.5 times delta bound the codes 0 to 15
    assign low_edge = (step_wide << 5) - step_wide;
    assign high_edge = (step_wide << 6) - step_wide;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            finish <= 1'b0;
            step <= '0;
            mask <= '0;
            result <= '0;
            code <= '0;
            fail <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            finish <= 1'b0;

            // latch the difference, or clip a flat or falling gain at once
            if (start) begin
                if (delta <= 0) begin
                    code <= 4'd15;
                    fail <= 1'b1;
                    done <= 1'b1;
                    busy <= 1'b0;
                end else begin
                    step <= delta[DELTA_BITS-2:0];
                    mask <= 4'b1000;
                    result <= '0;
                    busy <= 1'b1;
                end

            // one code bit a cycle
            end else if (busy) begin
                if (product <= TWICE_K) result <= trial;
                mask <= mask >> 1;
                if (mask == 4'b0001) begin
                    busy <= 1'b0;
                    finish <= 1'b1;
                end

            // clip and report
            end else if (finish) begin
                done <= 1'b1;
                if (low_edge > TWICE_K) begin
                    code <= 4'd0;
                    fail <= 1'b1;
                end else if (high_edge <= TWICE_K) begin
                    code <= 4'd15;
                    fail <= 1'b1;
                end else begin
                    code <= result;
                    fail <= 1'b0;
                end
            end
        end
    end

endmodule
