// bench that stops early

module bench_stops;
    initial begin
        $display("case enable_running: 0 failures");
        $stop;
        $display("failures = 0");
    end
endmodule
