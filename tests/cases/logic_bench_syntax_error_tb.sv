// A bench that does not compile: the module is not closed.
module logic_bench_syntax_error_tb;
    initial $display("failures = 0");
