// ------------------------------------------------------------------------------
// bandsel_reset_tb.sv   unknown outputs after reset, div_clk stopped
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bandsel_reset_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        en      = 1'b0;
    logic        start   = 1'b0;
    logic [11:0] target  = 12'd400;
    logic        div_clk = 1'b0;
    wire         band;
    wire  [3:0]  code;
    wire         busy, done, error;

    bandsel dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .en      (en),
        .start   (start),
        .target  (target),
        .div_clk (div_clk),
        .band    (band),
        .code    (code),
        .busy    (busy),
        .done    (done),
        .error   (error)
    );

    always #(500.0 / 52.0) clk_ref = ~clk_ref;

    // ---------------------------------------------------------------------------
    // unknown output bits, gathered over every sample after reset
    // ---------------------------------------------------------------------------
    logic [7:0] unknown = 8'd0;
    integer     i, total;

    task automatic sample;
        logic [7:0] bits;
        begin
            bits = {band, code, busy, done, error};
            for (i = 0; i < 8; i = i + 1)
                if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
    endtask

    task automatic cycles_sampled(input integer n);
        integer k;
        begin
            for (k = 0; k < n; k = k + 1) begin
                @(negedge clk_ref);
                sample;
            end
        end
    endtask

    // Reset with clk_ref running, then one search with div_clk still stopped: its window
    // gets no closed flag and the timeout ends it, which reads the div_clk side's reset state.
    initial begin
        rst_n = 1'b0;
        repeat (16) @(negedge clk_ref);
        rst_n = 1'b1;
        cycles_sampled(16);

        en = 1'b1;
        cycles_sampled(8);
        start = 1'b1;
        cycles_sampled(4);
        start = 1'b0;
        cycles_sampled(600);

        total = 0;
        for (i = 0; i < 8; i = i + 1)
            total = total + unknown[i];
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
