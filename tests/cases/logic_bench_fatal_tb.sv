// A bench that stops the simulator with an error after its figures.
module logic_bench_fatal_tb;
    initial begin
        $display("failures = 0");
        $display("cases = 1");
        $fatal(1, "stopped");
    end
endmodule
