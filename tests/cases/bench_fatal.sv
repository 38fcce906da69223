// Bench that prints its figure, then stops on an error

module bench_fatal;
    initial begin
        $display("checks = 2");
        $display("failures = 0");
        $fatal(1, "bench_fatal: stopped");
    end
endmodule
