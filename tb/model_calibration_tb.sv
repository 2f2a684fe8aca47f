// Wake-up calibration on the model: the product's offset_cal sets the trim from the model's bits.
`timescale 1ns / 1ps

module model_calibration_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       q, done, short;
    logic [4:0] trim;
    real        y1, y2;
    int         limit, cycles, trace;
    string      trace_name;

    modulator_model #(
`include "model_parameters.svh"
    ) model (
        .clk   (clk),
        .vin   (0.0),
        .short (short),
        .trim  (trim),
        .q     (q),
        .y1    (y1),
        .y2    (y2)
    );

    offset_cal calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .comp_bit (q),
        .done     (done),
        .short    (short),
        .trim     (trim)
    );

    always #100 clk = ~clk;

    initial begin
        if (!$value$plusargs("limit=%d", limit)) begin
            $display("FATAL: needs +limit");
            $finish;
        end
        // optional trace, one line a cycle
        trace = 0;
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace = $fopen(trace_name, "w");
            if (trace == 0) begin
                $display("FATAL: cannot write %s", trace_name);
                $finish;
            end
        end
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b1;

        // cycles from the first rising edge that sees start to the one that asserts done
        cycles = 0;
        do begin
            @(posedge clk);
            #1;
            cycles++;
            if (trace != 0) $fwrite(trace, "%0d %0d %0d %0d\n", cycles, short, trim, done);
        end while (!done && cycles < limit);
        if (!done) begin
            $display("FATAL: no done within %0d cycles", limit);
            $finish;
        end

        if (trace != 0) $fclose(trace);
        $display("code = %0d", trim);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
