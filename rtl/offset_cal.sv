// Wake-up offset calibration of the modulator's first OTA.
//
// On start we assert short, which ties both input capacitors to vcm, and wait WAKE cycles for the bias and the loop
// to settle. A five-step successive-approximation search from the MSB then sets the trim: each step applies the
// trial bit, waits SETTLE cycles, counts ones over WINDOW cycles and keeps the bit when the count shows a negative
// offset. The decision threshold sits half a trim LSB above mid-window, so the residual is centred on zero, and a
// count exactly at the threshold clears the bit. Then done is asserted, short released and the code held until the
// next rising edge of start.

module offset_cal #(
    parameter int WINDOW = 8192,
    parameter int SETTLE = 16,
    parameter int WAKE   = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp_bit,
    output logic       done,
    output logic       short,
    output logic [4:0] trim
);

    // Half a trim LSB in counts: 1.3 mV x 0.5 x (0.8 / 0.6 V) x WINDOW / 2, which is 4 at 8192 and 0 at 32
    localparam int SHIFT     = (WINDOW + 1024) / 2048;
    localparam int THRESHOLD = WINDOW / 2 + SHIFT;
    localparam int WAIT_MAX  = (WAKE > SETTLE) ? WAKE : SETTLE;
    localparam int WAIT_BITS = $clog2(WAIT_MAX + 1);
    localparam int COUNT_BITS = $clog2(WINDOW + 1);

    typedef enum logic [1:0] {IDLE, WAIT, COUNT} state_t;

    logic [1:0]            reset_sync;
    logic                  reset_n;
    state_t                state;
    logic                  start_seen;
    logic [WAIT_BITS-1:0]  wait_left;
    logic [COUNT_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0] ones;
    logic [2:0]            step;
    logic [4:0]            kept;

    logic [4:0] trial;
    logic       keep;
    logic [4:0] result;

    // Reset synchroniser. rst_n clears every register at once, and its release reaches the state machine two
    // edges later, so that all of them leave reset on the same edge even when start is already high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // the last bit of a window is counted in the same cycle, so the sum includes it
    assign trial  = kept | (5'b10000 >> step);
    assign keep   = 32'(ones) + 32'(comp_bit) < THRESHOLD;
    assign result = keep ? trial : kept;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            start_seen <= 1'b0;
            wait_left  <= '0;
            cycles     <= '0;
            ones       <= '0;
            step       <= '0;
            kept       <= '0;
            trim       <= 5'b10000;
            short      <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_seen <= start;
            case (state)
                IDLE: begin
                    if (start && !start_seen) begin
                        state     <= WAIT;
                        wait_left <= WAIT_BITS'(WAKE - 1);
                        step      <= '0;
                        kept      <= '0;
                        trim      <= 5'b10000;
                        short     <= 1'b1;
                        done      <= 1'b0;
                    end
                end

                WAIT: begin
                    if (wait_left == '0) begin
                        state  <= COUNT;
                        cycles <= '0;
                        ones   <= '0;
                    end else begin
                        wait_left <= wait_left - 1'b1;
                    end
                end

                COUNT: begin
                    ones   <= ones + COUNT_BITS'(comp_bit);
                    cycles <= cycles + 1'b1;
                    if (cycles == COUNT_BITS'(WINDOW - 1)) begin
                        kept <= result;
                        if (step == 3'd4) begin
                            state <= IDLE;
                            trim  <= result;
                            short <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            state     <= WAIT;
                            wait_left <= WAIT_BITS'(SETTLE - 1);
                            step      <= step + 1'b1;
                            trim      <= result | (5'b01000 >> step);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
