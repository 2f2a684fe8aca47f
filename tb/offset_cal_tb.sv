// Offset calibration on the real-number model, and on exact bit counts at the decision threshold.
`timescale 1ns / 1ps

package offset_cal_rules;

    // trim bit steps at the modulator input, V, as given to the model
    localparam real STEP0 = 1.2e-3, STEP1 = 2.4e-3, STEP2 = 4.8e-3, STEP3 = 9.6e-3, STEP4 = 19.2e-3;

    // One count is 1.5 V / WINDOW at the input: input over DAC gain 0.8, DAC levels of +/-0.6 V. With the
    // model's noise off a count still differs from WINDOW / 2 + WINDOW x / 1.5 V by the change of the integrator
    // states across the window; on 21 offsets from -23.7 to +23.7 mV, 12 windows each, it stayed within 1.43.
    localparam int NOISE_COUNTS = 2;

    localparam int MODEL = 0, PATTERN = 1;
    localparam int PLAIN = 0, RESTART_IN_WAKE = 1, RESTART_IN_WINDOW = 2, START_HELD = 3, RESET_IN_WAKE = 4,
                   RESET_IN_WINDOW = 5;

    function automatic int shift_counts(input int window);
        return (window + 1024) / 2048;
    endfunction

    function automatic int threshold(input int window);
        return window / 2 + shift_counts(window);
    endfunction

    function automatic real count_volts(input int window);
        return 1.5 / window;
    endfunction

    // input-referred offset left at a code
    function automatic real residual(input real offset, input int code);
        real shift;
        shift = code[4] ? 0.0 : -STEP4;
        if (code[0]) shift += STEP0;
        if (code[1]) shift += STEP1;
        if (code[2]) shift += STEP2;
        if (code[3]) shift += STEP3;
        return offset + shift;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic int nearest_code(input real offset);
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(residual(offset, code)) < magnitude(residual(offset, best))) best = code;
        return best;
    endfunction

    // Residuals that the search may leave. It keeps a trial bit while the trial's residual is under SHIFT
    // counts, give or take the count noise, so the end code's residual stays under SHIFT + NOISE_COUNTS counts
    // and the next code's, one LSB higher, reaches SHIFT - NOISE_COUNTS: -0.83 to +1.10 mV at WINDOW 8192.
    function automatic real residual_low(input int window);
        return (shift_counts(window) - NOISE_COUNTS) * count_volts(window) - STEP0;
    endfunction

    function automatic real residual_high(input int window);
        return (shift_counts(window) + NOISE_COUNTS) * count_volts(window);
    endfunction

    // trial of a search step that ends on code: the code's bits above the step's bit, and that bit
    function automatic logic [4:0] trial(input logic [4:0] code, input int step);
        return (code & (5'b11111 << (5 - step))) | (5'b10000 >> step);
    endfunction

    function automatic string scenario_name(input int scenario);
        case (scenario)
            RESTART_IN_WAKE:   return "second_start_in_wake";
            RESTART_IN_WINDOW: return "second_start_in_window";
            START_HELD:        return "start_held";
            RESET_IN_WAKE:     return "reset_in_wake";
            RESET_IN_WINDOW:   return "reset_in_window";
            default:           return "calibrate";
        endcase
    endfunction

    function automatic string pattern_name(input int id);
        case (id)
            0:       return "tie_every_step";
            1:       return "under_every_step";
            2:       return "tie_bit4";
            3:       return "tie_bit3";
            4:       return "tie_bit2";
            5:       return "tie_bit1";
            6:       return "tie_bit0";
            7:       return "under_bit4";
            8:       return "under_bit0";
            9:       return "over_bit2";
            10:      return "tie_bit0_window_2048";
            11:      return "tie_bit0_window_32";
            default: return $sformatf("pattern_%0d", id);
        endcase
    endfunction

endpackage


// One calibration, its stimulus and its checks. The bits come from the model with a fixed offset, or from a
// pattern whose count in any WINDOW cycles in a row is THRESHOLD + MARGIN + SLOPE x (trim - TARGET). With
// SHIPPED set, offset_cal keeps its own parameters and the case's WINDOW, SETTLE and WAKE are what they must be.
module calibration_case
    import offset_cal_rules::*;
#(
    parameter bit  SHIPPED  = 0,
    parameter int  SOURCE   = MODEL,
    parameter int  SCENARIO = PLAIN,
    parameter real OFFSET   = 0.0,
    parameter int  ID       = 0,
    parameter int  TARGET   = 16,
    parameter int  MARGIN   = 0,
    parameter int  SLOPE    = 7,
    parameter int  EXPECTED = 16,
    parameter int  WINDOW   = 8192,
    parameter int  SETTLE   = 16,
    parameter int  WAKE     = 128
) (
    input  logic clk,
    output logic finished,
    output logic failed
);

    // The first step's trial is on from the start edge, so its SETTLE may fall within WAKE; done is due from
    // WAKE + 5 WINDOW cycles on, and at most four cycles of registers after WAKE + 5 (SETTLE + WINDOW).
    localparam int SEARCH_MIN = WAKE + 5 * WINDOW;
    localparam int SEARCH_MAX = WAKE + 5 * (SETTLE + WINDOW) + 4;
    // Cycle, counted in falling edges from the one that raises start, at which the second step's trial is seen.
    // Each later trial and the end code with done follow one SETTLE + WINDOW apart.
    localparam int FIRST_TRIAL = 1 + WAKE + WINDOW;
    localparam int STEP_CYCLES = SETTLE + WINDOW;
    localparam int HOLD       = 1024;
    localparam int IDLE_CHECK = 256;
    localparam int MID_WINDOW = WAKE + 2 * (SETTLE + WINDOW) + WINDOW / 2;

    logic       rst_n, start, comp_bit, done, short;
    logic [4:0] trim;
    string      name, why;

    // Stop the clock of a finished case, so that its model no longer runs while the others go on
    logic case_clk;
    assign case_clk = finished ? 1'b0 : clk;

    if (SHIPPED) begin : shipped
        offset_cal calibration (
            .clk      (case_clk),
            .rst_n    (rst_n),
            .start    (start),
            .comp_bit (comp_bit),
            .done     (done),
            .short    (short),
            .trim     (trim)
        );
    end else begin : given
        offset_cal #(
            .WINDOW (WINDOW),
            .SETTLE (SETTLE),
            .WAKE   (WAKE)
        ) calibration (
            .clk      (case_clk),
            .rst_n    (rst_n),
            .start    (start),
            .comp_bit (comp_bit),
            .done     (done),
            .short    (short),
            .trim     (trim)
        );
    end

    if (SOURCE == MODEL) begin : loop
        real y1, y2;

        modulator_model #(
            .OFFSET (OFFSET),
            .STEP0  (STEP0),
            .STEP1  (STEP1),
            .STEP2  (STEP2),
            .STEP3  (STEP3),
            .STEP4  (STEP4),
            .NOISE  (1'b0),
            .SEED   (1)
        ) model (
            .clk   (case_clk),
            .vin   (0.0),
            .short (short),
            .trim  (trim),
            .q     (comp_bit),
            .y1    (y1),
            .y2    (y2)
        );
    end else begin : pattern
        longint cycle = 0;
        longint ones;

        function automatic longint ones_at(input logic [4:0] code);
            longint count;
            count = threshold(WINDOW) + MARGIN + SLOPE * (int'(code) - TARGET);
            return (count < 0) ? 0 : (count > WINDOW) ? WINDOW : count;
        endfunction

        // Spread the ones evenly with a period of WINDOW. Any WINDOW cycles in a row then hold exactly
        // ones_at(trim) of them, wherever the search's window starts.
        always @(negedge case_clk) begin
            ones     = ones_at(trim);
            comp_bit <= ((cycle + 1) * ones / WINDOW) != (cycle * ones / WINDOW);
            cycle    = cycle + 1;
        end
    end

    task automatic note(input string reason);
        if (why == "") why = reason;
        else why = {why, "; ", reason};
        failed = 1'b1;
    endtask

    task automatic check_reset_values(input string when);
        if (done !== 1'b0 || short !== 1'b0 || trim !== 5'b10000)
            note($sformatf("%s: done %b, short %b, trim %b, not the reset values", when, done, short, trim));
    endtask

    // A search that a reset ends at a point after its start, then a wait without start
    task automatic interrupted_search(input int point);
        bit flagged;
        start = 1'b1;
        repeat (8) @(negedge case_clk);
        start = 1'b0;
        repeat (point - 8) @(negedge case_clk);
        #30;
        rst_n = 1'b0;
        #1;
        check_reset_values("at the reset");
        repeat (3) @(negedge case_clk);
        rst_n = 1'b1;
        flagged = 0;
        for (int k = 0; k < IDLE_CHECK && !flagged; k++) begin
            @(negedge case_clk);
            if (done !== 1'b0 || short !== 1'b0 || trim !== 5'b10000) begin
                check_reset_values($sformatf("cycle %0d after the reset without start", k + 1));
                flagged = 1;
            end
        end
    endtask

    // A search from a start edge, with the scenario's second start, to its end code and a hold after it
    task automatic judged_search();
        int         k, last_edge, second_edge, seen_count, expected_count, due;
        int         seen_cycle [8];
        logic [4:0] seen [8];
        logic [4:0] expected [8];
        logic [4:0] code, expected_code;
        bit         short_flagged, hold_flagged;
        real        left, low, high;
        int         ideal;

        // A second start edge within a search may restart it or go unheeded. Either way the search must end
        // on a right code within one search of the last edge.
        case (SCENARIO)
            RESTART_IN_WAKE:   second_edge = WAKE / 2;
            RESTART_IN_WINDOW: second_edge = MID_WINDOW;
            default:           second_edge = -1;
        endcase

        start         = 1'b1;
        k             = 0;
        last_edge     = 0;
        seen_count    = 1;
        seen[0]       = trim;
        seen_cycle[0] = 0;
        short_flagged = 0;
        while (k < last_edge + SEARCH_MAX) begin
            @(negedge case_clk);
            k++;
            if (SCENARIO != START_HELD && (k == 8 || (second_edge > 0 && k == second_edge + 8))) start = 1'b0;
            if (k == second_edge) begin
                start     = 1'b1;
                last_edge = k;
            end
            if (done === 1'b1) break;
            if (k >= 2 && short !== 1'b1 && !short_flagged) begin
                note($sformatf("short %b at cycle %0d of the search", short, k));
                short_flagged = 1;
            end
            if (trim !== seen[seen_count - 1] && seen_count < 8) begin
                seen[seen_count]       = trim;
                seen_cycle[seen_count] = k;
                seen_count++;
            end
        end

        if (done !== 1'b1) begin
            note($sformatf("no done within %0d cycles of the last start edge", SEARCH_MAX));
            return;
        end
        if (k < SEARCH_MIN)
            note($sformatf("done after %0d cycles, a search takes at least %0d", k, SEARCH_MIN));
        if (short !== 1'b0)
            note($sformatf("short %b with done", short));
        code = trim;
        if (code !== seen[seen_count - 1] && seen_count < 8) begin
            seen[seen_count]       = code;
            seen_cycle[seen_count] = k;
            seen_count++;
        end
        if ($isunknown(code)) begin
            note($sformatf("end code %b", code));
            return;
        end

        // end code against the rule
        if (SOURCE == PATTERN) begin
            expected_code = EXPECTED;
            if (code != expected_code)
                note($sformatf("end code %0d, expected %0d", code, expected_code));
        end else begin
            ideal = nearest_code(OFFSET);
            left  = residual(OFFSET, code);
            low   = residual_low(WINDOW);
            high  = residual_high(WINDOW);
            expected_code = code;
            if (magnitude(residual(OFFSET, ideal)) > STEP0 / 2.0 + 1.0e-9) begin
                // beyond the trim span the search must end on the end code
                if (code != ideal)
                    note($sformatf("end code %0d, expected the end code %0d beyond the span", code, ideal));
            end else if (left < low || left >= high) begin
                note($sformatf("end code %0d leaves %.3f mV, outside %.3f to %.3f mV (nearest code %0d)",
                               code, left * 1.0e3, low * 1.0e3, high * 1.0e3, ideal));
            end else if (code != ideal && (int'(code) - ideal > 1 || ideal - int'(code) > 1)) begin
                note($sformatf("end code %0d, nearest code %0d", code, ideal));
            end
        end

        // Trims applied after one start edge: a trial for each step, then the end code. The first trial is the
        // reset value and each later one differs from the one before, so the nth change is the trial of step n.
        if (SCENARIO == PLAIN || SCENARIO == START_HELD || SCENARIO == RESET_IN_WAKE ||
            SCENARIO == RESET_IN_WINDOW) begin
            due = FIRST_TRIAL + 4 * STEP_CYCLES;
            if (k != due)
                note($sformatf("done at cycle %0d, due at %0d", k, due));
            for (int index = 1; index < seen_count && index <= 4; index++) begin
                due = FIRST_TRIAL + (index - 1) * STEP_CYCLES;
                if (seen_cycle[index] != due) begin
                    note($sformatf("step %0d trial applied at cycle %0d, due at %0d", index, seen_cycle[index],
                                   due));
                    break;
                end
            end

            expected_count = 0;
            for (int step = 0; step <= 5; step++) begin
                logic [4:0] value;
                value = (step < 5) ? trial(expected_code, step) : expected_code;
                if (expected_count == 0 || expected[expected_count - 1] != value) begin
                    expected[expected_count] = value;
                    expected_count++;
                end
            end
            if (seen_count != expected_count) begin
                note($sformatf("%0d trims applied, expected %0d", seen_count, expected_count));
            end else begin
                for (int index = 0; index < seen_count; index++)
                    if (seen[index] !== expected[index]) begin
                        note($sformatf("trim %0d applied is %0d, expected %0d", index, seen[index],
                                       expected[index]));
                        break;
                    end
            end
        end

        // code held while start stays where it is
        hold_flagged = 0;
        for (int cycle = 1; cycle <= HOLD && !hold_flagged; cycle++) begin
            @(negedge case_clk);
            if (done !== 1'b1 || short !== 1'b0 || trim !== code) begin
                note($sformatf("cycle %0d after done: done %b, short %b, trim %0d", cycle, done, short, trim));
                hold_flagged = 1;
            end
        end
    endtask

    initial begin
        finished = 1'b0;
        failed   = 1'b0;
        why      = "";
        if (SOURCE == PATTERN) name = pattern_name(ID);
        else name = $sformatf("%s_%+.2fmV", scenario_name(SCENARIO), OFFSET * 1.0e3);
        if (SHIPPED) name = {"shipped_", name};

        rst_n = 1'b0;
        start = 1'b0;
        repeat (4) @(negedge case_clk);
        rst_n = 1'b1;
        repeat (4) @(negedge case_clk);
        case (SCENARIO)
            RESET_IN_WAKE:   interrupted_search(WAKE / 2);
            RESET_IN_WINDOW: interrupted_search(MID_WINDOW);
            default: ;
        endcase
        judged_search();
        start = 1'b0;

        if ($test$plusargs("verbose"))
            $display("case %s: end code %0d, residual %.3f mV", name, trim,
                     (SOURCE == MODEL) ? residual(OFFSET, trim) * 1.0e3 : 0.0);
        if (failed) $display("FAIL %s: %s", name, why);
        finished = 1'b1;
    end

endmodule


// Start held high through a reset release a little before or after a rising edge. The release must reach the
// state machine through the two synchroniser flops, so short rises on the third rising edge after the release.
module release_case #(
    parameter real OFFSET = 0.05
) (
    input  logic clk,
    output logic finished,
    output logic failed
);

    localparam int EDGES = 8;

    logic       rst_n, start, comp_bit, done, short;
    logic [4:0] trim;
    string      name, side, why;

    offset_cal calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .comp_bit (comp_bit),
        .done     (done),
        .short    (short),
        .trim     (trim)
    );

    initial begin
        finished = 1'b0;
        failed   = 1'b0;
        why      = "";
        if (OFFSET < 0.0) side = "before";
        else side = "after";
        name     = $sformatf("release_%0.2fns_%s_edge", (OFFSET < 0.0) ? -OFFSET : OFFSET, side);
        rst_n    = 1'b0;
        start    = 1'b1;
        comp_bit = 1'b0;

        repeat (4) @(posedge clk);
        if (OFFSET < 0.0) begin
            @(negedge clk);
            #(100.0 + OFFSET);
        end else begin
            #(OFFSET);
        end
        rst_n = 1'b1;

        for (int edge_count = 1; edge_count <= EDGES && why == ""; edge_count++) begin
            @(posedge clk);
            #1;
            if (short !== (edge_count >= 3))
                why = $sformatf("short %b after rising edge %0d from the release", short, edge_count);
            else if (done !== 1'b0 || trim !== 5'b10000)
                why = $sformatf("done %b, trim %b after rising edge %0d from the release", done, trim, edge_count);
        end

        if (why != "") begin
            failed = 1'b1;
            $display("FAIL %s: %s", name, why);
        end
        finished = 1'b1;
    end

endmodule


module offset_cal_tb;

    import offset_cal_rules::*;

    localparam int SWEEP    = 21;
    localparam int SPECIAL  = 5;
    localparam int PATTERNS = 12;
    localparam int PRODUCT  = 3;
    localparam int CASES    = SWEEP + SPECIAL + PATTERNS + PRODUCT;
    localparam int LIMIT    = 100000;

    logic clk = 1'b0;
    logic finished [CASES];
    logic failed   [CASES];
    int   failures, count;

    always #100 clk = ~clk;

    // -25 to +25 mV in 2.5 mV steps, which fall at 12 places across a trim LSB
    for (genvar k = 0; k < SWEEP; k++) begin : sweep
        calibration_case #(
            .OFFSET ((k - SWEEP / 2) * 2.5e-3)
        ) run (
            .clk      (clk),
            .finished (finished[k]),
            .failed   (failed[k])
        );
    end

    calibration_case #(.SCENARIO(RESTART_IN_WAKE), .OFFSET(7.3e-3))
        second_start_in_wake (.clk(clk), .finished(finished[SWEEP]), .failed(failed[SWEEP]));
    calibration_case #(.SCENARIO(RESTART_IN_WINDOW), .OFFSET(-11.1e-3))
        second_start_in_window (.clk(clk), .finished(finished[SWEEP + 1]), .failed(failed[SWEEP + 1]));
    calibration_case #(.SCENARIO(START_HELD), .OFFSET(16.9e-3))
        start_held (.clk(clk), .finished(finished[SWEEP + 2]), .failed(failed[SWEEP + 2]));
    calibration_case #(.SCENARIO(RESET_IN_WAKE), .OFFSET(-4.4e-3))
        reset_in_wake (.clk(clk), .finished(finished[SWEEP + 3]), .failed(failed[SWEEP + 3]));
    calibration_case #(.SCENARIO(RESET_IN_WINDOW), .OFFSET(2.3e-3))
        reset_in_window (.clk(clk), .finished(finished[SWEEP + 4]), .failed(failed[SWEEP + 4]));

    // Exact counts at the threshold. With 7 counts a code and the tie at TARGET, the search clears the
    // tied trial and keeps every other one below TARGET, so it ends one under TARGET; a count one under
    // the threshold keeps TARGET itself.
    localparam int BASE = SWEEP + SPECIAL;
    calibration_case #(.SOURCE(PATTERN), .ID(0), .SLOPE(0), .EXPECTED(0))
        tie_every_step (.clk(clk), .finished(finished[BASE]), .failed(failed[BASE]));
    calibration_case #(.SOURCE(PATTERN), .ID(1), .MARGIN(-1), .SLOPE(0), .EXPECTED(31))
        under_every_step (.clk(clk), .finished(finished[BASE + 1]), .failed(failed[BASE + 1]));
    calibration_case #(.SOURCE(PATTERN), .ID(2), .TARGET(16), .EXPECTED(15))
        tie_bit4 (.clk(clk), .finished(finished[BASE + 2]), .failed(failed[BASE + 2]));
    calibration_case #(.SOURCE(PATTERN), .ID(3), .TARGET(24), .EXPECTED(23))
        tie_bit3 (.clk(clk), .finished(finished[BASE + 3]), .failed(failed[BASE + 3]));
    calibration_case #(.SOURCE(PATTERN), .ID(4), .TARGET(20), .EXPECTED(19))
        tie_bit2 (.clk(clk), .finished(finished[BASE + 4]), .failed(failed[BASE + 4]));
    calibration_case #(.SOURCE(PATTERN), .ID(5), .TARGET(10), .EXPECTED(9))
        tie_bit1 (.clk(clk), .finished(finished[BASE + 5]), .failed(failed[BASE + 5]));
    calibration_case #(.SOURCE(PATTERN), .ID(6), .TARGET(21), .EXPECTED(20))
        tie_bit0 (.clk(clk), .finished(finished[BASE + 6]), .failed(failed[BASE + 6]));
    calibration_case #(.SOURCE(PATTERN), .ID(7), .TARGET(16), .MARGIN(-1), .EXPECTED(16))
        under_bit4 (.clk(clk), .finished(finished[BASE + 7]), .failed(failed[BASE + 7]));
    calibration_case #(.SOURCE(PATTERN), .ID(8), .TARGET(21), .MARGIN(-1), .EXPECTED(21))
        under_bit0 (.clk(clk), .finished(finished[BASE + 8]), .failed(failed[BASE + 8]));
    calibration_case #(.SOURCE(PATTERN), .ID(9), .TARGET(20), .MARGIN(1), .EXPECTED(19))
        over_bit2 (.clk(clk), .finished(finished[BASE + 9]), .failed(failed[BASE + 9]));
    // threshold 1025 and 16: SHIFT is 1 at 2048 and 0 at 32
    calibration_case #(.SOURCE(PATTERN), .ID(10), .TARGET(21), .EXPECTED(20), .WINDOW(2048))
        tie_bit0_window_2048 (.clk(clk), .finished(finished[BASE + 10]), .failed(failed[BASE + 10]));
    calibration_case #(.SOURCE(PATTERN), .ID(11), .TARGET(21), .EXPECTED(20), .WINDOW(32))
        tie_bit0_window_32 (.clk(clk), .finished(finished[BASE + 11]), .failed(failed[BASE + 11]));

    // offset_cal with its own parameters, and its reset released next to a clock edge
    localparam int SHIPPED = BASE + PATTERNS;
    calibration_case #(.SHIPPED(1), .OFFSET(6.2e-3), .WINDOW(8192), .SETTLE(16), .WAKE(128))
        shipped_parameters (.clk(clk), .finished(finished[SHIPPED]), .failed(failed[SHIPPED]));
    release_case #(.OFFSET(-0.05))
        release_before_edge (.clk(clk), .finished(finished[SHIPPED + 1]), .failed(failed[SHIPPED + 1]));
    release_case #(.OFFSET(0.05))
        release_after_edge (.clk(clk), .finished(finished[SHIPPED + 2]), .failed(failed[SHIPPED + 2]));

    initial begin
        int cycle, waiting;
        cycle = 0;
        do begin
            repeat (1024) @(negedge clk);
            cycle += 1024;
            waiting = 0;
            for (int index = 0; index < CASES; index++)
                if (finished[index] !== 1'b1) waiting++;
        end while (waiting > 0 && cycle < LIMIT);

        failures = 0;
        for (int index = 0; index < CASES; index++) begin
            if (finished[index] !== 1'b1) begin
                $display("FAIL case %0d: not finished within %0d cycles", index, LIMIT);
                failures++;
            end else if (failed[index] !== 1'b0) begin
                failures++;
            end
        end
        $display("failures = %0d", failures);
        $display("cases = %0d", CASES);
        $finish(0);
    end

endmodule
