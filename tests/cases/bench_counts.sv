// Bench with three failed checks out of five

module bench_counts;
    initial begin
        $display("bench_counts: five checks");
        $display("checks = 5");
        $display("failures = 3");
        $finish;
    end
endmodule
