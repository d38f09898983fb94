// Self-checking testbench of zapthermo_sequencer with its own cycle model
`timescale 1ns / 1ps

module zapthermo_sequencer_tb;

    localparam real PERIOD = 50.0;
    localparam int PERIOD_NS = 50;
    localparam int SETTLE = 64;
    localparam int PRESET_STEPS = 32;
    localparam int LIMIT_FAST = 511;
    localparam int LIMIT_FINE = 4095;
    localparam int CONVERSION_CYCLES = 20000;
    localparam real HALF_PERIOD = PERIOD / 2;
    localparam int MESSAGES_PER_CASE = 8;

    // Comparator events in a phase
    localparam int NEVER = 1 << 20;
    localparam int NO_GLITCH = -1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic mode_fine = 1'b0;
    logic [1:0] average = 2'd0;
    logic cmp = 1'b0;
    logic pd = 1'b0;

    logic        sel_gnd;
    logic        sel_vn1;
    logic        sel_vp3;
    logic        ramp_reset;
    logic        ramp_fast;
    logic        ramp_fine;
    logic        busy;
    logic        done;
    logic        overflow;
    logic [17:0] d0;
    logic [17:0] dn;
    logic [17:0] dp;
    logic        power_down;

    zapthermo_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .mode_fine  (mode_fine),
        .average    (average),
        .cmp        (cmp),
        .pd         (pd),
        .sel_gnd    (sel_gnd),
        .sel_vn1    (sel_vn1),
        .sel_vp3    (sel_vp3),
        .ramp_reset (ramp_reset),
        .ramp_fast  (ramp_fast),
        .ramp_fine  (ramp_fine),
        .busy       (busy),
        .done       (done),
        .overflow   (overflow),
        .d0         (d0),
        .dn         (dn),
        .dp         (dp),
        .power_down (power_down)
    );

    // The wake count is the design's own constant, which Icarus lets us read
    // only at run time.
    int wake_cycles;

    initial wake_cycles = dut.WAKE;

    always #(PERIOD / 2) clk = ~clk;

    // Bookkeeping
    int    failures = 0;
    int    case_failures = 0;
    string case_name = "";
    int    seed = 1729;

    task automatic fail(input string message);
        failures++;
        case_failures++;
        if (case_failures <= MESSAGES_PER_CASE)
            $display("  mismatch at %0t ns in %s: %s", $time, case_name, message);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("case %s: pass", case_name);
        else
            $display("case %s: FAIL with %0d mismatches", case_name, case_failures);
    endtask

    // Reference model
    logic      model_busy;
    logic      model_done;
    logic      model_overflow;
    logic      model_fine;
    int        model_phase;
    int        model_step;
    int        model_count;
    logic      model_meta;
    logic      model_sync;
    logic      model_ground;
    logic      model_pd_meta;
    logic      model_pd_sync;
    logic      model_power_down;
    logic      model_waking;
    int        model_wake_count;
    int        model_runs;
    int        model_conversion;
    int        model_sum [3];
    event      ground_phase_begins;

    function automatic int runs_of(input logic [1:0] code);
        return 1 << (2 * code);
    endfunction

    task automatic model_reset();
        model_ground = 1'b1;
        model_pd_meta = 1'b0;
        model_pd_sync = 1'b0;
        model_power_down = 1'b0;
        model_waking = 1'b1;
        model_wake_count = 0;
        model_runs = 1;
        model_conversion = 0;
        model_busy = 1'b0;
        model_done = 1'b0;
        model_overflow = 1'b0;
        model_fine = 1'b0;
        model_phase = 0;
        model_step = 0;
        model_count = 0;
        model_meta = 1'b0;
        model_sync = 1'b0;
        for (int phase = 0; phase < 3; phase++)
            model_sum[phase] = 0;
    endtask

    // The first conversion of a run loads the sums, later ones add.
    task automatic model_finish_phase(input int code, input bit overflowed);
        model_sum[model_phase] = (model_conversion == 0 ? 0 : model_sum[model_phase]) + code;
        if (model_phase == 0)
            model_ground = 1'b0;
        if (overflowed)
            model_overflow = 1'b1;
        if (model_phase < 2) begin
            model_phase++;
            model_step = 0;
        end else if (model_conversion + 1 < model_runs) begin
            model_conversion++;
            model_phase = 0;
            model_step = 0;
        end else begin
            model_busy = 1'b0;
            model_done = 1'b1;
        end
    endtask

    function automatic logic model_busy_out();
        return model_busy || (model_waking && model_wake_count != 0);
    endfunction

    // Step 0 is the cycle with no select, steps 1 to 64 hold the ramp in
    // reset with the select high, and step 65 is the ramp. The wake count is
    // 0 in reset and in power-down, and busy is high while it runs from 1 to
    // its end.
    task automatic model_clock();
        logic seen;
        logic pd_seen;
        int   limit;

        seen = model_sync;
        model_sync = model_meta;
        model_meta = cmp;
        pd_seen = model_pd_sync;
        model_pd_sync = model_pd_meta;
        model_pd_meta = pd;

        if (model_power_down && pd_seen) begin
            // everything but the pd flops stopped
        end else if (!model_busy && pd_seen) begin
            model_power_down = 1'b1;
            model_waking = 1'b1;
            model_wake_count = 0;
            model_ground = 1'b1;
        end else if (model_waking) begin
            model_power_down = 1'b0;
            if (model_wake_count == wake_cycles)
                model_waking = 1'b0;
            else
                model_wake_count++;
        end else if (!model_busy) begin
            // Idle holds the ground select, into the ground phase of a start.
            model_ground = 1'b1;
            if (start) begin
                model_ground = 1'b0;
                model_busy = 1'b1;
                model_done = 1'b0;
                model_overflow = 1'b0;
                model_fine = mode_fine;
                model_runs = runs_of(average);
                model_conversion = 0;
                model_phase = 0;
                model_step = 0;
            end
        end else if (model_step <= SETTLE) begin
            model_step++;
            model_count = 0;
            if (model_step == 1 && model_phase == 0)
                -> ground_phase_begins;
        end else begin
            limit = model_fine ? LIMIT_FINE : LIMIT_FAST;
            if (seen)
                model_finish_phase(model_count, 1'b0);
            else if (model_count + 1 == limit)
                model_finish_phase(limit, 1'b1);
            else
                model_count++;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else
            model_clock();
    end

    // Output check against the model
    task automatic check_outputs();
        logic selected;
        logic ramping;

        selected = model_busy && model_step >= 1;
        ramping = model_busy && model_step > SETTLE;
        if (sel_gnd !== (model_ground || (selected && model_phase == 0 && model_step > PRESET_STEPS + 1)))
            fail($sformatf("sel_gnd %b", sel_gnd));
        if (sel_vn1 !== (selected && (model_phase == 1 || (model_phase == 0 && model_step <= PRESET_STEPS))))
            fail($sformatf("sel_vn1 %b", sel_vn1));
        if (sel_vp3 !== (selected && model_phase == 2))
            fail($sformatf("sel_vp3 %b", sel_vp3));
        if (ramp_reset !== !ramping)
            fail($sformatf("ramp_reset %b", ramp_reset));
        if (ramp_fast !== (model_busy && !model_fine))
            fail($sformatf("ramp_fast %b", ramp_fast));
        if (ramp_fine !== (model_busy && model_fine))
            fail($sformatf("ramp_fine %b", ramp_fine));
        if (busy !== model_busy_out())
            fail($sformatf("busy %b", busy));
        if (power_down !== model_power_down)
            fail($sformatf("power_down %b", power_down));
        if (done !== model_done)
            fail($sformatf("done %b", done));
        if (overflow !== model_overflow)
            fail($sformatf("overflow %b", overflow));
        if (d0 !== model_sum[0])
            fail($sformatf("d0 %0d, model %0d", d0, model_sum[0]));
        if (dn !== model_sum[1])
            fail($sformatf("dn %0d, model %0d", dn, model_sum[1]));
        if (dp !== model_sum[2])
            fail($sformatf("dp %0d, model %0d", dp, model_sum[2]));
    endtask

    // Checked just after the falling edge, where a late ramp release of the
    // cycle has already happened.
    always @(negedge clk) begin
        #1;
        check_outputs();
    end

    // Dither monitor
    // Every ramp release must come at the rising edge in even conversions
    // and half a period after it in odd ones; every assertion at the edge.
    realtime last_rise = 0;
    int      releases_even = 0;
    int      releases_odd = 0;

    always @(posedge clk) last_rise = $realtime;

    always @(negedge ramp_reset) begin
        realtime expected;

        expected = model_conversion % 2 == 1 ? HALF_PERIOD : 0.0;
        if ($realtime - last_rise != expected)
            fail($sformatf("ramp released %0.1f ns after the edge in conversion %0d, expected %0.1f",
                           $realtime - last_rise, model_conversion, expected));
        if (model_conversion % 2 == 1)
            releases_odd++;
        else
            releases_even++;
    end

    always @(posedge ramp_reset) begin
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("ramp reset asserted %0.1f ns after the edge", $realtime - last_rise));
    end

    // Select monitors
    logic [2:0] selects;
    logic [2:0] previous_selects = 3'b000;

    assign selects = {sel_vp3, sel_vn1, sel_gnd};

    always @(selects) begin
        if ($countones(selects) > 1)
            fail($sformatf("selects %b high together", selects));
    end

    // rst_n moves the selects straight to ground, with no clock for a gap.
    logic reset_since_check = 1'b0;

    always @(negedge rst_n) reset_since_check = 1'b1;

    always @(negedge clk) begin
        if (!reset_since_check && previous_selects != 3'b000 && selects != 3'b000
                && selects != previous_selects)
            fail($sformatf("select change %b to %b without a gap", previous_selects, selects));
        if (selects != previous_selects && ramp_reset !== 1'b1)
            fail("select change with the ramp released");
        previous_selects = selects;
        reset_since_check = !rst_n;
    end

    // Clock monitor
    // No flop beyond the pd synchronizer and power_down may see a rising
    // edge at which power_down stays high. The edge that raises power_down
    // and the one that clears it are the power-down's entry and exit, and
    // the falling half of the entry pulse belongs to its rising edge.
    int   power_down_cycles = 0;
    logic down_at_edge = 1'b0;

    always @(posedge clk) begin
        logic held;

        held = power_down;
        #1;
        down_at_edge = held && power_down;
        if (down_at_edge === 1'b1)
            power_down_cycles++;
    end

    task automatic check_gated_edge(input string domain);
        logic held;

        held = power_down;
        #1;
        if (held === 1'b1 && power_down === 1'b1)
            fail($sformatf("%s clock edge in power-down", domain));
    endtask

    always @(posedge dut.root_clk) check_gated_edge("root");
    always @(posedge dut.run_clk) check_gated_edge("run");
    always @(posedge dut.control_clk) check_gated_edge("control");
    always @(negedge dut.control_clk) begin
        if (down_at_edge === 1'b1)
            fail("control falling clock edge in power-down");
    end
    always @(posedge dut.sum_clk) check_gated_edge("sum");

    // Comparator model
    // A crossing N raises cmp within the clock cycle after the N-th edge
    // following the release edge. A glitch G is a 2 ns pulse centred on the
    // G-th edge after release, or a 3 ns pulse inside the cycle after that
    // edge when the glitch is meant to fall between samples.
    int   crossing [3];
    int   spread [3] = '{0, 0, 0};
    int   glitch [3];
    logic glitch_sampled [3];
    int   generation = 0;
    int   overflow_conversion = -1;
    int   overflow_phase = 0;

    // A ramp delay of 0 or more replaces the plan: cmp rises that many ns
    // after the ramp is really released, as a ramp crossing would.
    int   ramp_delay = -1;

    function automatic int crossing_of(input int phase, input int conversion);
        if (conversion == overflow_conversion && phase == overflow_phase)
            return NEVER;
        if (crossing[phase] >= NEVER)
            return NEVER;
        return crossing[phase] + spread[phase] * (conversion % 3);
    endfunction

    // The ground phase starts on vn1 and passes a cycle with no select
    // before its own select rises, which it then keeps to its end.
    logic ground_opened = 1'b0;

    always @(ground_phase_begins) ground_opened = 1'b0;
    always @(posedge sel_gnd) ground_opened = 1'b1;

    function automatic bit phase_selected(input int phase);
        if (phase == 0)
            return selects[0] === 1'b1 || (!ground_opened && (selects === 3'b010 || selects === 3'b000));
        return selects[phase] === 1'b1;
    endfunction

    task automatic wait_edges(input int count, input int phase, input int owner,
                              output bit aborted);
        int edge_index;

        aborted = 1'b0;
        edge_index = 0;
        while (edge_index < count && !aborted) begin
            @(posedge clk);
            edge_index++;
            if (owner != generation || !phase_selected(phase))
                aborted = 1'b1;
        end
    endtask

    // Icarus 12 has no return in tasks, so an aborted phase clears live.
    task automatic comparator_phase(input int phase);
        int  owner;
        int  waited;
        int  target;
        int  delay;
        int  crossing_now;
        bit  aborted;
        bit  live;

        owner = generation;
        waited = 0;
        live = ramp_delay < 0;
        crossing_now = crossing_of(phase, model_conversion);

        // The select rises at the edge 64 edges ahead of the release.
        if (live && glitch[phase] != NO_GLITCH && glitch[phase] < crossing_now + 1) begin
            target = SETTLE + glitch[phase] - (glitch_sampled[phase] ? 1 : 0);
            wait_edges(target, phase, owner, aborted);
            live = !aborted;
            waited = target;
            if (live && glitch_sampled[phase]) begin
                #(PERIOD - 1.0);
                cmp = 1'b1;
                #2.0;
                cmp = 1'b0;
            end else if (live) begin
                #20.0;
                cmp = 1'b1;
                #3.0;
                cmp = 1'b0;
            end
            if (owner != generation || !phase_selected(phase))
                live = 1'b0;
        end

        if (live && crossing_now < NEVER) begin
            target = SETTLE + crossing_now;
            wait_edges(target - waited - (waited > 0 && glitch_sampled[phase] ? 1 : 0),
                       phase, owner, aborted);
            if (!aborted) begin
                delay = 2 + {$random(seed)} % 46;
                #(delay);
                if (owner == generation && phase_selected(phase))
                    cmp = 1'b1;
            end
        end
    endtask

    // The ground phase opens on vn1, so it is taken from the model, at the
    // edge where the gap ends.
    always @(ground_phase_begins) comparator_phase(0);
    always @(posedge sel_vn1) if (model_phase == 1) comparator_phase(1);
    always @(posedge sel_vp3) comparator_phase(2);

    always @(posedge ramp_reset) cmp <= #1 1'b0;

    always @(negedge ramp_reset) begin
        int owner;

        owner = generation;
        if (ramp_delay >= 0) begin
            #(ramp_delay);
            if (owner == generation && ramp_reset === 1'b0)
                cmp = 1'b1;
        end
    end

    always @(negedge rst_n) begin
        generation++;
        cmp = 1'b0;
    end

    // Expected codes from the comparator plan
    function automatic int expected_code(input int phase, input int conversion, input int limit);
        int first_sample;
        int code;
        int crossing_now;

        // A rise within the cycle after edge K reads K + 2.
        if (ramp_delay >= 0) begin
            code = ((conversion % 2) * PERIOD_NS / 2 + ramp_delay) / PERIOD_NS + 2;
            return code >= limit ? limit : code;
        end

        crossing_now = crossing_of(phase, conversion);
        first_sample = crossing_now >= NEVER ? NEVER : crossing_now + 1;
        if (glitch[phase] != NO_GLITCH && glitch_sampled[phase] && glitch[phase] < first_sample)
            first_sample = glitch[phase];
        code = first_sample + 1;
        if (code < 0)
            code = 0;
        return code >= limit ? limit : code;
    endfunction

    task automatic plan(input int phase, input int cross_at, input int glitch_at = NO_GLITCH,
                        input bit glitch_hits = 1'b0);
        crossing[phase] = cross_at;
        glitch[phase] = glitch_at;
        glitch_sampled[phase] = glitch_hits;
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_done(input int runs = 1);
        int cycles;

        cycles = 0;
        while (!(done === 1'b1 && busy === 1'b0) && cycles < runs * CONVERSION_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (cycles >= runs * CONVERSION_CYCLES)
            fail("conversion did not finish");
    endtask

    task automatic check_codes(input bit fine, input int runs = 1);
        int limit;
        int code;
        int expected [3];
        logic expected_overflow;

        limit = fine ? LIMIT_FINE : LIMIT_FAST;
        expected_overflow = 1'b0;
        for (int phase = 0; phase < 3; phase++) begin
            expected[phase] = 0;
            for (int conversion = 0; conversion < runs; conversion++) begin
                code = expected_code(phase, conversion, limit);
                expected[phase] += code;
                if (code == limit)
                    expected_overflow = 1'b1;
            end
        end
        if (d0 !== expected[0])
            fail($sformatf("d0 %0d, planned %0d", d0, expected[0]));
        if (dn !== expected[1])
            fail($sformatf("dn %0d, planned %0d", dn, expected[1]));
        if (dp !== expected[2])
            fail($sformatf("dp %0d, planned %0d", dp, expected[2]));
        if (overflow !== expected_overflow)
            fail($sformatf("overflow %b, planned %b", overflow, expected_overflow));
    endtask

    task automatic convert(input bit fine, input logic [1:0] runs_code = 2'd0);
        @(negedge clk);
        mode_fine = fine;
        average = runs_code;
        pulse_start();
        wait_done(runs_of(runs_code));
        check_codes(fine, runs_of(runs_code));
        repeat (3) @(negedge clk);
    endtask

    // Ground stays selected in reset, in the wake count and in idle.
    task automatic check_safe_state(input bit in_reset = 1'b1);
        if (ramp_reset !== 1'b1)
            fail("ramp_reset low in reset");
        if (selects !== 3'b001)
            fail($sformatf("selects %b in reset", selects));
        if (ramp_fast !== 1'b0 || ramp_fine !== 1'b0)
            fail("ramp leg on in reset");
        if (in_reset && (busy !== 1'b0 || power_down !== 1'b0))
            fail("busy or power_down in reset");
    endtask

    // From a negative edge just before the wake count's first edge to the
    // negative edge after its last, with busy high throughout.
    task automatic wait_wake();
        repeat (2) @(negedge clk);
        repeat (wake_cycles - 1) begin
            if (busy !== 1'b1)
                fail("busy low in the wake count");
            check_safe_state(1'b0);
            @(negedge clk);
        end
        if (busy !== 1'b0)
            fail("busy still high after the wake count");
    endtask

    // Power-down state, with the codes and status of the last run kept
    task automatic check_power_down(input logic [53:0] codes, input logic done_kept,
                                    input logic overflow_kept);
        if (power_down !== 1'b1)
            fail("power_down low");
        if (busy !== 1'b0)
            fail("busy in power-down");
        check_safe_state(1'b0);
        if ({d0, dn, dp} !== codes)
            fail("codes changed in power-down");
        if (done !== done_kept || overflow !== overflow_kept)
            fail("status changed in power-down");
    endtask

    // Falling edges while busy, with power_down checked low throughout
    task automatic wait_busy_low(input int runs = 1);
        int cycles;

        cycles = 0;
        while (busy === 1'b1 && cycles < runs * CONVERSION_CYCLES) begin
            if (power_down !== 1'b0)
                fail("power_down high while busy");
            @(negedge clk);
            cycles++;
        end
        if (cycles >= runs * CONVERSION_CYCLES)
            fail("busy did not fall");
    endtask

    // pd moves 7 ns after a falling edge, away from the sampling edge.
    task automatic set_pd(input logic level);
        @(negedge clk);
        #7;
        pd = level;
    endtask

    // pd high for the given cycles from idle, a start ignored in the middle,
    // then the wake count.
    task automatic power_down_cycle(input int cycles);
        logic [53:0] codes;
        logic        done_kept;
        logic        overflow_kept;
        int          waited;

        codes = {d0, dn, dp};
        done_kept = done;
        overflow_kept = overflow;
        set_pd(1'b1);
        waited = 0;
        while (power_down !== 1'b1 && waited < 4) begin
            @(negedge clk);
            waited++;
        end
        if (waited != 3)
            fail($sformatf("power_down rose %0d falling edges after pd, expected 3", waited));
        repeat (cycles / 2) begin
            check_power_down(codes, done_kept, overflow_kept);
            @(negedge clk);
        end
        pulse_start();
        repeat (cycles / 2) begin
            check_power_down(codes, done_kept, overflow_kept);
            @(negedge clk);
        end
        #7;
        pd = 1'b0;
        repeat (2) @(negedge clk);
        if (power_down !== 1'b1)
            fail("power_down fell before the synchronizer");
        wait_wake();
        if (power_down !== 1'b0)
            fail("power_down still high after the wake count");
        if ({d0, dn, dp} !== codes || done !== done_kept)
            fail("codes or done lost through power-down");
    endtask

    // Asserts rst_n 13 ns after a clock edge inside the given phase.
    task automatic reset_in_phase(input int phase, input bit in_ramp, input int cycles_in);
        int waited;

        waited = 0;
        // Sampled 1 ns after the edge, when the model has taken its step too.
        @(posedge clk);
        #1;
        while (!(selects[phase] === 1'b1 && ramp_reset === !in_ramp && model_phase == phase)
               && waited < CONVERSION_CYCLES) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (waited >= CONVERSION_CYCLES)
            fail($sformatf("phase %0d never reached", phase));
        repeat (cycles_in) @(posedge clk);
        #13;
        rst_n = 1'b0;
        #1;
        check_safe_state();
        repeat (3) @(negedge clk);
        check_safe_state();
        rst_n = 1'b1;
        wait_wake();
    endtask

    initial begin
        model_reset();
        for (int phase = 0; phase < 3; phase++)
            plan(phase, 10);

        repeat (3) @(negedge clk);
        begin_case("wake_after_power_up");
        rst_n = 1'b1;
        wait_wake();
        end_case();

        begin_case("fast_conversion");
        plan(0, 3);
        plan(1, 120);
        plan(2, 300);
        convert(1'b0);
        end_case();

        begin_case("fine_conversion");
        plan(0, 12);
        plan(1, 1500);
        plan(2, 3100);
        convert(1'b1);
        end_case();

        begin_case("fast_largest_code");
        plan(0, 0);
        plan(1, LIMIT_FAST - 3);
        plan(2, 7);
        convert(1'b0);
        if (dn !== LIMIT_FAST - 1 || overflow !== 1'b0)
            fail("code 510 not read without overflow");
        end_case();

        begin_case("fast_overflow_vn1");
        plan(0, 5);
        plan(1, NEVER);
        plan(2, 40);
        convert(1'b0);
        if (dn !== LIMIT_FAST || overflow !== 1'b1)
            fail("fast overflow not flagged");
        end_case();

        begin_case("fine_overflow_gnd");
        plan(0, NEVER);
        plan(1, 700);
        plan(2, 2000);
        convert(1'b1);
        if (d0 !== LIMIT_FINE || overflow !== 1'b1)
            fail("fine overflow not flagged");
        end_case();

        begin_case("fine_overflow_vp3_late_crossing");
        plan(0, 20);
        plan(1, 30);
        plan(2, LIMIT_FINE + 50);
        convert(1'b1);
        end_case();

        begin_case("overflow_cleared_by_start");
        plan(0, 8);
        plan(1, 9);
        plan(2, 10);
        convert(1'b1);
        if (overflow !== 1'b0)
            fail("overflow kept from the previous conversion");
        end_case();

        begin_case("start_while_busy");
        plan(0, 50);
        plan(1, 80);
        plan(2, 90);
        @(negedge clk);
        mode_fine = 1'b0;
        pulse_start();
        repeat (20) @(negedge clk);
        pulse_start();
        repeat (100) @(negedge clk);
        start = 1'b1;
        repeat (60) @(negedge clk);
        start = 1'b0;
        wait_done();
        check_codes(1'b0);
        end_case();

        begin_case("mode_change_between_conversions");
        plan(0, 4);
        plan(1, 200);
        plan(2, 450);
        convert(1'b0);
        plan(1, 900);
        plan(2, 1800);
        convert(1'b1);
        plan(1, 100);
        plan(2, 220);
        convert(1'b0);
        end_case();

        begin_case("mode_change_during_conversion");
        plan(0, 6);
        plan(1, 150);
        plan(2, NEVER);
        @(negedge clk);
        mode_fine = 1'b0;
        pulse_start();
        repeat (30) @(negedge clk);
        mode_fine = 1'b1;
        repeat (150) @(negedge clk);
        mode_fine = 1'b0;
        repeat (100) @(negedge clk);
        mode_fine = 1'b1;
        wait_done();
        check_codes(1'b0);
        if (dp !== LIMIT_FAST)
            fail("limit followed mode_fine during the conversion");
        repeat (3) @(negedge clk);
        end_case();

        begin_case("cmp_high_at_release");
        plan(0, -SETTLE);
        plan(1, -1);
        plan(2, -2);
        convert(1'b0);
        if (d0 !== 0 || dn !== 1 || dp !== 0)
            fail($sformatf("codes %0d %0d %0d, expected 0 1 0", d0, dn, dp));
        end_case();

        begin_case("cmp_glitch");
        plan(0, 100, 30, 1'b1);
        plan(1, 100, 30, 1'b0);
        plan(2, 200, 0, 1'b1);
        convert(1'b1);
        end_case();

        for (int phase = 0; phase < 3; phase++) begin
            begin_case($sformatf("reset_in_ramp_phase%0d", phase));
            plan(0, 40);
            plan(1, 60);
            plan(2, 80);
            @(negedge clk);
            mode_fine = phase[0];
            pulse_start();
            reset_in_phase(phase, 1'b1, 15);
            end_case();
        end

        begin_case("reset_in_settle_phase1");
        plan(0, 40);
        plan(1, 60);
        plan(2, 80);
        @(negedge clk);
        mode_fine = 1'b1;
        pulse_start();
        reset_in_phase(1, 1'b0, 20);
        end_case();

        // start held from the reset through the wake count is taken at the
        // first edge after busy falls, and not before.
        begin_case("start_through_wake");
        plan(0, 25);
        plan(1, 250);
        plan(2, 260);
        @(negedge clk);
        rst_n = 1'b0;
        mode_fine = 1'b0;
        start = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        if (busy !== 1'b1 || dut.state == dut.GAP)
            fail("wake count not begun at the first edge after reset");
        repeat (wake_cycles) begin
            @(posedge clk);
            #1;
            if (busy !== 1'b1 && model_waking)
                fail("busy low in the wake count");
        end
        if (busy !== 1'b0 || model_wake_count != wake_cycles)
            fail("busy fell early, or a start was taken in the wake count");
        @(posedge clk);
        #1;
        if (busy !== 1'b1 || dut.state != dut.GAP)
            fail("start not taken at the first edge after the wake count");
        @(negedge clk);
        start = 1'b0;
        wait_done();
        check_codes(1'b0);
        end_case();

        begin_case("start_during_wake");
        plan(0, 14);
        plan(1, 90);
        plan(2, 120);
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        pulse_start();
        repeat (wake_cycles / 2) @(negedge clk);
        pulse_start();
        repeat (wake_cycles / 2 - 20) @(negedge clk);
        pulse_start();
        if (busy !== 1'b1 || dut.state != dut.WAKE_COUNT)
            fail("a start in the wake count was taken");
        wait_busy_low();
        repeat (3) @(negedge clk);
        if (done !== 1'b0 || busy !== 1'b0)
            fail("a start in the wake count ran a conversion");
        convert(1'b0);
        end_case();

        begin_case("reset_during_wake");
        plan(0, 7);
        plan(1, 70);
        plan(2, 110);
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (wake_cycles - 20) @(negedge clk);
        #13;
        rst_n = 1'b0;
        #1;
        check_safe_state();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait_wake();
        convert(1'b1);
        end_case();

        // Power-down
        begin_case("pd_in_idle");
        plan(0, 18);
        plan(1, 160);
        plan(2, 240);
        convert(1'b0);
        power_down_cycle(40);
        convert(1'b0);
        end_case();

        begin_case("pd_during_conversion");
        plan(0, 22);
        plan(1, 130);
        plan(2, 200);
        @(negedge clk);
        mode_fine = 1'b0;
        average = 2'd0;
        pulse_start();
        repeat (150) @(negedge clk);
        set_pd(1'b1);
        wait_busy_low();
        check_codes(1'b0);
        if (power_down !== 1'b0)
            fail("power_down rose with the edge that ended the conversion");
        @(negedge clk);
        if (power_down !== 1'b1)
            fail("power_down did not rise at the edge after the conversion");
        repeat (30) @(negedge clk);
        #7;
        pd = 1'b0;
        repeat (2) @(negedge clk);
        wait_wake();
        check_codes(1'b0);
        convert(1'b0);
        end_case();

        begin_case("pd_during_quiet_run");
        plan(0, 11);
        plan(1, 60);
        plan(2, 95);
        spread = '{1, 2, 0};
        @(negedge clk);
        mode_fine = 1'b0;
        average = 2'd1;
        pulse_start();
        repeat (1000) @(negedge clk);
        if (model_conversion != 2)
            fail("not in the third conversion of the run");
        set_pd(1'b1);
        wait_busy_low(4);
        check_codes(1'b0, 4);
        @(negedge clk);
        if (power_down !== 1'b1)
            fail("power_down did not rise at the edge after the run");
        repeat (25) @(negedge clk);
        #7;
        pd = 1'b0;
        repeat (2) @(negedge clk);
        wait_wake();
        convert(1'b0, 2'd1);
        spread = '{0, 0, 0};
        end_case();

        begin_case("pd_during_wake");
        plan(0, 9);
        plan(1, 45);
        plan(2, 75);
        convert(1'b0);
        set_pd(1'b1);
        repeat (30) @(negedge clk);
        #7;
        pd = 1'b0;
        repeat (wake_cycles / 2) @(negedge clk);
        if (busy !== 1'b1 || power_down !== 1'b0)
            fail("not in the wake count");
        power_down_cycle(20);
        convert(1'b1);
        end_case();

        begin_case("pd_during_wake_after_reset");
        plan(0, 13);
        plan(1, 55);
        plan(2, 85);
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);
        power_down_cycle(16);
        convert(1'b0);
        end_case();

        // A start at the edge that takes pd is lost: pd wins.
        begin_case("start_with_pd");
        plan(0, 10);
        plan(1, 40);
        plan(2, 60);
        @(negedge clk);
        pd = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (power_down !== 1'b1 || busy !== 1'b0 || dut.state != dut.WAKE_COUNT)
            fail("start taken with pd");
        repeat (10) @(negedge clk);
        #7;
        pd = 1'b0;
        repeat (2) @(negedge clk);
        wait_wake();
        convert(1'b0);
        end_case();

        // pd high through a reset: the wake count begins, and power-down
        // follows once the synchronizer has refilled.
        begin_case("pd_through_reset");
        plan(0, 16);
        plan(1, 48);
        plan(2, 96);
        @(negedge clk);
        pd = 1'b1;
        repeat (6) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_safe_state();
        repeat (3) @(negedge clk);
        check_safe_state();
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
        if (power_down !== 1'b1 || busy !== 1'b0)
            fail("no power-down after a reset with pd high");
        #7;
        pd = 1'b0;
        repeat (2) @(negedge clk);
        wait_wake();
        convert(1'b0);
        end_case();

        begin_case("codes_kept_after_done");
        plan(0, 11);
        plan(1, 22);
        plan(2, 33);
        convert(1'b0);
        repeat (200) @(negedge clk);
        check_codes(1'b0);
        if (done !== 1'b1)
            fail("done dropped without a start");
        end_case();

        // Quiet mode
        begin_case("sums_fast_average_4");
        plan(0, 30);
        plan(1, 140);
        plan(2, 260);
        spread = '{1, 2, 3};
        convert(1'b0, 2'd1);
        end_case();

        begin_case("sums_fine_average_16");
        plan(0, 15);
        plan(1, 210);
        plan(2, 330);
        spread = '{2, 1, 5};
        convert(1'b1, 2'd2);
        end_case();

        begin_case("sums_fast_average_64");
        plan(0, 3);
        plan(1, 40);
        plan(2, 70);
        spread = '{1, 1, 2};
        convert(1'b0, 2'd3);
        end_case();

        begin_case("sum_fine_limit_average_64");
        spread = '{0, 0, 0};
        plan(0, 2);
        plan(1, NEVER);
        plan(2, 5);
        convert(1'b1, 2'd3);
        if (dn !== 64 * LIMIT_FINE || overflow !== 1'b1)
            fail($sformatf("dn %0d, expected %0d with overflow", dn, 64 * LIMIT_FINE));
        end_case();

        begin_case("overflow_in_one_of_four");
        plan(0, 12);
        plan(1, 100);
        plan(2, 200);
        overflow_conversion = 2;
        overflow_phase = 1;
        convert(1'b0, 2'd1);
        if (dn !== 3 * 102 + LIMIT_FAST || overflow !== 1'b1)
            fail($sformatf("dn %0d, overflow %b", dn, overflow));
        overflow_conversion = -1;
        end_case();

        // A crossing 0.6 period past an edge moves to the next count when the
        // release is late; one 0.4 period past does not.
        begin_case("dither_half_count");
        releases_even = 0;
        releases_odd = 0;
        ramp_delay = 40 * PERIOD_NS + 30;
        convert(1'b0, 2'd1);
        if (d0 !== 4 * 42 + 2 || dn !== 4 * 42 + 2 || dp !== 4 * 42 + 2)
            fail($sformatf("sums %0d %0d %0d, expected 170 each", d0, dn, dp));
        ramp_delay = 40 * PERIOD_NS + 20;
        convert(1'b0, 2'd1);
        if (d0 !== 4 * 42 || dn !== 4 * 42 || dp !== 4 * 42)
            fail($sformatf("sums %0d %0d %0d, expected 168 each", d0, dn, dp));
        if (releases_even != 12 || releases_odd != 12)
            fail($sformatf("%0d even and %0d odd releases, expected 12 each", releases_even, releases_odd));
        ramp_delay = -1;
        end_case();

        begin_case("no_dither_average_1");
        releases_even = 0;
        releases_odd = 0;
        ramp_delay = 40 * PERIOD_NS + 30;
        convert(1'b0);
        if (releases_even != 3 || releases_odd != 0)
            fail($sformatf("%0d even and %0d odd releases, expected 3 and 0", releases_even, releases_odd));
        ramp_delay = -1;
        end_case();

        begin_case("reset_mid_run");
        plan(0, 20);
        plan(1, 60);
        plan(2, 90);
        spread = '{1, 1, 1};
        @(negedge clk);
        mode_fine = 1'b1;
        average = 2'd2;
        pulse_start();
        while (!(model_conversion == 2 && model_phase == 1) && busy === 1'b1)
            @(negedge clk);
        reset_in_phase(1, 1'b1, 10);
        if (d0 !== 0 || dn !== 0 || dp !== 0 || done !== 1'b0)
            fail("sums or done kept through reset");
        convert(1'b0, 2'd1);
        end_case();

        begin_case("settings_changed_while_busy");
        plan(0, 10);
        plan(1, 50);
        plan(2, 80);
        spread = '{0, 1, 0};
        @(negedge clk);
        mode_fine = 1'b0;
        average = 2'd1;
        pulse_start();
        repeat (100) @(negedge clk);
        mode_fine = 1'b1;
        average = 2'd3;
        wait_done(4);
        check_codes(1'b0, 4);
        if (ramp_fine !== 1'b0)
            fail("ramp_fine followed mode_fine during the run");
        mode_fine = 1'b1;
        average = 2'd0;
        repeat (3) @(negedge clk);
        convert(1'b1, 2'd2);
        end_case();

        begin_case("start_held_high");
        plan(0, 9);
        plan(1, 30);
        plan(2, 45);
        spread = '{2, 0, 1};
        @(negedge clk);
        mode_fine = 1'b0;
        average = 2'd1;
        start = 1'b1;
        for (int run = 0; run < 3; run++) begin
            @(negedge clk);
            if (busy !== 1'b1)
                fail($sformatf("run %0d not started", run));
            wait_done(4);
            check_codes(1'b0, 4);
        end
        start = 1'b0;
        @(negedge clk);
        wait_done(4);
        check_codes(1'b0, 4);
        repeat (3) @(negedge clk);
        end_case();

        begin_case("ground_selected_in_reset");
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_safe_state();
        repeat (5) @(negedge clk);
        check_safe_state();
        rst_n = 1'b1;
        wait_wake();
        check_safe_state();
        end_case();

        if (power_down_cycles < 100)
            fail($sformatf("only %0d cycles in power-down", power_down_cycles));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
