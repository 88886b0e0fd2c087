// TEKLO sequencer reset test

`timescale 1ps/1ps

module tb_teklo_seq_reset;

    localparam time PERIOD = 10_000;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic pd = 1'bx;
    logic osc_ok = 1'bx;
    logic bias_en, ready, timeout;

    bit   reset_seen = 1'b0;
    int   checks = 0;
    int   unknowns = 0;
    int   seed = 20240611;

    teklo_seq dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .osc_ok(osc_ok),
        .bias_en(bias_en), .ready(ready), .timeout(timeout)
    );

    task automatic sample(input string where);
        checks++;
        // Reduce by XOR, because Icarus 13 reports $isunknown of a concatenation as 1
        if ((^{bias_en, ready, timeout}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0t ps %s: bias_en=%b ready=%b timeout=%b",
                     $time, where, bias_en, ready, timeout);
        end
    endtask

    // Check the outputs on every change and on every clock edge after reset
    always @(bias_en or ready or timeout)
        if (reset_seen) begin
            #0;
            sample("on an output change");
        end

    always @(clk)
        if (reset_seen) begin
            #1;
            sample("after a clock edge");
        end

    initial begin
        $display("teklo_seq reset test");

        // Assert reset with the clock and every other input unknown
        $display("reset with unknown inputs and no clock");
        #5000;
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        sample("right after rst_n falls");
        if ({bias_en, ready, timeout} !== 3'b000) begin
            unknowns++;
            $display("rst_n low leaves the outputs at %b", {bias_en, ready, timeout});
        end

        // Run the clock inside reset with pd and osc_ok still unknown
        $display("clock inside reset");
        repeat (10) begin
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
        end

        // Release reset into power-down
        $display("release into power-down");
        pd = 1'b1;
        osc_ok = 1'b0;
        #3000 rst_n = 1'b1;
        fork
            forever begin
                #(PERIOD / 2) clk = 1'b0;
                #(PERIOD / 2) clk = 1'b1;
            end
        join_none

        // Drive random enables, resets and osc_ok patterns
        $display("random sequences of pd, rst_n and osc_ok");
        for (int step = 0; step < 3000; step++) begin
            #($urandom(seed) % 40_000 + 1);
            case ($urandom(seed) % 8)
                0:       pd = ~pd;
                1:       rst_n = ($urandom(seed) % 4) != 0;
                default: osc_ok = $urandom(seed) % 2;
            endcase
            seed = seed + 1;
        end

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
