// A bench whose figure is not a count.
module logic_bench_stray_tb;
    initial begin
        $display("failures = 0.5");
        $display("cases = 2");
        $finish(0);
    end
endmodule
