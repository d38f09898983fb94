// Clock gate: the kit's latch-based cell in synthesis, a behavioural latch
// and AND in simulation. The enable is taken while clk is low, so a gated
// edge is either whole or absent.
// DRIVE picks the kit cell's strength and means nothing in simulation.
/* verilator lint_off UNUSEDPARAM */
module zapthermo_clock_gate #(
    parameter int DRIVE = 1
) (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
/* verilator lint_on UNUSEDPARAM */

`ifdef SYNTHESIS
    generate
        if (DRIVE >= 4) begin : drive_4
            sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
        end else if (DRIVE >= 2) begin : drive_2
            sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
        end else begin : drive_1
            sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
        end
    endgenerate
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk && enable_latched;
`endif

endmodule
