// Flip capacitor filter sequencer and trim

module fcf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       dec,
    input  logic       load,
    input  logic [3:0] coarse_in,
    input  logic [3:0] fine_in,
    output logic       rst,
    output logic       swin,
    output logic       flip,
    output logic       strobe,
    output logic [3:0] coarse,
    output logic [3:0] fine,
    output logic       done,
    output logic       sample,
    output logic       bias_fast
);

    typedef enum logic [2:0] {
        START,
        RESET,
        WINDOW1,
        FLATTOP,
        WINDOW2,
        SETTLE,
        HOLD
    } phase_t;

    // Phase lengths in cycles, less one
    localparam logic [3:0] RESET_LAST         = 4'd3;
    localparam logic [3:0] WINDOW_LAST        = 4'd4;
    localparam logic [3:0] COARSE_WINDOW_LAST = 4'd3;
    localparam logic [3:0] FINE_WINDOW_LAST   = 4'd9;
    localparam logic [3:0] FLATTOP_LAST       = 4'd2;
    localparam logic [3:0] SETTLE_LAST        = 4'd4;
    localparam logic [3:0] HOLD_LAST          = 4'd1;

    phase_t     phase;
    logic [3:0] remaining;
    logic       trimming;
    logic [2:0] step;

    // Bit under test in the current trim step
    logic [3:0] step_bit;
    assign step_bit = 4'b1000 >> step[1:0];

    // Codes after the decision, with dec = 0 clearing the bit
    logic [3:0] coarse_decided;
    logic [3:0] fine_decided;
    assign coarse_decided = dec ? coarse : coarse & ~step_bit;
    assign fine_decided   = dec ? fine : fine & ~step_bit;

    // Reset synchroniser
    // rst_n comes from the camera's own control, off this clock. It is asserted
    // at once and released to the rest of the logic two edges later, so that no
    // flop sees its reset removed near an edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Bias line filter bypassed while the logic is held in reset
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            bias_fast <= 1'b1;
        else
            bias_fast <= 1'b0;
    end

    // Set each output on the edge that enters its cycle. Every output is
    // then a flop, so the analog switches never see a glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= START;
            remaining <= '0;
            trimming  <= 1'b0;
            step      <= '0;
            rst       <= 1'b1;
            swin      <= 1'b0;
            flip      <= 1'b0;
            strobe    <= 1'b0;
            sample    <= 1'b0;
            done      <= 1'b0;
            coarse    <= '0;
            fine      <= '0;
        end else if (remaining != '0) begin
            remaining <= remaining - 4'd1;

            // Step outputs inside a phase
            case (phase)
                RESET:   flip   <= 1'b0;
                FLATTOP: flip   <= 1'b1;
                SETTLE:  sample <= (remaining == 4'd1);
                HOLD:    strobe <= (remaining == 4'd1);
                default: ;
            endcase
        end else begin
            strobe <= 1'b0;
            sample <= 1'b0;

            case (phase)
                // Choose trim, code load or frames once after reset
                START: begin
                    phase     <= RESET;
                    remaining <= RESET_LAST;
                    if (trim) begin
                        trimming <= 1'b1;
                        coarse   <= 4'b1000;
                        fine     <= 4'b0001;
                    end else if (load) begin
                        coarse <= coarse_in;
                        fine   <= fine_in;
                        done   <= 1'b1;
                    end
                end

                // Open the first window, or the trim window
                // Until a trim has finished or codes are loaded, nothing is sunk, so the
                // windows stay closed and the sensor current goes on to vdump.
                RESET: begin
                    phase <= WINDOW1;
                    rst   <= 1'b0;
                    swin  <= trimming | done;
                    if (!trimming)
                        remaining <= WINDOW_LAST;
                    else if (!step[2])
                        remaining <= COARSE_WINDOW_LAST;
                    else
                        remaining <= FINE_WINDOW_LAST;
                end

                // Close the window
                WINDOW1: begin
                    swin <= 1'b0;
                    if (trimming) begin
                        phase     <= HOLD;
                        remaining <= HOLD_LAST;
                    end else begin
                        phase     <= FLATTOP;
                        remaining <= FLATTOP_LAST;
                    end
                end

                FLATTOP: begin
                    phase     <= WINDOW2;
                    remaining <= WINDOW_LAST;
                    swin      <= done;
                end

                WINDOW2: begin
                    phase     <= SETTLE;
                    remaining <= SETTLE_LAST;
                    swin      <= 1'b0;
                end

                // Start the next frame with flip still high, so that Cf is
                // shorted before it is flipped back
                SETTLE: begin
                    phase     <= RESET;
                    remaining <= RESET_LAST;
                    rst       <= 1'b1;
                end

                // Keep or clear the bit under test, then try the next one
                HOLD: begin
                    phase     <= RESET;
                    remaining <= RESET_LAST;
                    rst       <= 1'b1;
                    step      <= step + 3'd1;
                    if (!step[2]) begin
                        coarse <= coarse_decided | (step_bit >> 1);
                        if (step[1:0] == 2'd3)
                            fine <= 4'b1000;
                    end else begin
                        fine <= fine_decided | (step_bit >> 1);
                        if (step[1:0] == 2'd3) begin
                            trimming <= 1'b0;
                            done     <= 1'b1;
                        end
                    end
                end

                default: begin
                    phase     <= RESET;
                    remaining <= RESET_LAST;
                    rst       <= 1'b1;
                end
            endcase
        end
    end

endmodule
