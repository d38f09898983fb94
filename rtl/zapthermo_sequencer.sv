// Conversion sequencer for the single-ramp converter.
//
// A start level seen at a clk edge in idle runs three phases (ground, vn1,
// vp3), each of which leaves one cycle with no input selected, holds the ramp
// in reset for 64 cycles with its input selected, then releases the ramp and
// counts cycles until the synchronized cmp is high. The count stops at its
// limit (511 fast, 4095 fine) and sets overflow, so a code equal to the limit
// is always an overflow. With edge 0 the clk edge that releases ramp_reset, a
// cmp rising within the cycle after edge N gives the code N + 2 (one cycle in
// the synchronizer, one in the compare), and a cmp already high at edge -1
// gives 0.
//
// In idle the ground input stays selected, from the first clk edge after
// reset or one edge after the vp3 select falls, so the comparator input never
// floats between conversions and the comparator waits in the state of the
// ground reading. The ground phase then keeps its select through its gap.

module zapthermo_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // synchronous to clk, like mode_fine
    input  logic        mode_fine,
    input  logic        cmp,
    output logic        sel_gnd,
    output logic        sel_vn1,
    output logic        sel_vp3,
    output logic        ramp_reset,
    output logic        ramp_fast,
    output logic        ramp_fine,
    output logic        busy,
    output logic        done,
    output logic        overflow,
    output logic [11:0] d0,
    output logic [11:0] dn,
    output logic [11:0] dp
);

    localparam logic [11:0] SETTLE_LAST = 12'd63;
    localparam logic [11:0] LIMIT_FAST  = 12'd511;
    localparam logic [11:0] LIMIT_FINE  = 12'd4095;

    typedef enum logic [1:0] {
        IDLE,
        GAP,
        SETTLE,
        RAMP
    } state_t;

    typedef enum logic [1:0] {
        PHASE_GND = 2'd0,
        PHASE_VN1 = 2'd1,
        PHASE_VP3 = 2'd2
    } phase_t;

    // Binary codes, kept from the FSM recoding of synthesis: every code of
    // state is a legal state, and phase code 3 leads to PHASE_VP3, so an
    // upset register returns to the sequence. A one-hot recoding leaves
    // codes, such as all zeros, that the gates did not leave in simulation
    // (design notes).
    (* fsm_encoding = "none" *) state_t state;
    (* fsm_encoding = "none" *) phase_t phase;
    logic        fine;
    logic [11:0] count;
    logic        cmp_meta;
    logic        cmp_sync;

    logic [11:0] limit;
    logic [11:0] count_next;
    logic        phase_end;
    logic        at_limit;

    assign limit      = fine ? LIMIT_FINE : LIMIT_FAST;
    assign count_next = count + 12'd1;
    assign at_limit   = !cmp_sync && (count_next == limit);
    assign phase_end  = (state == RAMP) && (cmp_sync || at_limit);

    // Comparator synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // Phase sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            phase      <= PHASE_GND;
            fine       <= 1'b0;
            count      <= '0;
            sel_gnd    <= 1'b0;
            sel_vn1    <= 1'b0;
            sel_vp3    <= 1'b0;
            ramp_reset <= 1'b1;
            ramp_fast  <= 1'b0;
            ramp_fine  <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            overflow   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    sel_gnd <= 1'b1;
                    if (start) begin
                        state     <= GAP;
                        phase     <= PHASE_GND;
                        fine      <= mode_fine;
                        ramp_fast <= !mode_fine;
                        ramp_fine <= mode_fine;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        overflow  <= 1'b0;
                    end
                end

                GAP: begin
                    state   <= SETTLE;
                    count   <= '0;
                    sel_gnd <= (phase == PHASE_GND);
                    sel_vn1 <= (phase == PHASE_VN1);
                    sel_vp3 <= (phase == PHASE_VP3);
                end

                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state      <= RAMP;
                        count      <= '0;
                        ramp_reset <= 1'b0;
                    end else begin
                        count <= count_next;
                    end
                end

                RAMP: begin
                    if (!cmp_sync) begin
                        count <= count_next;
                    end

                    if (at_limit) begin
                        overflow <= 1'b1;
                    end

                    if (phase_end) begin
                        ramp_reset <= 1'b1;
                        sel_gnd    <= 1'b0;
                        sel_vn1    <= 1'b0;
                        sel_vp3    <= 1'b0;
                        if (phase == PHASE_VP3) begin
                            state     <= IDLE;
                            ramp_fast <= 1'b0;
                            ramp_fine <= 1'b0;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                        end else begin
                            state <= GAP;
                            if (phase == PHASE_GND)
                                phase <= PHASE_VN1;
                            else
                                phase <= PHASE_VP3;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Code registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d0 <= '0;
            dn <= '0;
            dp <= '0;
        end else if (phase_end) begin
            case (phase)
                PHASE_GND: d0 <= at_limit ? limit : count;
                PHASE_VN1: dn <= at_limit ? limit : count;
                default:   dp <= at_limit ? limit : count;
            endcase
        end
    end

endmodule
