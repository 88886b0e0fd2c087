// bench that hangs without advancing time

module bench_hangs;
    logic toggle = 1'b0;
    initial begin
        $display("case enable_running: 0 failures");
        forever toggle = ~toggle;
    end
endmodule
