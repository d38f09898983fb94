// Single-vector wrapper of zapthermo_sequencer for ngspice d_cosim.
//
// d_cosim maps the bracket lists most significant bit first, so a deck uses
//   aseq [in7 in6 ... in0] [out63 out62 ... out1 out0] null seq
// which is [pd average[1] average[0] cmp mode_fine start rst_n clk] on the
// input side and power_down first, then dp[17], and sel_gnd last on the output
// side.

module zapthermo_sequencer_cosim (
    input  logic [7:0]  in,
    output logic [63:0] out
);

    zapthermo_sequencer sequencer (
        .clk        (in[0]),
        .rst_n      (in[1]),
        .start      (in[2]),
        .mode_fine  (in[3]),
        .cmp        (in[4]),
        .average    (in[6:5]),
        .pd         (in[7]),
        .sel_gnd    (out[0]),
        .sel_vn1    (out[1]),
        .sel_vp3    (out[2]),
        .ramp_reset (out[3]),
        .ramp_fast  (out[4]),
        .ramp_fine  (out[5]),
        .busy       (out[6]),
        .done       (out[7]),
        .overflow   (out[8]),
        .d0         (out[26:9]),
        .dn         (out[44:27]),
        .dp         (out[62:45]),
        .power_down (out[63])
    );

endmodule
