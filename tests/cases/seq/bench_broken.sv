// broken bench

module bench_broken;
    initial begin
        $display("cases = 0")
    end
endmodule
