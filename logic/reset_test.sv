// Reset test of fcf_ctrl

module reset_test;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic       trim, dec, load;
    logic [3:0] coarse_in, fine_in;
    logic       rst, swin, flip, strobe, done, sample, bias_fast;
    logic [3:0] coarse, fine;

    fcf_ctrl dut (.*);

    localparam int OUTPUT_BITS = 15;
    logic [OUTPUT_BITS-1:0] outputs;
    assign outputs = {rst, swin, flip, strobe, coarse, fine, done, sample, bias_fast};

    function automatic string output_name(input int index);
        case (index)
            0:            return "bias_fast";
            1:            return "sample";
            2:            return "done";
            3, 4, 5, 6:   return $sformatf("fine[%0d]", index - 3);
            7, 8, 9, 10:  return $sformatf("coarse[%0d]", index - 7);
            11:           return "strobe";
            12:           return "flip";
            13:           return "swin";
            default:      return "rst";
        endcase
    endfunction

    // Release offsets against the rising edge, ns
    real release_offsets [] = '{-0.05, -0.01, 0.0, 0.01, 0.05, 2.5, -2.5};

    int   checks = 0;
    int   cycle = 0;
    logic reported [OUTPUT_BITS];

    always #5 if (clock_on) clk = ~clk;

    // Count cycles for the decision pattern
    always @(posedge clk) cycle <= cycle + 1;

    // Report each unknown output bit once
    task automatic check(input string phase);
        checks++;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if ($isunknown(outputs[bit_index]) && !reported[bit_index]) begin
                reported[bit_index] = 1'b1;
                $display("unknown %s at %0d ns in %s", output_name(bit_index), $time, phase);
            end
    endtask

    task automatic unknown_inputs();
        trim      = 1'bx;
        dec       = 1'bx;
        load      = 1'bx;
        coarse_in = 4'bx;
        fine_in   = 4'bx;
    endtask

    task automatic check_cycles(input int count, input string phase);
        repeat (count) begin
            @(negedge clk);
            check(phase);
        end
    endtask

    // Defined inputs at a falling edge, then rst_n released offset ns from the next rising edge
    task automatic release_with(input logic trim_value, input logic load_value, input real offset = -5.0);
        @(negedge clk);
        trim      = trim_value;
        load      = load_value;
        dec       = 1'b0;
        coarse_in = 4'b0110;
        fine_in   = 4'b1001;
        #(5.0 + offset);
        rst_n     = 1'b1;
    endtask

    // Release near a rising edge, which the synchroniser holds off for two edges
    task automatic release_near_edge(input real offset);
        string phase;
        int    high_edges;
        phase = $sformatf("release %0d ps from an edge", $rtoi(offset * 1000.0));
        release_with(1'b0, 1'b0, offset);
        high_edges = 0;
        repeat (4) begin
            @(negedge clk);
            check(phase);
            if (bias_fast === 1'b1) high_edges++;
        end
        if (high_edges < 2)
            $display("early release at %0d ns in %s", $time, phase);
        check_cycles(30, phase);
        reset_mid_cycle({phase, ", reset again"});
    endtask

    // Decisions keep changing while the trim runs
    always @(negedge clk) if (rst_n === 1'b1) dec <= cycle[0] ^ cycle[2];

    // Pull rst_n low mid-cycle with the inputs unknown
    task automatic reset_mid_cycle(input string phase);
        @(posedge clk);
        #3;
        unknown_inputs();
        rst_n = 1'b0;
        #1;
        check({phase, ", at once"});
        check_cycles(5, phase);
    endtask

    initial begin
        foreach (reported[index]) reported[index] = 1'b0;

        // Power-up: rst_n low and inputs unknown, clock stopped, then running
        unknown_inputs();
        #1;
        rst_n = 1'b0;
        #2;
        check("reset before the first clock");
        #5;
        clock_on = 1'b1;
        check_cycles(10, "reset with the clock running");

        // Trim after release
        release_with(1'b1, 1'b0);
        check_cycles(130, "trim");

        // Code load after a reset in the frames
        reset_mid_cycle("reset after the trim");
        release_with(1'b0, 1'b1);
        check_cycles(50, "load");

        // Frames with codes 0 after a reset
        reset_mid_cycle("reset after the load");
        release_with(1'b0, 1'b0);
        check_cycles(50, "frames");
        reset_mid_cycle("reset after the frames");

        // Releases off the clock grid
        foreach (release_offsets[index])
            release_near_edge(release_offsets[index]);

        $display("checked %0d", checks);
        $display("reset test done");
        $finish;
    end

endmodule
