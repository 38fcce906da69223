// Bench that does not compile

module bench_syntax;
    initial begin
        $display("failures = 0")
    end
endmodule
