// Bench whose figure is not a number

module bench_garbled;
    initial begin
        $display("checks = 2");
        $display("failures = some");
        $finish;
    end
endmodule
