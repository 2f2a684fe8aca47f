// Unknown outputs of offset_cal after reset: start low or high at the release, a release next to a clock edge,
// comparator bit unknown before start.
`timescale 1ns / 1ps

module offset_cal_reset_tb;

    localparam int WINDOW      = 8192;
    localparam int SETTLE      = 16;
    localparam int WAKE        = 128;
    localparam int FIRST       = 256;
    localparam int SEARCH_MAX  = WAKE + 5 * (SETTLE + WINDOW) + 4;
    localparam int SCENARIOS   = 6;
    localparam int PRINT_LIMIT = 20;

    // release of the last three scenarios against a rising edge, ns
    localparam real NEAR = 0.05;

    logic clk = 1'b0;
    always #100 clk = ~clk;

    // start low at the release, start high at the release, reset low from time zero, and start high with the
    // release just before, at and just after a rising edge
    logic       rst_n [SCENARIOS];
    logic       start [SCENARIOS];
    logic       comp_bit [SCENARIOS];
    logic       done [SCENARIOS];
    logic       short [SCENARIOS];
    logic [4:0] trim [SCENARIOS];
    bit         ended [SCENARIOS];

    int checks = 0;
    int unknowns = 0;

    // offset_cal keeps its own parameters, the product's
    for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
        offset_cal calibration (
            .clk      (clk),
            .rst_n    (rst_n[index]),
            .start    (start[index]),
            .comp_bit (comp_bit[index]),
            .done     (done[index]),
            .short    (short[index]),
            .trim     (trim[index])
        );
    end

    function automatic string scenario_name(input int index);
        case (index)
            0:       return "start_low";
            1:       return "start_high";
            2:       return "reset_from_time_zero";
            3:       return "release_before_edge";
            4:       return "release_at_edge";
            default: return "release_after_edge";
        endcase
    endfunction

    task automatic check(input int index);
        checks++;
        // Judge each output on its own: Icarus 13 reports a concatenation of array elements under a variable
        // index as unknown even when every bit is known.
        if ($isunknown(done[index]) || $isunknown(short[index]) || $isunknown(trim[index])) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("unknown in %s at %0d ns: done %b, short %b, trim %b", scenario_name(index), $time,
                         done[index], short[index], trim[index]);
        end
    endtask

    // both edges of each cycle, just after them
    task automatic check_cycles(input int index, input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1 check(index);
            @(negedge clk);
            #1 check(index);
        end
    endtask

    // the comparator bit toggles from the first start on
    task automatic toggle_bit(input int index);
        forever @(negedge clk) comp_bit[index] <= ~comp_bit[index];
    endtask

    task automatic finish_search(input int index);
        int cycles;
        cycles = 0;
        while (done[index] !== 1'b1 && cycles < SEARCH_MAX) begin
            @(negedge clk);
            cycles++;
        end
        #1 check(index);
        check_cycles(index, 16);
    endtask

    // Start high through a release at offset ns from a rising edge. The comparator bit is known from the release
    // on, as the latch has decided by then.
    task automatic release_near_edge(input int index, input real offset);
        rst_n[index]    = 1'bx;
        start[index]    = 1'b1;
        comp_bit[index] = 1'bx;
        #30 rst_n[index] = 1'b0;
        #1 check(index);
        check_cycles(index, 4);
        if (offset < 0.0) begin
            @(negedge clk);
            #(100.0 + offset);
        end else begin
            @(posedge clk);
            if (offset > 0.0) #(offset);
        end
        rst_n[index]    = 1'b1;
        comp_bit[index] = 1'b0;
        fork
            toggle_bit(index);
        join_none
        check_cycles(index, FIRST);
        finish_search(index);
        ended[index] = 1'b1;
    endtask

    // Reset asserted between edges before the first clock edge, released with start low, and the comparator
    // bit unknown until the start edge
    initial begin
        rst_n[0]    = 1'bx;
        start[0]    = 1'b0;
        comp_bit[0] = 1'bx;
        #30 rst_n[0] = 1'b0;
        #1 check(0);
        check_cycles(0, 4);
        @(negedge clk);
        rst_n[0] = 1'b1;
        #1 check(0);
        check_cycles(0, FIRST);
        @(negedge clk);
        start[0]    = 1'b1;
        comp_bit[0] = 1'b0;
        fork
            toggle_bit(0);
        join_none
        #1 check(0);
        check_cycles(0, FIRST);
        finish_search(0);
        ended[0] = 1'b1;
    end

    // start already high when reset is released; the comparator bit is known from the release on
    initial begin
        rst_n[1]    = 1'bx;
        start[1]    = 1'b1;
        comp_bit[1] = 1'bx;
        #30 rst_n[1] = 1'b0;
        #1 check(1);
        check_cycles(1, 4);
        @(negedge clk);
        rst_n[1]    = 1'b1;
        comp_bit[1] = 1'b0;
        fork
            toggle_bit(1);
        join_none
        #1 check(1);
        check_cycles(1, FIRST);
        finish_search(1);
        ended[1] = 1'b1;
    end

    // Reset low from time zero with no edge on it, so only the clock can clear the flops. The outputs are
    // judged from the first rising edge on.
    initial begin
        rst_n[2]    = 1'b0;
        start[2]    = 1'b0;
        comp_bit[2] = 1'bx;
        @(posedge clk);
        #1 check(2);
        check_cycles(2, 4);
        @(negedge clk);
        rst_n[2] = 1'b1;
        #1 check(2);
        check_cycles(2, FIRST);
        ended[2] = 1'b1;
    end

    initial release_near_edge(3, -NEAR);
    initial release_near_edge(4, 0.0);
    initial release_near_edge(5, NEAR);

    initial begin
        wait (ended[0] && ended[1] && ended[2] && ended[3] && ended[4] && ended[5]);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish(0);
    end

endmodule
