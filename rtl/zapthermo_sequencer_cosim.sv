// Single-vector wrapper of zapthermo_sequencer for ngspice d_cosim.
//
// d_cosim maps the bracket lists most significant bit first, so a deck uses
//   aseq [in4 in3 in2 in1 in0] [out44 out43 ... out1 out0] null seq
// which is [cmp mode_fine start rst_n clk] on the input side and dp[11]
// first, sel_gnd last on the output side.

module zapthermo_sequencer_cosim (
    input  logic [4:0]  in,
    output logic [44:0] out
);

    zapthermo_sequencer sequencer (
        .clk        (in[0]),
        .rst_n      (in[1]),
        .start      (in[2]),
        .mode_fine  (in[3]),
        .cmp        (in[4]),
        .sel_gnd    (out[0]),
        .sel_vn1    (out[1]),
        .sel_vp3    (out[2]),
        .ramp_reset (out[3]),
        .ramp_fast  (out[4]),
        .ramp_fine  (out[5]),
        .busy       (out[6]),
        .done       (out[7]),
        .overflow   (out[8]),
        .d0         (out[20:9]),
        .dn         (out[32:21]),
        .dp         (out[44:33])
    );

endmodule
