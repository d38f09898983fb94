// Conversion sequencer for the single-ramp converter. A start in idle runs
// N = 1, 4, 16 or 64 conversions of three readings (ground, vn1, vp3) and adds
// each reading into its own 18-bit sum, which the first conversion loads. A
// reading counts from the edge that releases the ramp until the synchronized
// cmp is high (K + 2 for a rise in the cycle after edge K) or the count reaches
// its limit, and odd conversions release the ramp half a period late. Only the
// state, the count and the synchronizer run on every cycle of a run, and the
// rest sits behind clock gates. A wake count of WAKE cycles follows every reset
// release and every power-down, and pd, taken only in idle or in the wake
// count, stops the whole clock tree except the pd flops themselves.

module zapthermo_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // synchronous to clk, like mode_fine and average
    input  logic        mode_fine,
    input  logic [1:0]  average,
    input  logic        cmp,
    input  logic        pd,         // asynchronous, from the power controller
    output logic        sel_gnd,
    output logic        sel_vn1,
    output logic        sel_vp3,
    output logic        ramp_reset,
    output logic        ramp_fast,
    output logic        ramp_fine,
    output logic        busy,
    output logic        done,
    output logic        overflow,
    output logic [17:0] d0,
    output logic [17:0] dn,
    output logic [17:0] dp,
    output logic        power_down
);

    // Wake count in clock cycles, at most 4095. The sequencer bench reads it
    // from here. After pd falls the reference takes up to 29.8 us to come
    // within 0.05 % (ff, 85 C), and the first ramp release comes 65 cycles
    // after the start, so 640 cycles (32 us at 20 MHz) leave 5.5 us, about
    // 1.5 time constants of its last stretch.
    localparam int WAKE = 640;

    localparam logic [11:0] SETTLE_LAST = 12'd63;
    localparam logic [11:0] WAKE_LAST   = 12'(WAKE);

    // Ground preset
    // A ground phase selects vn1 for the first 32 cycles of its reset, then
    // nothing for one cycle, then ground for the last 31. With vin hundreds of
    // millivolts above the reset ramp, the comparator leaves a Vp3 trip at
    // once, which its designed offset alone can't do in 65 cycles, so every
    // ground reading starts from the same state.
    localparam logic [11:0] PRESET_LAST = 12'd31;
    localparam logic [11:0] GROUND_AT   = 12'd32;
    localparam logic [11:0] LIMIT_FAST  = 12'd511;
    localparam logic [11:0] LIMIT_FINE  = 12'd4095;

    typedef enum logic [2:0] {
        IDLE       = 3'd0,
        GAP        = 3'd1,
        SETTLE     = 3'd2,
        RAMP       = 3'd3,
        WAKE_COUNT = 3'd4
    } state_t;

    typedef enum logic [1:0] {
        PHASE_GND = 2'd0,
        PHASE_VN1 = 2'd1,
        PHASE_VP3 = 2'd2
    } phase_t;

    // Binary codes, kept from the FSM recoding of synthesis: state codes 5 to
    // 7 restart the wake count and phase code 3 leads to PHASE_VP3, so an
    // upset register returns to the sequence (design notes).
    (* fsm_encoding = "none" *) state_t state;
    (* fsm_encoding = "none" *) phase_t phase;
    logic [11:0] count;
    logic        cmp_meta;
    logic        cmp_sync;

    logic        fine;
    logic [1:0]  average_set;
    logic [5:0]  conversion;
    logic        ramp_reset_q;
    logic        ramp_reset_half;

    logic        pd_meta;
    logic        pd_sync;

    logic        root_clk;
    logic        run_clk;
    logic        control_clk;
    logic        sum_clk;

    // Phase end
    logic [11:0] limit;
    logic [11:0] count_next;
    logic        at_limit;
    logic        phase_end;
    logic [11:0] reading;

    assign limit      = fine ? LIMIT_FINE : LIMIT_FAST;
    assign count_next = count + 12'd1;
    assign at_limit   = (state == RAMP) && !cmp_sync && (count_next == limit);
    assign phase_end  = (state == RAMP) && (cmp_sync || at_limit);
    assign reading    = at_limit ? limit : count;

    // Run length
    logic [5:0] conversion_last;
    logic       last_conversion;
    logic       first_conversion;
    logic       conversion_end;

    always_comb begin
        case (average_set)
            2'd0:    conversion_last = 6'd0;
            2'd1:    conversion_last = 6'd3;
            2'd2:    conversion_last = 6'd15;
            default: conversion_last = 6'd63;
        endcase
    end

    assign last_conversion  = (conversion == conversion_last);
    assign first_conversion = (conversion == 6'd0);
    assign conversion_end   = phase_end && (phase == PHASE_VP3);

    // Clock gate enables
    logic start_taken;
    logic release_ramp;
    logic idle_ground;
    logic preset_end;
    logic ground_select;
    logic root_enable;
    logic run_enable;
    logic control_enable;
    logic sum_enable;

    logic sleep;
    logic wake_begin;
    logic wake_end;

    assign sleep          = pd_sync && ((state == IDLE) || (state == WAKE_COUNT));
    assign wake_begin     = !pd_sync && (state == WAKE_COUNT) && (count == '0);
    assign wake_end       = !pd_sync && (state == WAKE_COUNT) && (count == WAKE_LAST);
    assign start_taken    = (state == IDLE) && start && !pd_sync;
    assign release_ramp   = (state == SETTLE) && (count == SETTLE_LAST);
    assign idle_ground    = (state == IDLE) && !sel_gnd;
    assign preset_end     = (state == SETTLE) && (phase == PHASE_GND) && (count == PRESET_LAST);
    assign ground_select  = (state == SETTLE) && (phase == PHASE_GND) && (count == GROUND_AT);
    // rst_n opens every gate. Verilator in d_cosim sees no falling edge of a
    // rst_n that starts low, so it takes the reset only from clock edges, and
    // the reset state differs from its all-zero start.
    assign run_enable     = (state != IDLE) || start || pd_sync || !rst_n;
    assign control_enable = start_taken || idle_ground || (state == GAP) || preset_end || ground_select
                            || release_ramp || phase_end || sleep || wake_begin || wake_end || !rst_n;
    assign sum_enable     = phase_end || !rst_n;

    // Power-down
    // pd_meta, pd_sync and power_down are the only flops on the free-running
    // clock. The root gate passes the edge that raises power_down, so the rest
    // takes its power-down state, and the edge that clears it, so the wake
    // count begins with busy on that edge; it blocks every edge in between.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta    <= 1'b0;
            pd_sync    <= 1'b0;
            power_down <= 1'b0;
        end else begin
            pd_meta    <= pd;
            pd_sync    <= pd_meta;
            power_down <= pd_sync && (power_down || (state == IDLE) || (state == WAKE_COUNT));
        end
    end

    assign root_enable = !(power_down && pd_sync);

    zapthermo_clock_gate #(.DRIVE(2)) root_gate (
        .clk       (clk),
        .enable    (root_enable),
        .gated_clk (root_clk)
    );

    zapthermo_clock_gate #(.DRIVE(2)) run_gate (
        .clk       (root_clk),
        .enable    (run_enable),
        .gated_clk (run_clk)
    );

    zapthermo_clock_gate #(.DRIVE(2)) control_gate (
        .clk       (root_clk),
        .enable    (control_enable),
        .gated_clk (control_clk)
    );

    zapthermo_clock_gate #(.DRIVE(4)) sum_gate (
        .clk       (root_clk),
        .enable    (sum_enable),
        .gated_clk (sum_clk)
    );

    // Comparator synchronizer
    // It stops with the run clock in idle and refills in the 65 cycles of
    // gap and reset before the first release.
    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // State and count
    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAKE_COUNT;
            count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (sleep) begin
                        state <= WAKE_COUNT;
                        count <= '0;
                    end else if (start) begin
                        state <= GAP;
                    end
                end

                // count 0 is the reset state and the state of power-down
                WAKE_COUNT: begin
                    if (sleep)
                        count <= '0;
                    else if (wake_end)
                        state <= IDLE;
                    else
                        count <= count_next;
                end

                GAP: begin
                    state <= SETTLE;
                    count <= '0;
                end

                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state <= RAMP;
                        count <= '0;
                    end else begin
                        count <= count_next;
                    end
                end

                RAMP: begin
                    if (!cmp_sync)
                        count <= count_next;
                    if (conversion_end && last_conversion)
                        state <= IDLE;
                    else if (phase_end)
                        state <= GAP;
                end

                default: begin
                    state <= WAKE_COUNT;
                    count <= '0;
                end
            endcase
        end
    end

    // Controls and status
    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= PHASE_GND;
            fine         <= 1'b0;
            average_set  <= 2'd0;
            conversion   <= '0;
            sel_gnd      <= 1'b1;
            sel_vn1      <= 1'b0;
            sel_vp3      <= 1'b0;
            ramp_reset_q <= 1'b1;
            ramp_fast    <= 1'b0;
            ramp_fine    <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            overflow     <= 1'b0;
        end else begin
            if (idle_ground)
                sel_gnd <= 1'b1;

            if (wake_begin)
                busy <= 1'b1;

            if (wake_end || sleep)
                busy <= 1'b0;

            if (start_taken) begin
                phase       <= PHASE_GND;
                fine        <= mode_fine;
                average_set <= average;
                conversion  <= '0;
                ramp_fast   <= !mode_fine;
                ramp_fine   <= mode_fine;
                busy        <= 1'b1;
                done        <= 1'b0;
                overflow    <= 1'b0;
                sel_gnd     <= 1'b0;
            end

            if (state == GAP) begin
                sel_gnd <= 1'b0;
                sel_vn1 <= (phase == PHASE_GND) || (phase == PHASE_VN1);
                sel_vp3 <= (phase == PHASE_VP3);
            end

            if (preset_end)
                sel_vn1 <= 1'b0;

            if (ground_select)
                sel_gnd <= 1'b1;

            if (release_ramp)
                ramp_reset_q <= 1'b0;

            if (phase_end) begin
                ramp_reset_q <= 1'b1;
                sel_gnd      <= 1'b0;
                sel_vn1      <= 1'b0;
                sel_vp3      <= 1'b0;
                if (at_limit)
                    overflow <= 1'b1;

                case (phase)
                    PHASE_GND: phase <= PHASE_VN1;
                    PHASE_VN1: phase <= PHASE_VP3;
                    PHASE_VP3: begin
                        phase      <= PHASE_GND;
                        conversion <= conversion + 6'd1;
                        if (last_conversion) begin
                            ramp_fast <= 1'b0;
                            ramp_fine <= 1'b0;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                        end
                    end
                    default: phase <= PHASE_VP3;
                endcase
            end
        end
    end

    // Dither
    // The half-period copy follows ramp_reset_q at the falling edge of the
    // same gated clock. In odd conversions the OR holds the reset through the
    // first half of the release cycle, and since the copy is still low when
    // ramp_reset_q rises again, the assertion is never delayed. conversion
    // changes only with ramp_reset_q high, so the output cannot glitch.
    always_ff @(negedge control_clk or negedge rst_n) begin
        if (!rst_n)
            ramp_reset_half <= 1'b1;
        else
            ramp_reset_half <= ramp_reset_q;
    end

    assign ramp_reset = ramp_reset_q || (conversion[0] && ramp_reset_half);

    // Sums
    // Both adder inputs stay at rest between phase ends: the reading is
    // forced to zero, and the sum side changes only with phase and
    // conversion, so the adder does not follow the count.
    logic [11:0] reading_operand;
    logic [17:0] sum_selected;
    logic [17:0] sum_operand;
    logic [17:0] sum_next;

    always_comb begin
        case (phase)
            PHASE_GND: sum_selected = d0;
            PHASE_VN1: sum_selected = dn;
            default:   sum_selected = dp;
        endcase
    end

    assign reading_operand = phase_end ? reading : 12'd0;
    assign sum_operand     = first_conversion ? 18'd0 : sum_selected;
    assign sum_next        = sum_operand + {6'd0, reading_operand};

    always_ff @(posedge sum_clk or negedge rst_n) begin
        if (!rst_n) begin
            d0 <= '0;
            dn <= '0;
            dp <= '0;
        end else begin
            case (phase)
                PHASE_GND: d0 <= sum_next;
                PHASE_VN1: dn <= sum_next;
                default:   dp <= sum_next;
            endcase
        end
    end

endmodule
