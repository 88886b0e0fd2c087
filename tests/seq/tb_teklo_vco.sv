// TEKLO sequencer bench around the model

`timescale 1ps/1ps

// Icarus 13 does not bind a string parameter of this module to the model's
// PARAMS, so the parameter files come in as macros of string literals.
`ifndef RUNNING_PARAMS
`define RUNNING_PARAMS "tests/cases/model_running.txt"
`endif
`ifndef DEAD_PARAMS
`define DEAD_PARAMS "tests/cases/model_dead.txt"
`endif

module tb_teklo_vco;

    localparam time PERIOD = 10_000;
    localparam int RUN = 0;
    localparam int STUCK = 1;

    // Ready comes on the fourth edge after osc_ok, and timeout 32 cycles after
    // the synchronised enable, which is the 34th edge after pd falls. osc_ok
    // must come within the 30 ns wake-up limit.
    localparam int READY_EDGES = 4;
    localparam int TIMEOUT_EDGES = 34;
    localparam time WAKE_LIMIT = 30_000;

    real vcc = 1.2;
    real vtune = 0.6;
    real temp_c = 27.0;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n [0:1] = '{1'b0, 1'b0};
    logic pd [0:1] = '{1'b1, 1'b1};

    logic ready_run, timeout_run, osc_ok_run;
    logic ready_stuck, timeout_stuck, osc_ok_stuck;
    real  freq_run, amp_run, idd_run;
    real  freq_stuck, amp_stuck, idd_stuck;

    int   failures = 0;
    int   case_failures = 0;
    int   cases_done = 0;
    string case_name;

    teklo_vco #(.PARAMS(`RUNNING_PARAMS)) running (
        .vcc(vcc), .vtune(vtune), .temp_c(temp_c),
        .clk(clk), .rst_n(rst_n[RUN]), .pd(pd[RUN]),
        .ready(ready_run), .timeout(timeout_run), .osc_ok(osc_ok_run),
        .freq_hz(freq_run), .amp_v(amp_run), .idd_a(idd_run)
    );

    teklo_vco #(.PARAMS(`DEAD_PARAMS)) stuck (
        .vcc(vcc), .vtune(vtune), .temp_c(temp_c),
        .clk(clk), .rst_n(rst_n[STUCK]), .pd(pd[STUCK]),
        .ready(ready_stuck), .timeout(timeout_stuck), .osc_ok(osc_ok_stuck),
        .freq_hz(freq_stuck), .amp_v(amp_stuck), .idd_a(idd_stuck)
    );

    // Run the 100 MHz clock when enabled, rising edges at multiples of PERIOD
    always begin
        #(PERIOD / 2);
        if (clock_on) clk = 1'b0;
        #(PERIOD / 2);
        if (clock_on) clk = 1'b1;
    end

    // Note when osc_ok rises
    time osc_ok_at [0:1];
    always @(posedge osc_ok_run) osc_ok_at[RUN] = $time;
    always @(posedge osc_ok_stuck) osc_ok_at[STUCK] = $time;

    // Probe the outputs and the sequencer inside each model
    function automatic logic ready_of(input int which);
        return which == RUN ? ready_run : ready_stuck;
    endfunction

    function automatic logic timeout_of(input int which);
        return which == RUN ? timeout_run : timeout_stuck;
    endfunction

    function automatic logic osc_ok_of(input int which);
        return which == RUN ? osc_ok_run : osc_ok_stuck;
    endfunction

    function automatic logic bias_en_of(input int which);
        return which == RUN ? running.bias_en : stuck.bias_en;
    endfunction

    function automatic bit sequencer_cleared(input int which);
        if (which == RUN)
            return running.sequencer.cycles === 6'd0 && running.sequencer.enable_meta === 1'b0 &&
                   running.sequencer.enable_sync === 1'b0 && running.sequencer.osc_meta === 1'b0 &&
                   running.sequencer.osc_sync === 1'b0;
        return stuck.sequencer.cycles === 6'd0 && stuck.sequencer.enable_meta === 1'b0 &&
               stuck.sequencer.enable_sync === 1'b0 && stuck.sequencer.osc_meta === 1'b0 &&
               stuck.sequencer.osc_sync === 1'b0;
    endfunction

    function automatic string state_of(input int which);
        string name;
        if (which == RUN)
            name = "running";
        else
            name = "dead";
        return $sformatf("%s: bias_en=%b osc_ok=%b ready=%b timeout=%b", name,
                         bias_en_of(which), osc_ok_of(which), ready_of(which), timeout_of(which));
    endfunction

    task automatic check(input bit condition, input int which, input string what);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL at %0t ps in %s: %s (%s)", $time, case_name, what, state_of(which));
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        $display("running case %s", name);
    endtask

    task automatic end_case;
        cases_done++;
        $display("case %s: %0d failures", case_name, case_failures);
    endtask

    // Wait until a given time offset after the next rising clock edge
    task automatic after_edge(input time offset);
        @(posedge clk);
        #(offset);
    endtask

    // Count rising edges until ready or timeout, or return -1 after a limit
    task automatic edges_until(input int which, input bit on_timeout, input int limit, output int count);
        count = -1;
        for (int edge_index = 1; edge_index <= limit; edge_index++) begin
            @(posedge clk);
            #1;
            if ((on_timeout ? timeout_of(which) : ready_of(which)) === 1'b1) begin
                count = edge_index;
                return;
            end
        end
    endtask

    // Wait for osc_ok, at most a given time
    task automatic wait_osc_ok(input int which, input time limit, output bit seen);
        fork
            if (which == RUN)
                wait (osc_ok_run === 1'b1);
            else
                wait (osc_ok_stuck === 1'b1);
            #(limit);
        join_any
        disable fork;
        seen = osc_ok_of(which) === 1'b1;
    endtask

    // Check that the running tank's ready comes on the fourth edge after osc_ok
    task automatic ready_after_osc_ok(input string what);
        int count;
        time since;
        edges_until(RUN, 1'b0, TIMEOUT_EDGES + 2, count);
        since = $time - 1 - osc_ok_at[RUN];
        check(count > 0 && !timeout_run, RUN, {what, ": ready rises, not timeout"});
        check(count > 0 && since > (READY_EDGES - 1) * PERIOD && since <= READY_EDGES * PERIOD, RUN,
              $sformatf("%s: ready on the fourth edge after osc_ok (%0t ps after it)", what, since));
    endtask

    // Check that pd or rst_n has cleared everything at once
    task automatic check_cleared(input int which, input string what);
        #1;
        check(!bias_en_of(which) && !ready_of(which) && !timeout_of(which) && !osc_ok_of(which),
              which, {what, " clears bias_en, osc_ok, ready and timeout at once"});
        check(sequencer_cleared(which), which, {what, " clears the counter and both synchronisers at once"});
    endtask

    task automatic power_down(input int which);
        pd[which] = 1'b1;
        check_cleared(which, "pd");
        repeat (3) @(posedge clk);
    endtask

    // Enable the running tank and check its qualification from the enable
    task automatic qualify(input string what);
        time start;
        bit seen;
        pd[RUN] = 1'b0;
        start = $time;
        #1;
        check(bias_en_of(RUN) === 1'b1, RUN, {what, ": bias_en rises at once on the enable"});
        wait_osc_ok(RUN, WAKE_LIMIT, seen);
        check(seen, RUN, {what, ": osc_ok rises within 30 ns of the enable"});
        if (!seen)
            return;
        check(!ready_run && !timeout_run, RUN, {what, ": nothing is decided ahead of osc_ok"});
        ready_after_osc_ok(what);
        check($time - 1 - start <= WAKE_LIMIT + READY_EDGES * PERIOD, RUN,
              $sformatf("%s: ready within 70 ns of the enable (%0t ps)", what, $time - 1 - start));
    endtask

    // Enable the dead tank and check the timeout from the enable
    task automatic time_out(input string what);
        int count;
        pd[STUCK] = 1'b0;
        #1;
        check(bias_en_of(STUCK) === 1'b1, STUCK, {what, ": bias_en rises at once on the enable"});
        edges_until(STUCK, 1'b1, TIMEOUT_EDGES + 10, count);
        check(count == TIMEOUT_EDGES, STUCK,
              $sformatf("%s: timeout on edge %0d after the enable, expected %0d", what, count, TIMEOUT_EDGES));
        check(!ready_stuck && !osc_ok_stuck, STUCK, {what, ": neither osc_ok nor ready with the timeout"});
    endtask

    // Check that a decision holds for a number of cycles
    task automatic holds(input int which, input bit is_ready, input int cycles, input string what);
        bit kept;
        kept = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            kept &= is_ready ? ready_of(which) && !timeout_of(which) : timeout_of(which) && !ready_of(which);
        end
        if (is_ready)
            check(kept, which, $sformatf("%s: ready holds alone for %0d cycles", what, cycles));
        else
            check(kept, which, $sformatf("%s: timeout holds alone for %0d cycles", what, cycles));
    endtask

    int count;
    bit seen;
    time phases [0:1] = '{2_000, 7_000};

    initial begin
        $display("teklo_vco sequencer bench: running tank %s, dead tank %s", `RUNNING_PARAMS, `DEAD_PARAMS);

        // Leave reset into power-down
        repeat (3) @(posedge clk);
        #3000;
        rst_n[RUN] = 1'b1;
        rst_n[STUCK] = 1'b1;
        repeat (3) @(posedge clk);

        // Qualify a running tank from the enable
        begin_case("enable_running");
        after_edge(3000);
        qualify("enable");
        holds(RUN, 1'b1, TIMEOUT_EDGES + 6, "enable");
        check(freq_run > 50e9 && amp_run > 0.0, RUN,
              $sformatf("the running tank reports a frequency and an amplitude (%g Hz, %g V)", freq_run, amp_run));
        power_down(RUN);
        end_case();

        // Time out a tank that never starts
        begin_case("dead_tank");
        after_edge(3000);
        time_out("enable");
        holds(STUCK, 1'b0, 60, "dead tank");
        check(freq_stuck == 0.0 && amp_stuck == 0.0, STUCK, "the dead tank reports no frequency or amplitude");
        power_down(STUCK);
        end_case();

        // Pulse pd for less than one clock period
        begin_case("short_pd_pulse");
        after_edge(1000);
        qualify("before the pulse");
        after_edge(2000);
        pd[RUN] = 1'b1;
        check_cleared(RUN, "a 4 ns pd pulse");
        #4000;
        pd[RUN] = 1'b0;
        #1;
        check(bias_en_of(RUN) && !ready_run && !timeout_run, RUN, "ready stays low after the pulse ends");
        wait_osc_ok(RUN, WAKE_LIMIT, seen);
        check(seen, RUN, "osc_ok returns after the pulse");
        ready_after_osc_ok("after the pulse");
        after_edge(2000);
        time_out("before the pulse");
        after_edge(6000);
        pd[STUCK] = 1'b1;
        check_cleared(STUCK, "a 3 ns pd pulse");
        #3000;
        pd[STUCK] = 1'b0;
        #1;
        check(bias_en_of(STUCK) && !timeout_stuck && !ready_stuck, STUCK, "timeout stays low after the pulse ends");
        edges_until(STUCK, 1'b1, TIMEOUT_EDGES + 10, count);
        check(count == TIMEOUT_EDGES, STUCK,
              $sformatf("timeout returns on edge %0d after the pulse, expected %0d", count, TIMEOUT_EDGES));
        check(!ready_stuck, STUCK, "no ready after the pulse");
        power_down(RUN);
        power_down(STUCK);
        end_case();

        // Power down and enable with the clock stopped
        begin_case("pd_clock_stopped");
        after_edge(1000);
        qualify("before the clock stops");
        after_edge(3000);
        time_out("before the clock stops");
        after_edge(4000);
        clock_on = 1'b0;
        #(3 * PERIOD);
        pd[RUN] = 1'b1;
        pd[STUCK] = 1'b1;
        check_cleared(RUN, "pd with no clock");
        check_cleared(STUCK, "pd with no clock");
        #(2 * PERIOD);
        pd[RUN] = 1'b0;
        pd[STUCK] = 1'b0;
        #1;
        check(bias_en_of(RUN), RUN, "bias_en rises on the enable with no clock");
        check(bias_en_of(STUCK), STUCK, "bias_en rises on the enable with no clock");
        wait_osc_ok(RUN, WAKE_LIMIT, seen);
        check(seen, RUN, "osc_ok rises with no clock");
        #(40 * PERIOD);
        check(!ready_run && !timeout_run, RUN, "no decision while the clock is stopped");
        check(!ready_stuck && !timeout_stuck, STUCK, "no decision while the clock is stopped");
        check(sequencer_cleared(STUCK), STUCK, "the counter waits for the clock");
        #3000;
        clock_on = 1'b1;
        edges_until(RUN, 1'b0, READY_EDGES + 2, count);
        check(count == READY_EDGES && !timeout_run, RUN,
              $sformatf("ready on edge %0d after the clock restarts, expected %0d", count, READY_EDGES));
        edges_until(STUCK, 1'b1, TIMEOUT_EDGES + 10, count);
        check(count == TIMEOUT_EDGES - READY_EDGES, STUCK,
              $sformatf("timeout on edge %0d after ready, expected %0d after the clock restarts",
                        count, TIMEOUT_EDGES));
        power_down(RUN);
        power_down(STUCK);
        end_case();

        // Reset in every state
        begin_case("reset_every_state");
        rst_n[RUN] = 1'b0;
        rst_n[STUCK] = 1'b0;
        check_cleared(RUN, "rst_n in power-down");
        check_cleared(STUCK, "rst_n in power-down");
        pd[RUN] = 1'b0;
        pd[STUCK] = 1'b0;
        repeat (5) @(posedge clk);
        check_cleared(RUN, "rst_n low with pd low");
        check_cleared(STUCK, "rst_n low with pd low");
        after_edge(3000);
        rst_n[RUN] = 1'b1;
        rst_n[STUCK] = 1'b1;
        #1;
        check(bias_en_of(RUN) && bias_en_of(STUCK), RUN, "the rst_n release enables both");
        repeat (20) @(posedge clk);
        #2000;
        check(stuck.sequencer.cycles > 6'd10 && !timeout_stuck, STUCK, "the dead tank is counting");
        rst_n[STUCK] = 1'b0;
        check_cleared(STUCK, "rst_n while counting");
        #4000;
        rst_n[STUCK] = 1'b1;
        edges_until(STUCK, 1'b1, TIMEOUT_EDGES + 10, count);
        check(count == TIMEOUT_EDGES, STUCK,
              $sformatf("timeout on edge %0d after a reset while counting, expected %0d", count, TIMEOUT_EDGES));
        check(ready_run && !timeout_run, RUN, "the running tank is ready");
        after_edge(5000);
        rst_n[RUN] = 1'b0;
        rst_n[STUCK] = 1'b0;
        check_cleared(RUN, "rst_n when ready");
        check_cleared(STUCK, "rst_n at timeout");
        repeat (3) @(posedge clk);
        check_cleared(RUN, "rst_n held when ready");
        check_cleared(STUCK, "rst_n held at timeout");
        after_edge(8000);
        rst_n[RUN] = 1'b1;
        wait_osc_ok(RUN, WAKE_LIMIT, seen);
        check(seen, RUN, "osc_ok returns after the reset");
        ready_after_osc_ok("after the reset");
        power_down(RUN);
        power_down(STUCK);
        rst_n[STUCK] = 1'b1;
        end_case();

        // Enable on both clock phases
        begin_case("enable_phases");
        for (int phase = 0; phase < 2; phase++) begin
            after_edge(phases[phase]);
            check(clk === (phase == 0), RUN, $sformatf("pd falls while clk is %b", phase == 0));
            qualify($sformatf("enable at %0d ps after the edge", phases[phase]));
            power_down(RUN);
            after_edge(phases[phase]);
            time_out($sformatf("enable at %0d ps after the edge", phases[phase]));
            power_down(STUCK);
        end
        end_case();

        $display("cases = %0d", cases_done);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #(2_000 * PERIOD);
        $fatal(1, "tb_teklo_vco: the bench ran past %0d cycles in case %s", 2_000, case_name);
    end

endmodule
