// bench that ends in a fatal error

module bench_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "cannot open the parameter file");
    end
endmodule
