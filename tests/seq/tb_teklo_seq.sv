// TEKLO sequencer testbench

`timescale 1ps/1ps

module tb_teklo_seq;

    localparam time PERIOD = 10_000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic osc_ok = 1'b0;
    logic bias_en, ready, timeout;
    logic [2:0] cosim_out;

    int checks = 0;
    int failures = 0;

    teklo_seq dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .osc_ok(osc_ok),
        .bias_en(bias_en), .ready(ready), .timeout(timeout)
    );

    teklo_seq_cosim wrapper (
        .in({osc_ok, pd, rst_n, clk}),
        .out(cosim_out)
    );

    // Run the 100 MHz clock when enabled, rising edges at multiples of PERIOD
    always begin
        #(PERIOD / 2);
        if (clock_on) clk = 1'b0;
        #(PERIOD / 2);
        if (clock_on) clk = 1'b1;
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s (bias_en=%b ready=%b timeout=%b)",
                     $time, what, bias_en, ready, timeout);
        end
    endtask

    // Compare the d_cosim wrapper with the sequencer on every change
    always @(bias_en or ready or timeout or cosim_out) begin
        #0;
        check(cosim_out === {timeout, ready, bias_en}, "wrapper bit order");
    end

    // Wait until a given time offset after the next rising clock edge
    task automatic after_edge(input time offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic power_down();
        pd = 1'b1;
        osc_ok = 1'b0;
        #1;
        check(!bias_en && !ready && !timeout, "pd clears every output");
        repeat (3) @(posedge clk);
    endtask

    // Count rising edges until ready or timeout, or return -1 after a limit
    task automatic edges_until(input bit on_timeout, input int limit, output int count);
        count = -1;
        for (int edge_index = 1; edge_index <= limit; edge_index++) begin
            @(posedge clk);
            #1;
            if ((on_timeout ? timeout : ready) === 1'b1) begin
                count = edge_index;
                return;
            end
        end
    endtask

    int count;
    time start, stop;
    time phases[4] = '{500, 3000, 5000, 9500};

    initial begin
        $display("teklo_seq testbench");

        // Hold reset with the clock running
        $display("reset with the clock running");
        clock_on = 1'b1;
        pd = 1'b0;
        osc_ok = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1;
            check(!bias_en && !ready && !timeout, "rst_n low holds every output low");
        end

        // Hold power-down after reset
        $display("power-down holds everything low");
        pd = 1'b1;
        #1000;
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1;
            check(!bias_en && !ready && !timeout, "pd high holds every output low");
        end

        // Raise bias_en on the pd edge with no clock
        $display("bias_en on the pd edge without a clock");
        osc_ok = 1'b0;
        @(posedge clk);
        #3000;
        clock_on = 1'b0;
        pd = 1'b0;
        #1;
        check(bias_en === 1'b1, "bias_en rises within 1 ps of the pd falling edge");
        #(20 * PERIOD);
        check(bias_en && !ready && !timeout, "nothing but bias_en moves without a clock");
        clock_on = 1'b1;
        power_down();

        // Qualify ready at several clock phases of osc_ok
        $display("ready on the fourth edge after osc_ok");
        foreach (phases[phase]) begin
            after_edge(2000);
            pd = 1'b0;
            after_edge(phases[phase]);
            osc_ok = 1'b1;
            start = $time;
            @(posedge ready);
            stop = $time;
            check(stop - start > 3 * PERIOD && stop - start <= 4 * PERIOD,
                  $sformatf("ready 30 to 40 ns after osc_ok at phase %0d ps (%0t)",
                            phases[phase], stop - start));
            check(!timeout, "no timeout with ready");
            power_down();
        end

        // Qualify ready when osc_ok comes with the enable
        $display("ready 30 to 50 ns after the enable");
        after_edge(4000);
        pd = 1'b0;
        osc_ok = 1'b1;
        start = $time;
        @(posedge ready);
        check($time - start >= 30_000 && $time - start <= 50_000,
              $sformatf("ready %0t ps after the enable", $time - start));
        power_down();

        // Time out after 32 counted cycles
        $display("timeout at 32 cycles");
        after_edge(2500);
        pd = 1'b0;
        start = $time;
        edges_until(1'b1, 60, count);
        check(count == 34, $sformatf("timeout on edge %0d after the enable, expected 34", count));
        check(!ready, "ready stays low on timeout");

        // Hold timeout and refuse a late osc_ok
        $display("timeout holds and a late osc_ok is ignored");
        osc_ok = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        check(timeout && !ready, "timeout holds and ready stays low after a late osc_ok");

        // Clear timeout with pd
        power_down();

        // Hold ready when osc_ok falls
        $display("ready holds when osc_ok falls");
        after_edge(1000);
        pd = 1'b0;
        osc_ok = 1'b1;
        @(posedge ready);
        after_edge(4000);
        osc_ok = 1'b0;
        repeat (50) @(posedge clk);
        #1;
        check(ready && !timeout && bias_en, "ready holds for 50 cycles after osc_ok falls");

        // Clear ready with rst_n without a clock
        $display("rst_n clears ready without a clock");
        after_edge(3000);
        clock_on = 1'b0;
        rst_n = 1'b0;
        #1;
        check(!bias_en && !ready && !timeout, "rst_n low clears every output at once");
        #(2 * PERIOD);
        pd = 1'b1;
        rst_n = 1'b1;
        clock_on = 1'b1;
        repeat (3) @(posedge clk);

        // Clear ready with pd mid-cycle
        $display("pd clears ready mid-cycle");
        after_edge(1000);
        pd = 1'b0;
        osc_ok = 1'b1;
        @(posedge ready);
        #3700;
        power_down();

        // Ignore osc_ok pulses shorter than a cycle
        $display("osc_ok pulses shorter than a cycle");
        after_edge(1000);
        pd = 1'b0;
        for (int pulse = 0; pulse < 9; pulse++) begin
            after_edge(500 + pulse * 1000);
            osc_ok = 1'b1;
            #(PERIOD - 100);
            osc_ok = 1'b0;
            check(!ready, "a pulse under one cycle does not qualify");
        end
        repeat (4) @(posedge clk);
        #1;
        check(!ready, "ready stays low after the pulses");
        edges_until(1'b1, 40, count);
        check(count > 0 && !ready, "timeout still rises after the pulses");
        power_down();

        // Let ready win at the timeout edge
        $display("ready and timeout on the same edge");
        after_edge(2000);
        pd = 1'b0;
        repeat (30) @(posedge clk);
        #2000;
        osc_ok = 1'b1;
        edges_until(1'b0, 10, count);
        check(count == 4 && !timeout, "ready on edge 34 wins over the timeout");
        power_down();

        // Let timeout win one cycle earlier
        after_edge(2000);
        pd = 1'b0;
        repeat (31) @(posedge clk);
        #2000;
        osc_ok = 1'b1;
        edges_until(1'b1, 10, count);
        check(count == 3 && !ready, "timeout on edge 34 one cycle ahead of ready");
        repeat (5) @(posedge clk);
        #1;
        check(timeout && !ready, "ready never follows a timeout");
        power_down();

        // Clear ready with a pd pulse shorter than one cycle
        $display("pd pulse shorter than one cycle clears ready");
        after_edge(1000);
        pd = 1'b0;
        osc_ok = 1'b1;
        @(posedge ready);
        after_edge(1000);
        pd = 1'b1;
        #1;
        check(!bias_en && !ready && !timeout, "a short pd pulse clears ready at once");
        #6000;
        pd = 1'b0;
        #1;
        check(bias_en && !ready, "ready stays low after the pulse ends");
        start = $time;
        @(posedge ready);
        check($time - start > 3 * PERIOD, "ready returns only after a new qualification");
        power_down();

        // Clear ready with pd while the clock is stopped
        $display("pd with the clock stopped clears ready");
        after_edge(1000);
        pd = 1'b0;
        osc_ok = 1'b1;
        @(posedge ready);
        #3000;
        clock_on = 1'b0;
        #(2 * PERIOD);
        pd = 1'b1;
        #1;
        check(!bias_en && !ready && !timeout, "pd with no clock clears every output");
        #(5 * PERIOD);
        check(!ready && !timeout, "outputs stay low through a stopped clock");
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        osc_ok = 1'b0;

        // Enable by releasing reset with pd low
        $display("enable by the rst_n release");
        rst_n = 1'b0;
        pd = 1'b0;
        #1;
        check(!bias_en, "rst_n low holds bias_en low with pd low");
        after_edge(6000);
        rst_n = 1'b1;
        osc_ok = 1'b1;
        #1;
        check(bias_en, "bias_en rises on the rst_n release");
        start = $time;
        @(posedge ready);
        check($time - start > 3 * PERIOD && $time - start <= 4 * PERIOD,
              "ready 30 to 40 ns after the rst_n release");
        power_down();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #(5_000 * PERIOD);
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
