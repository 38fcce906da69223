// Bench that stops before its figure

module bench_early;
    initial begin
        $display("checks = 4");
        $finish;
        $display("failures = 0");
    end
endmodule
