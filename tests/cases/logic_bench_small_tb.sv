// A bench with one failed case of two.
module logic_bench_small_tb;
    initial begin
        $display("FAIL tie_bit0: end code 21, expected 20");
        $display("failures = 1");
        $display("cases = 2");
        $finish(0);
    end
endmodule
