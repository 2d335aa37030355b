// Sequencer wrapper for d_cosim

// The d_cosim shim built by vlnggen reorders separate ports, so the sequencer
// is seen through one vector each way. The shim numbers a vector from its MSB,
// so the d_cosim port lists read left to right as below.
//
// | d_cosim input  | 0   | 1     | 2    | 3   | 4    | 5 to 8         | 9 to 12      |
// |----------------|-----|-------|------|-----|------|----------------|--------------|
// | control_in bit | 12  | 11    | 10   | 9   | 8    | 7 to 4         | 3 to 0       |
// | signal         | clk | rst_n | trim | dec | load | coarse_in[3:0] | fine_in[3:0] |
//
// | d_cosim output  | 0   | 1    | 2    | 3      | 4 to 7      | 8 to 11   | 12   | 13     | 14        |
// |-----------------|-----|------|------|--------|-------------|-----------|------|--------|-----------|
// | control_out bit | 14  | 13   | 12   | 11     | 10 to 7     | 6 to 3    | 2    | 1      | 0         |
// | signal          | rst | swin | flip | strobe | coarse[3:0] | fine[3:0] | done | sample | bias_fast |

module fcf_ctrl_cosim (
    input  logic [12:0] control_in,
    output logic [14:0] control_out
);

    logic       rst;
    logic       swin;
    logic       flip;
    logic       strobe;
    logic [3:0] coarse;
    logic [3:0] fine;
    logic       done;
    logic       sample;
    logic       bias_fast;

    fcf_ctrl sequencer (
        .clk       (control_in[12]),
        .rst_n     (control_in[11]),
        .trim      (control_in[10]),
        .dec       (control_in[9]),
        .load      (control_in[8]),
        .coarse_in (control_in[7:4]),
        .fine_in   (control_in[3:0]),
        .rst       (rst),
        .swin      (swin),
        .flip      (flip),
        .strobe    (strobe),
        .coarse    (coarse),
        .fine      (fine),
        .done      (done),
        .sample    (sample),
        .bias_fast (bias_fast)
    );

    assign control_out = {rst, swin, flip, strobe, coarse, fine, done, sample, bias_fast};

endmodule
