// TEKLO start-up sequencer

`timescale 1ps/1ps

module teklo_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic osc_ok,
    output logic bias_en,
    output logic ready,
    output logic timeout
);

    localparam int TIMEOUT_CYCLES = 32;

    logic       enable_meta, enable_sync;
    logic       osc_meta, osc_sync, osc_hold;
    logic [5:0] cycles;
    logic       qualified;
    logic       expired;

    // Release the bias straight from the pins
    // The enable is combinational so that the wake-up time carries no
    // synchroniser latency. It also serves as the asynchronous clear of every
    // flop, so pd high clears the sequencer exactly as rst_n low does. Release
    // of that clear is safe: each flop then holds its cleared value until the
    // synchronised enable or osc_ok reaches it.
    assign bias_en = rst_n & ~pd;

    // Synchronise the enable
    always_ff @(posedge clk or negedge bias_en)
        if (!bias_en) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end

    // Synchronise osc_ok and keep one cycle of history
    always_ff @(posedge clk or negedge bias_en)
        if (!bias_en) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_hold <= 1'b0;
        end else begin
            osc_meta <= osc_ok;
            osc_sync <= osc_meta;
            osc_hold <= osc_sync;
        end

    // Qualify on two cycles of synchronised osc_ok, ahead of the timeout
    assign qualified = osc_sync & osc_hold;
    assign expired   = enable_sync && cycles == TIMEOUT_CYCLES - 1;

    // Count cycles from the synchronised enable until a decision
    always_ff @(posedge clk or negedge bias_en)
        if (!bias_en)
            cycles <= '0;
        else if (enable_sync && !ready && !timeout && cycles != TIMEOUT_CYCLES)
            cycles <= cycles + 6'd1;

    // Hold the decision until pd or reset
    always_ff @(posedge clk or negedge bias_en)
        if (!bias_en) begin
            ready   <= 1'b0;
            timeout <= 1'b0;
        end else begin
            if (qualified && !timeout)
                ready <= 1'b1;
            if (expired && !qualified && !ready)
                timeout <= 1'b1;
        end

endmodule
