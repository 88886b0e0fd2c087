// TEKLO model harness

`timescale 1ps/1ps

// Icarus 13 overrides a string parameter with a literal only, so the
// parameter file is named by a define (-DTEKLO_VCO_PARAMS="path").
`ifndef TEKLO_VCO_PARAMS
`define TEKLO_VCO_PARAMS "teklo_vco.params"
`endif

module teklo_vco_bench;

    localparam int  CLOCK_HALF_PS = 5000;
    localparam int  POWER_DOWN_PS = 20000;
    localparam int  RUN_PS        = 400000;   // 40 clock cycles, past the timeout
    localparam real WAKE_FRACTION = 0.9;

    real  vcc, vtune, temp_c;
    logic clk = 1'b0;
    logic rst_n, pd;
    logic ready, timeout, osc_ok;
    real  freq_hz, amp_v, idd_a;

    teklo_vco #(.PARAMS(`TEKLO_VCO_PARAMS)) dut (
        .vcc     (vcc),
        .vtune   (vtune),
        .temp_c  (temp_c),
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .ready   (ready),
        .timeout (timeout),
        .osc_ok  (osc_ok),
        .freq_hz (freq_hz),
        .amp_v   (amp_v),
        .idd_a   (idd_a)
    );

    always #CLOCK_HALF_PS clk = ~clk;

    // Time of the first osc_ok and ready after an enable
    real t_enable, t_osc_ok, t_ready;
    always @(posedge osc_ok) if (t_osc_ok < 0.0) t_osc_ok = $realtime - t_enable;
    always @(posedge ready)  if (t_ready < 0.0)  t_ready = $realtime - t_enable;

    // Picoseconds to seconds, -1 where the event never came
    function automatic real seconds(input real ps);
        return ps < 0.0 ? -1.0 : ps * 1e-12;
    endfunction

    initial begin
        int points;
        real final_amp, final_freq, idd_pd, idd_active, wake;
        bit osc_ok_after_pd;

        // Read the operating point
        if (!$value$plusargs("vcc=%g", vcc))
            $fatal(1, "teklo_vco_bench: give +vcc=V");
        if (!$value$plusargs("temp=%g", temp_c))
            $fatal(1, "teklo_vco_bench: give +temp=C");
        if (!$value$plusargs("points=%d", points))
            points = 1;
        if (points < 1)
            $fatal(1, "teklo_vco_bench: +points must be at least 1");
        vtune = vcc / 2.0;
        rst_n = 1'b0;
        pd = 1'b1;
        #1000 rst_n = 1'b1;

        for (int p = 0; p < points; p++) begin
            vtune = points == 1 ? vcc / 2.0 : vcc * p / (points - 1);

            // Power down and read the current
            pd = 1'b1;
            #POWER_DOWN_PS;
            idd_pd = idd_a;

            // Enable between clock edges and run past the timeout
            #1234 pd = 1'b0;
            t_enable = $realtime;
            t_osc_ok = -1.0;
            t_ready = -1.0;
            #RUN_PS;
            final_amp = amp_v;
            final_freq = freq_hz;
            idd_active = idd_a;

            // Power down again, where osc_ok must fall at once
            pd = 1'b1;
            #1 osc_ok_after_pd = osc_ok;
            #POWER_DOWN_PS;

            // Enable again and time the envelope to 0.9 of its final value
            wake = -1.0;
            #1234 pd = 1'b0;
            t_enable = $realtime;
            t_osc_ok = -1.0;
            t_ready = -1.0;
            if (final_amp > 0.0) begin
                fork : timing
                    begin
                        wait (amp_v >= WAKE_FRACTION * final_amp);
                        wake = $realtime - t_enable;
                    end
                    #RUN_PS;
                join_any
                disable timing;
            end
            #RUN_PS;
            $display("point vtune_v=%.6f freq_hz=%.9e amp_v=%.9e wakeup_s=%.6e ready=%0d timeout=%0d osc_ok_s=%.6e ready_s=%.6e osc_ok_after_pd=%0d idd_pd_a=%.6e idd_active_a=%.6e",
                     vtune, final_freq, final_amp, seconds(wake), ready, timeout,
                     seconds(t_osc_ok), seconds(t_ready), osc_ok_after_pd, idd_pd, idd_active);
        end
        $display("points = %0d", points);
        $finish;
    end

endmodule
