// Reset testbench: every output bit must be 0 or 1 in and after reset
`timescale 1ns / 1ps

module zapthermo_sequencer_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int OUTPUT_BITS = 64;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic mode_fine = 1'b1;
    logic [1:0] average = 2'd2;
    logic cmp = 1'b0;
    logic pd = 1'b0;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    zapthermo_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .mode_fine  (mode_fine),
        .average    (average),
        .cmp        (cmp),
        .pd         (pd),
        .sel_gnd    (outputs[0]),
        .sel_vn1    (outputs[1]),
        .sel_vp3    (outputs[2]),
        .ramp_reset (outputs[3]),
        .ramp_fast  (outputs[4]),
        .ramp_fine  (outputs[5]),
        .busy       (outputs[6]),
        .done       (outputs[7]),
        .overflow   (outputs[8]),
        .d0         (outputs[26:9]),
        .dn         (outputs[44:27]),
        .dp         (outputs[62:45]),
        .power_down (outputs[63])
    );

    always #(PERIOD / 2) clk = ~clk;

    // An output bit counts once however many checks see it unknown.
    task automatic check(input string when);
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("output bit %0d is %b %s", bit_index, outputs[bit_index], when);
                unknown[bit_index] = 1'b1;
            end
        end
    endtask

    // rst_n starts unknown, so its fall to 0 is an edge for the async reset.
    initial begin
        #1;
        rst_n = 1'b0;
        #1;
        check("at once in reset");
        repeat (4) @(negedge clk);
        check("in reset");

        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("after release");

        // Through the wake count, a few cycles into the first phase, and
        // into and out of power-down
        repeat (dut.WAKE) @(negedge clk);
        check("after the wake count");
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (4) @(negedge clk);
        check("after a start");

        rst_n = 1'b0;
        pd = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
        check("in power-down");
        pd = 1'b0;
        repeat (4) @(negedge clk);
        check("after power-down");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
