`timescale 1ns / 1ps

// Controller and sixteen channel models under one light scene, checked against the design equations
module logic_rig #(
    // 0 tt, 1 ss_cold, 2 ff_hot
    parameter int CORNER = 0,
    // die 0 has no offsets
    parameter int DIE = 0,
    parameter real OFFSET_SIGMA_V = 0.015,
    // With no leakage the model's outputs move only on control events, so a slow refresh loses
    // nothing and saves most of the run time.
    parameter int REFRESH_NS = 100_000_000
) (
    input  logic        clk,
    output logic        done,
    output logic [31:0] failures,
    output logic [31:0] frames
);

    localparam int CHANNELS = 16;
    // frame_sync follows each frame's end by two ticks, not every 50 ms
    localparam int GAP_TICKS = 2;
    localparam int HOLD_FRAMES = 3;
    localparam int WALK_LIMIT = 20;
    localparam real TICK_S = 10.0e-6;
    localparam real NANOAMP = 1.0e-9;

    // design equations, not fitted parameters
    localparam real C_PD = 8.05e-12;
    localparam real C_HOLD = 2.0e-12;
    localparam real VDD = (CORNER == 1) ? 1.62 : (CORNER == 2) ? 1.98 : 1.8;
    localparam real TEMP_C = (CORNER == 1) ? 0.0 : (CORNER == 2) ? 70.0 : 27.0;
    localparam real VREF_V = 0.8 * 0.35 + 0.2 * VDD;
    localparam real VREF_HALF_V = VDD - 0.48;

    // Fixed-seed generator: a hash of seed and index, so any draw can be repeated on its own
    function automatic real unit_random(input int seed, input int index);
        logic [31:0] state;
        state = seed * 32'd2654435761 + index * 32'd40503 + 32'd12345;
        repeat (3) begin
            state = state ^ (state << 13);
            state = state ^ (state >> 17);
            state = state ^ (state << 5);
        end
        return (state + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal_random(input int seed, input int index);
        return $sqrt(-2.0 * $ln(unit_random(seed, 2 * index))) *
               $cos(6.283185307179586 * unit_random(seed, 2 * index + 1));
    endfunction

    function automatic real die_offset(input int die, input int channel);
        return (die == 0) ? 0.0 : OFFSET_SIGMA_V * normal_random(die, channel);
    endfunction

    // Controller
    logic                rst_n = 1'b1;
    logic                frame_sync = 1'b0;
    logic [CHANNELS-1:0] sat;
    logic                lp = 1'b0;
    logic                manual = 1'b0;
    logic [3:0]          code_in = 4'd0;
    logic                rst_pd_b;
    logic                rst_hold;
    logic                sample;
    logic                ref_sel;
    logic                cmp_en;
    logic [3:0]          code;
    logic                saturated;
    logic                low_swing;

    alr_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .frame_sync(frame_sync),
        .sat(sat),
        .lp(lp),
        .manual(manual),
        .code_in(code_in),
        .rst_pd_b(rst_pd_b),
        .rst_hold(rst_hold),
        .sample(sample),
        .ref_sel(ref_sel),
        .cmp_en(cmp_en),
        .code(code),
        .saturated(saturated),
        .low_swing(low_swing)
    );

    // Channels
    real light [CHANNELS];
    real offset [CHANNELS];
    real held [CHANNELS];
    real vref = VREF_V;
    real vref_half = VREF_HALF_V;

    genvar i;
    for (i = 0; i < CHANNELS; i++) begin : lane
        real v_pd;
        real v_hold;
        real v_out;
        real v_cmp;

        // design equations' parameters, not the model bench's fits
        channel #(
            .TEMP_C(TEMP_C),
            .C_PD(C_PD),
            .PD_RESET_V(VDD),
            .PD_LEAK_A(0.0),
            .CLAMP_GROUND_A(1.0e-11),
            .CLAMP_N(1.3),
            .C_HOLD(C_HOLD),
            .HOLD_RESET_V(VDD),
            .PEDESTAL_V(0.0),
            .PEDESTAL_SLOPE(0.0),
            .HOLD_LEAK_A(0.0),
            .FOLLOWER_AT_1V(0.7),
            .FOLLOWER_GAIN(1.0),
            .FOLLOWER_CURVE(0.0),
            .REPLICA_SHIFT_V(0.0),
            .OFFSET_V(die_offset(DIE, i)),
            .REFRESH_NS(REFRESH_NS)
        ) model (
            .i_pd(light[i]),
            .rst_pd_b(rst_pd_b),
            .rst_hold(rst_hold),
            .sample(sample),
            .ref_sel(ref_sel),
            .cmp_en(cmp_en),
            .vref(vref),
            .vref_half(vref_half),
            .v_pd(v_pd),
            .v_hold(v_hold),
            .v_out(v_out),
            .v_cmp(v_cmp),
            .sat(sat[i])
        );

        always @(v_hold)
            held[i] = v_hold;
    end

    // Expected state, from the equations alone
    int expected_code = 8;
    int failure_count = 0;
    int frames_checked = 0;
    string where = "start";

    // lp of the last frame started, which sets cmp_en until the next frame's start, and the codes
    // that the frames since the last reset started with
    logic lp_in_force = 1'b0;
    string trajectory = "";

    // A change of lp, manual and code_in that run_frame makes at tick switch_tick of its frame
    int switch_tick = -1;
    logic switch_lp;
    logic switch_manual;
    logic [3:0] switch_code_in;

    assign failures = failure_count;
    assign frames = frames_checked;

    initial begin
        done = 1'b0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            offset[channel] = die_offset(DIE, channel);
            light[channel] = 0.1 * NANOAMP;
        end
    end

    function automatic string corner_name();
        return (CORNER == 1) ? "ss_cold" : (CORNER == 2) ? "ff_hot" : "tt";
    endfunction

    // Built with if rather than ?:, which pads the shorter string literal
    function automatic string mode_note(input bit low_power, input bit manual_frame);
        string note;
        note = "";
        if (manual_frame)
            note = {note, ", manual"};
        if (low_power)
            note = {note, ", low power"};
        return note;
    endfunction

    task automatic fail(input string message);
        failure_count++;
        if (DIE == 0)
            $display("FAIL %s, %s: %s", corner_name(), where, message);
        else
            $display("FAIL %s die %0d, %s: %s", corner_name(), DIE, where, message);
    endtask

    // The photocurrent still flows during the sample tick, on both capacitors, so the held swing
    // covers N + 1 ticks.
    function automatic real held_value(input int channel, input int code_value);
        return VDD - light[channel] * (125 * code_value + 1) * TICK_S / (C_PD + C_HOLD);
    endfunction

    function automatic bit expect_saturated(input int code_value);
        for (int channel = 0; channel < CHANNELS; channel++)
            if (held_value(channel, code_value) - VREF_V < offset[channel])
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit expect_low_swing(input int code_value);
        for (int channel = 0; channel < CHANNELS; channel++)
            if (held_value(channel, code_value) - VREF_HALF_V < offset[channel])
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic int expect_next(input int code_value);
        if (expect_saturated(code_value))
            return (code_value > 1) ? code_value - 1 : code_value;
        if (expect_low_swing(code_value))
            return (code_value < 16) ? code_value + 1 : code_value;
        return code_value;
    endfunction

    // Light scenes
    // The other channels sit between a tenth and nine tenths of the brightest, never under 0.1 nA.
    task automatic set_scene(input int brightest, input real current_na, input int seed);
        real share;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            share = 0.1 + 0.8 * unit_random(seed, channel);
            light[channel] = (channel == brightest) ? current_na * NANOAMP :
                             ((current_na * share < 0.1) ? 0.1 : current_na * share) * NANOAMP;
        end
    endtask

    task automatic set_brightest(input int brightest, input real current_na);
        set_scene(brightest, current_na, 7);
    endtask

    function automatic bit controls_idle();
        return {rst_pd_b, rst_hold, sample, ref_sel} === 4'b0000;
    endfunction

    // Start-up hold resets
    // since_release numbers the tick that each rising edge starts after the release of rst_n.
    // Until the first frame's own hold reset, a two-tick pulse starts every tenth tick unless it
    // would not end one idle tick before that hold reset, which falls on frame tick n - 3.
    int since_release = -1;
    bit first_frame_pending = 1'b0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            since_release <= -1;
        else
            since_release <= since_release + 1;

    function automatic bit startup_pulse(input int frame_start, input int n);
        int start;
        start = since_release - since_release % 10;
        return first_frame_pending && since_release >= 0 && since_release % 10 < 2 &&
               (frame_start < 0 || start - frame_start <= n - 6);
    endfunction

    function automatic bit at_reset_values();
        return controls_idle() && cmp_en === 1'b1 && code === 4'd7 && saturated === 1'b0 &&
               low_swing === 1'b0;
    endfunction

    // Idle ticks between frames: no control moves but the start-up hold resets, cmp_en keeps the
    // level of the last frame's lp, and the code stays
    task automatic wait_idle(input int ticks);
        int moved;
        logic [3:0] code_before;

        moved = 0;
        code_before = code;
        repeat (ticks) begin
            @(negedge clk);
            if ({rst_pd_b, rst_hold, sample, ref_sel, cmp_en} !==
                {1'b0, startup_pulse(-1, 0), 2'b00, !lp_in_force} || code !== code_before)
                moved++;
        end
        if (moved != 0)
            fail($sformatf("controls or code moved in %0d of %0d idle ticks", moved, ticks));
    endtask

    // One frame from its frame_sync to its end, with extra frame_sync pulses at the given ticks.
    // Tick t is the clock period after the rising edge that starts the frame, which comes two
    // edges after the one that takes frame_sync, at tick -2. The frame runs with the lp, manual and
    // code_in in force at its start. The timing of rst_pd_b, rst_hold, sample, ref_sel and cmp_en,
    // the decisions and the next code are checked.
    task automatic run_frame(input int extra_sync, input int second_extra_sync, input int sync_ticks);
        int n;
        int t;
        int first_pd;
        int first_sample;
        int sample_ticks;
        int first_ref;
        int end_tick;
        int frame_start;
        int wrong_hold;
        int first_wrong_hold;
        int wrong_cmp;
        int first_wrong_cmp;
        bit frame_lp;
        bit frame_manual;
        int frame_code;
        bit want_saturated;
        bit want_low_swing;
        int want_code;

        frame_lp = lp;
        frame_manual = manual;
        frame_code = manual ? code_in + 1 : expected_code;
        n = 125 * frame_code;
        want_saturated = expect_saturated(frame_code);
        want_low_swing = expect_low_swing(frame_code);
        want_code = frame_manual ? frame_code : expect_next(frame_code);
        trajectory = {trajectory, $sformatf(" %0d", frame_code)};

        @(negedge clk);
        frame_sync = 1'b1;
        first_pd = -3;
        first_sample = -1;
        sample_ticks = 0;
        first_ref = -1;
        end_tick = -1;
        frame_start = -1;
        wrong_hold = 0;
        first_wrong_hold = -1;
        wrong_cmp = 0;
        first_wrong_cmp = -3;
        t = -3;
        while (end_tick < 0 && t < n + 160) begin
            @(negedge clk);
            t++;
            if (t == 0)
                frame_start = since_release;
            if (rst_hold !== ((t == n - 3) || (t == n - 2) || startup_pulse(frame_start, n))) begin
                wrong_hold++;
                if (first_wrong_hold < 0)
                    first_wrong_hold = t;
            end
            if (cmp_en !== ((t < 0) ? !lp_in_force : !frame_lp || (t >= n - 100 && t < n + 141))) begin
                wrong_cmp++;
                if (first_wrong_cmp < -2)
                    first_wrong_cmp = t;
            end
            if (rst_pd_b === 1'b1 && first_pd < -2)
                first_pd = t;
            if (t == 0 && code + 5'd1 !== frame_code)
                fail($sformatf("code %0d at the frame's start, expected %0d", code + 5'd1, frame_code));
            if (sample) begin
                sample_ticks++;
                if (first_sample < 0)
                    first_sample = t;
            end
            if (ref_sel && first_ref < 0)
                first_ref = t;
            if (!ref_sel && first_ref >= 0)
                end_tick = t;
            frame_sync = (t + 3 < sync_ticks) || (extra_sync >= 0 && t + 1 == extra_sync) ||
                         (second_extra_sync >= 0 && t + 1 == second_extra_sync);
            if (switch_tick >= 0 && t + 1 == switch_tick) begin
                lp = switch_lp;
                manual = switch_manual;
                code_in = switch_code_in;
                switch_tick = -1;
            end
        end
        frame_sync = (t + 3 < sync_ticks);
        lp_in_force = frame_lp;

        if (switch_tick >= 0)
            fail($sformatf("code %0d: the switch at tick %0d came after the frame's end", frame_code,
                           switch_tick));
        switch_tick = -1;
        if (first_pd != 0)
            fail($sformatf("code %0d: rst_pd_b rose at tick %0d, expected two ticks after frame_sync",
                           frame_code, first_pd));
        if (wrong_hold != 0 && first_frame_pending)
            fail($sformatf("code %0d: rst_hold wrong in %0d ticks, first at tick %0d of the first frame after release",
                           frame_code, wrong_hold, first_wrong_hold));
        else if (wrong_hold != 0)
            fail($sformatf("code %0d: rst_hold wrong in %0d ticks, first at tick %0d", frame_code,
                           wrong_hold, first_wrong_hold));
        first_frame_pending = 1'b0;
        if (wrong_cmp != 0)
            fail($sformatf("code %0d, lp %b: cmp_en wrong in %0d ticks, first at tick %0d", frame_code,
                           frame_lp, wrong_cmp, first_wrong_cmp));
        if (first_sample != n || sample_ticks != 1)
            fail($sformatf("code %0d: sample at tick %0d for %0d ticks, expected tick %0d for 1",
                           frame_code, first_sample, sample_ticks, n));
        if (end_tick < 0) begin
            fail($sformatf("code %0d: frame not over by tick %0d", frame_code, t));
        end else begin
            if (first_ref != n + 101 || end_tick != n + 141)
                fail($sformatf("code %0d: ref_sel over ticks %0d to %0d, expected %0d to %0d",
                               frame_code, first_ref, end_tick, n + 101, n + 141));
            if (saturated !== want_saturated || low_swing !== want_low_swing)
                fail($sformatf("code %0d%s: saturated %b low_swing %b, expected %b %b", frame_code,
                               mode_note(frame_lp, frame_manual), saturated, low_swing,
                               want_saturated, want_low_swing));
            if (code + 5'd1 !== want_code)
                fail($sformatf("code %0d%s: next code %0d, expected %0d", frame_code,
                               mode_note(frame_lp, frame_manual), code + 5'd1, want_code));
        end
        expected_code = want_code;
        frames_checked++;

        wait_idle((extra_sync >= 0 || sync_ticks > 1) ? 20 : GAP_TICKS);
        frame_sync = 1'b0;
    endtask

    // lp, manual and code_in change at the given tick of the next frame
    task automatic switch_at(input int tick, input logic next_lp, input logic next_manual,
                             input int next_code);
        switch_tick = tick;
        switch_lp = next_lp;
        switch_manual = next_manual;
        switch_code_in = next_code - 1;
    endtask

    task automatic frame();
        run_frame(-1, -1, 1);
    endtask

    // Frames until the walk from the equations rests, then a few more with the code unchanged.
    // Returns the code at rest.
    task automatic settle(output int at_rest);
        int walked;
        logic [3:0] code_before;

        walked = 0;
        while (expect_next(expected_code) != expected_code && walked < WALK_LIMIT) begin
            frame();
            walked++;
        end
        if (walked >= WALK_LIMIT)
            fail($sformatf("the equations' walk does not rest within %0d frames", WALK_LIMIT));

        code_before = code;
        repeat (HOLD_FRAMES)
            frame();
        if (code !== code_before)
            fail($sformatf("code moved from %0d to %0d over %0d frames at rest", code_before + 5'd1,
                           code + 5'd1, HOLD_FRAMES));
        at_rest = expected_code;
    endtask

    // Called on a falling edge, so reset comes a quarter tick later, away from both edges. Every
    // control must take its reset value at once.
    task automatic reset_loop();
        #(TICK_S * 0.25e9) rst_n = 1'b0;
        #1;
        if (!at_reset_values())
            fail($sformatf("controls %b, code %0d, decisions %b%b right after reset",
                           {rst_pd_b, rst_hold, sample, ref_sel}, code + 5'd1, saturated, low_swing));
        repeat (3)
            @(negedge clk);
        if (!at_reset_values())
            fail("controls or code left their reset values during reset");
        rst_n = 1'b1;
        first_frame_pending = 1'b1;
        expected_code = 8;
        lp_in_force = 1'b0;
        trajectory = "";
        wait_idle(5);
    endtask

    // Function suites

    task automatic loop_from_reset();
        int at_rest;

        where = "from reset, 6 nA";
        reset_loop();
        set_brightest(3, 6.0);
        settle(at_rest);
        if (at_rest != 1)
            fail($sformatf("bright light rests at code %0d, expected 1", at_rest));

        where = "from reset, 0.1 nA";
        reset_loop();
        set_brightest(12, 0.1);
        settle(at_rest);
        if (at_rest != 16)
            fail($sformatf("dim light rests at code %0d, expected 16", at_rest));

        // Only glare beyond the photodiode's 6 nA saturates code 1, which must then hold
        where = "glare, 20 nA";
        set_brightest(6, 20.0);
        settle(at_rest);
        if (at_rest != 1)
            fail($sformatf("glare rests at code %0d, expected 1", at_rest));
    endtask

    task automatic light_steps();
        int at_rest;
        real steps [8] = '{6.0, 0.3, 3.0, 0.8, 0.45, 1.6, 0.12, 4.5};

        reset_loop();
        for (int k = 0; k < 8; k++) begin
            where = $sformatf("light step to %0.2f nA", steps[k]);
            set_brightest(k % CHANNELS, steps[k]);
            settle(at_rest);
        end
    endtask

    // Light sweep of the brightest channel up and down, every code met somewhere, every other
    // point in low-power mode
    task automatic light_sweep(input real ratio);
        int at_rest;
        int seen [17];
        int point;
        real current_na;

        for (int c = 1; c <= 16; c++)
            seen[c] = 0;
        reset_loop();

        point = 0;
        current_na = 0.1;
        while (current_na <= 6.0) begin
            lp = point % 2;
            where = $sformatf("sweep up, %0.3f nA%s", current_na, mode_note(lp, 1'b0));
            set_brightest(5, current_na);
            settle(at_rest);
            seen[at_rest]++;
            current_na = current_na * ratio;
            point++;
        end
        current_na = 6.0;
        while (current_na >= 0.1) begin
            lp = point % 2;
            where = $sformatf("sweep down, %0.3f nA%s", current_na, mode_note(lp, 1'b0));
            set_brightest(5, current_na);
            settle(at_rest);
            seen[at_rest]++;
            current_na = current_na / ratio;
            point++;
        end
        lp = 1'b0;

        where = "sweep";
        for (int c = 1; c <= 16; c++)
            if (seen[c] == 0)
                fail($sformatf("code %0d never at rest in the sweep", c));
    endtask

    // Design review R1: a light whose code-1 swing lies between half the saturation swing and the
    // swing of a fixed up-step level (photodiode at 0.95 V). Code 2 saturates there, and code 1
    // must hold.
    function automatic real r1_band_light(input real share);
        real low;
        real high;
        real swing;
        low = (VDD - VREF_V) * 126.0 / 251.0;
        high = 0.8 * (VDD - 0.95);
        swing = low + share * (high - low);
        return swing * (C_PD + C_HOLD) / (126 * TICK_S) / NANOAMP;
    endfunction

    task automatic r1_band();
        int at_rest;
        real shares [3] = '{0.1, 0.5, 0.9};
        real current_na;

        for (int k = 0; k < 3; k++) begin
            current_na = r1_band_light(shares[k]);

            where = $sformatf("R1 band from reset, %0.3f nA", current_na);
            reset_loop();
            set_brightest(9, current_na);
            settle(at_rest);
            if (at_rest != 1)
                fail($sformatf("rests at code %0d, expected 1", at_rest));

            where = $sformatf("R1 band from 0.5 nA, %0.3f nA", current_na);
            set_brightest(9, 0.5);
            settle(at_rest);
            set_brightest(9, current_na);
            settle(at_rest);

            where = $sformatf("R1 band from 6 nA, %0.3f nA", current_na);
            set_brightest(9, 6.0);
            settle(at_rest);
            set_brightest(9, current_na);
            settle(at_rest);
        end
    endtask

    // frame_sync inside a frame is ignored, a doubled or wide one starts one frame, and with none
    // the loop waits
    task automatic frame_sync_cases();
        int at_rest;
        int n;
        int early [6];

        where = "frame_sync cases";
        reset_loop();
        set_brightest(0, 0.6);
        frame();

        // The last reaches the edge detector two ticks after it is taken, on the last tick of the
        // second look.
        n = 125 * expected_code;
        early = '{50, n - 3, n, n + 60, n + 120, n + 139};
        for (int k = 0; k < 6; k++) begin
            where = $sformatf("frame_sync at tick %0d of a frame of code %0d", early[k], expected_code);
            run_frame(early[k], -1, 1);
            n = 125 * expected_code;
            early = '{50, n - 3, n, n + 60, n + 120, n + 139};
        end

        where = "frame_sync doubled";
        run_frame(0, -1, 1);
        run_frame(2, -1, 1);
        run_frame(1, 3, 1);
        where = "frame_sync two ticks wide";
        run_frame(-1, -1, 2);
        where = "frame_sync three ticks wide";
        run_frame(-1, -1, 3);
        where = "frame_sync held high past the frame's end";
        run_frame(-1, -1, 1_000_000);

        where = "frame_sync missing for 60 ms";
        set_brightest(0, 5.0);
        wait_idle(6000);
        settle(at_rest);
    endtask

    // Reset in each phase of a frame, then a clean frame on the next frame_sync
    task automatic reset_mid_frame();
        int at_rest;
        int n;
        int t;
        int points [6];

        set_brightest(4, 2.0);
        reset_loop();
        frame();
        for (int k = 0; k < 6; k++) begin
            n = 125 * expected_code;
            points = '{40, n - 3, n - 2, n, n + 50, n + 110};
            where = $sformatf("reset at tick %0d of a frame of code %0d", points[k], expected_code);

            @(negedge clk);
            frame_sync = 1'b1;
            @(negedge clk);
            frame_sync = 1'b0;
            for (t = -2; t < points[k]; t++)
                @(negedge clk);
            if ((k == 1 || k == 2) && rst_hold !== 1'b1 || k == 3 && sample !== 1'b1 ||
                k == 5 && ref_sel !== 1'b1)
                fail("the phase to be cut is not running");
            reset_loop();

            set_brightest(4, (k % 2) ? 2.0 : 0.4);
            frame();
            settle(at_rest);
        end

        where = "frame_sync during reset";
        @(negedge clk);
        rst_n = 1'b0;
        frame_sync = 1'b1;
        repeat (3)
            @(negedge clk);
        frame_sync = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        first_frame_pending = 1'b1;
        expected_code = 8;
        wait_idle(20);
        frame();
    endtask

    // A die with mismatched decision paths, in bright, dim, R1-band and random scenes
    task automatic die_scenes();
        int at_rest;
        real current_na;

        where = "die from reset, 6 nA";
        reset_loop();
        set_scene(DIE % CHANNELS, 6.0, DIE);
        settle(at_rest);

        current_na = r1_band_light(0.5);
        where = $sformatf("die, R1 band at %0.3f nA", current_na);
        set_scene((DIE + 5) % CHANNELS, current_na, DIE + 100);
        settle(at_rest);

        where = "die, 0.3 nA";
        set_scene((DIE + 9) % CHANNELS, 0.3, DIE + 200);
        settle(at_rest);

        for (int k = 0; k < 3; k++) begin
            current_na = 0.3 * $pow(20.0, unit_random(DIE + 300, k));
            where = $sformatf("die, scene %0d at %0.3f nA", k, current_na);
            set_scene((DIE + 3 * k) % CHANNELS, current_na, DIE + 400 + k);
            settle(at_rest);
        end
    endtask

    // Modes

    // Low-power frames from reset walk and rest as full-power ones, frame by frame
    task automatic low_power_walks();
        int at_rest;
        string walks [2];
        real lights [5];

        lights = '{6.0, 0.1, 0.8, 2.5, r1_band_light(0.5)};
        for (int k = 0; k < 5; k++) begin
            for (int mode = 0; mode < 2; mode++) begin
                where = $sformatf("from reset, %0.3f nA%s", lights[k], mode_note(mode, 1'b0));
                reset_loop();
                lp = mode;
                set_brightest((3 * k) % CHANNELS, lights[k]);
                settle(at_rest);
                walks[mode] = trajectory;
            end
            lp = 1'b0;
            if (walks[1] != walks[0])
                fail($sformatf("low-power codes%s against full-power codes%s", walks[1], walks[0]));
        end
    endtask

    // lp switched at points across a frame, each way, counts from the next frame's start
    task automatic low_power_switches();
        int at_rest;
        int n;
        int points [8];

        where = "before the lp switches";
        reset_loop();
        lp = 1'b0;
        manual = 1'b0;
        set_brightest(7, 1.2);
        settle(at_rest);
        for (int pass = 0; pass < 2; pass++) begin
            lp = pass;
            for (int k = 0; k < 8; k++) begin
                n = 125 * expected_code;
                points = '{40, n - 101, n - 100, n - 99, n, n + 60, n + 120, n + 140};
                where = $sformatf("lp switched to %b at tick %0d of a frame of code %0d", !lp,
                                  points[k], expected_code);
                switch_at(points[k], !lp, 1'b0, 1);
                frame();
            end
        end

        where = "after the lp switches";
        settle(at_rest);
        lp = 1'b0;
    endtask

    // Manual frames across the codes against the equations, the search from the code in force, and
    // manual, code_in and lp switched mid-frame
    task automatic manual_cases();
        int at_rest;
        int codes [8];

        where = "manual frames from reset";
        reset_loop();
        lp = 1'b0;
        set_brightest(2, 1.0);
        manual = 1'b1;
        codes = '{1, 16, 8, 4, 13, 2, 10, 15};
        for (int k = 0; k < 8; k++) begin
            lp = k % 2;
            code_in = codes[k] - 1;
            where = $sformatf("manual frame at code %0d%s", codes[k], mode_note(lp, 1'b0));
            frame();
        end
        lp = 1'b0;

        where = "search after a manual frame at code 16";
        code_in = 4'd15;
        frame();
        manual = 1'b0;
        settle(at_rest);
        where = "search after a manual frame at code 1";
        manual = 1'b1;
        code_in = 4'd0;
        frame();
        manual = 1'b0;
        settle(at_rest);

        where = "manual rising during a search frame";
        switch_at(125 * expected_code / 2, 1'b0, 1'b1, 5);
        frame();
        where = "code_in and lp changed during the second look of a manual frame";
        switch_at(125 * 5 + 120, 1'b1, 1'b1, 12);
        frame();
        where = "manual falling as cmp_en rises in a low-power manual frame";
        switch_at(125 * 12 - 100, 1'b1, 1'b0, 3);
        frame();
        where = "low-power search from the code in force";
        frame();
        where = "manual rising on the last tick of the second look";
        switch_at(125 * expected_code + 140, 1'b0, 1'b1, 16);
        frame();
        where = "manual falling early in a manual frame";
        switch_at(60, 1'b0, 1'b0, 1);
        frame();
        where = "search after the manual switches";
        settle(at_rest);
        code_in = 4'd0;
    endtask

    // A mismatched die in low-power and manual frames, and switched between them mid-run
    task automatic die_modes();
        int at_rest;
        int manual_code;
        real current_na;

        current_na = 0.3 * $pow(20.0, unit_random(DIE + 600, 0));
        where = $sformatf("die, low power, %0.3f nA", current_na);
        reset_loop();
        lp = 1'b1;
        manual = 1'b0;
        set_scene((DIE + 2) % CHANNELS, current_na, DIE + 600);
        settle(at_rest);

        manual_code = 2 + $rtoi(14.0 * unit_random(DIE + 600, 1));
        where = $sformatf("die, manual frames at codes 1, 16 and %0d", manual_code);
        manual = 1'b1;
        code_in = 4'd0;
        frame();
        code_in = 4'd15;
        frame();
        code_in = manual_code - 1;
        frame();
        where = "die, manual falling mid-frame";
        switch_at(125 * manual_code / 2, 1'b1, 1'b0, 1);
        frame();
        where = "die, search after the manual frames";
        settle(at_rest);

        where = "die, lp falling as cmp_en rises";
        switch_at(125 * expected_code - 100, 1'b0, 1'b0, 1);
        frame();
        settle(at_rest);

        current_na = r1_band_light(0.3);
        where = $sformatf("die, R1 band at %0.3f nA, low power", current_na);
        lp = 1'b1;
        set_scene((DIE + 11) % CHANNELS, current_na, DIE + 700);
        settle(at_rest);
        lp = 1'b0;
        code_in = 4'd0;
    endtask

    // Records

    // Settled code from reset over a light sweep, one line a point
    task automatic sweep_record(input real first_na, input real last_na, input real ratio);
        int at_rest;
        real current_na;

        current_na = first_na;
        while (current_na <= last_na * 1.000001) begin
            where = $sformatf("light sweep, %0.4f nA", current_na);
            reset_loop();
            set_brightest(5, current_na);
            settle(at_rest);
            $display("sweep %s %0.4f %0d %0d", corner_name(), current_na, code + 5'd1, at_rest);
            current_na = current_na * ratio;
        end
    endtask

    // A random scene from reset: every channel log-uniform over 0.1 to 6 nA. The line gives the
    // brightest channel's offset and place in the window after the last frame, then the code of
    // every frame and the code after the last.
    task automatic scene_record(input int scene, input int frames);
        int brightest;
        int failures_before;
        real position;
        string codes;

        brightest = 0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            light[channel] = 0.1 * $pow(60.0, unit_random(scene + 5000, channel)) * NANOAMP;
            if (light[channel] > light[brightest])
                brightest = channel;
        end

        where = $sformatf("scene %0d", scene);
        failures_before = failure_count;
        reset_loop();
        codes = "";
        repeat (frames) begin
            codes = {codes, $sformatf(" %0d", code + 5'd1)};
            frame();
        end
        codes = {codes, $sformatf(" %0d", code + 5'd1)};
        position = (held[brightest] - VREF_V) / (VREF_HALF_V - VREF_V);
        $display("scene %0d %s %0d %0.4f %0.2f %0.4f %0d%s", scene, corner_name(), brightest,
                 light[brightest] / NANOAMP, 1.0e3 * offset[brightest], position,
                 failure_count - failures_before, codes);
    endtask

endmodule
