// Model conversion: a tone or a dc input with the trim held at 5'b10000, bits written one a line.
`timescale 1ns / 1ps

module model_conversion_tb;

    localparam real PI    = 3.14159265358979;
    localparam real F_CLK = 5.0e6;

    logic clk = 1'b0;
    real  vin = 0.0;
    logic q;
    real  y1, y2;

    int    cycles, skip, file, ones;
    real   amplitude, frequency, dc, y1_peak, y2_peak;
    string bits_name;

    modulator_model #(
`include "model_parameters.svh"
    ) model (
        .clk   (clk),
        .vin   (vin),
        .short (1'b0),
        .trim  (5'b10000),
        .q     (q),
        .y1    (y1),
        .y2    (y2)
    );

    // clk high stands for p2: the model updates on its fall
    always #100 clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("skip=%d", skip)
            || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
            || !$value$plusargs("dc=%f", dc) || !$value$plusargs("bits=%s", bits_name)) begin
            $display("FATAL: needs +cycles +skip +amplitude +frequency +dc +bits");
            $finish;
        end
        file = $fopen(bits_name, "w");
        if (file == 0) begin
            $display("FATAL: cannot write %s", bits_name);
            $finish;
        end

        ones    = 0;
        y1_peak = 0.0;
        y2_peak = 0.0;
        for (int n = 0; n < skip + cycles; n++) begin
            @(posedge clk);
            vin = dc + amplitude * $sin(2.0 * PI * frequency * n / F_CLK);
            @(negedge clk);
            #1;
            if (n >= skip) begin
                $fwrite(file, "%0d\n", q);
                ones += q;
                if (y1 > y1_peak || -y1 > y1_peak) y1_peak = (y1 > 0.0) ? y1 : -y1;
                if (y2 > y2_peak || -y2 > y2_peak) y2_peak = (y2 > 0.0) ? y2 : -y2;
            end
        end
        $fclose(file);

        $display("density = %.6f", ones / real'(cycles));
        $display("y1_peak_v = %.5f", y1_peak);
        $display("y2_peak_v = %.5f", y2_peak);
        $finish;
    end

endmodule
