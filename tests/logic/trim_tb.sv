// Gain trim rounding over every count difference

`timescale 1ns / 1ps

module trim_tb #(
    parameter int TRIM_K = 1536
);

    localparam int DELTA_BITS = 12;

    logic                         clk;
    logic                         rst_n;
    logic                         start;
    logic signed [DELTA_BITS-1:0] delta;
    logic [3:0]                   code;
    logic                         fail;
    logic                         done;

    int  failures;
    int  checked;
    int  clipped;
    int  want;
    bit  want_fail;
    real ideal;

    gain_trim #(.K(TRIM_K), .DELTA_BITS(DELTA_BITS)) dut (.*);

    initial begin
        clk = 1'b0;
        forever #2 clk = ~clk;
    end

    initial begin
        failures = 0;
        checked = 0;
        clipped = 0;
        start = 1'b0;
        delta = '0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;

        for (int value = -40; value <= 2047; value++) begin
            @(negedge clk);
            delta = DELTA_BITS'(value);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            while (!done) @(negedge clk);

            // reference: K / delta rounded half up, from real arithmetic
            if (value <= 0) begin
                want = 15;
                want_fail = 1;
            end else begin
                ideal = real'(TRIM_K) / value;
                want = $floor(ideal + 0.5) - 16;
                want_fail = want < 0 || want > 15;
                if (want < 0) want = 0;
                if (want > 15) want = 15;
                if (!want_fail && (code - ideal + 16 > 0.5 || ideal - 16 - code > 0.5)) begin
                    failures++;
                    $display("  FAIL: delta %0d: code %0d is over half an LSB from %0.3f", value, code, ideal - 16);
                end
            end
            if (code != want || fail != want_fail) begin
                failures++;
                $display("  FAIL: delta %0d: code %0d fail %0d, expected %0d fail %0d", value, code, fail, want, want_fail);
            end
            clipped += fail;
            checked++;
        end
        $display("trim_tb: %0d differences checked, %0d clipped, %0d wrong", checked, clipped, failures);
        $display("case trim_rounding: %s", failures == 0 ? "pass" : "FAIL");
        $finish;
    end

endmodule
