`timescale 1ns / 1ns

// Self-checking testbench for the integration-time controller
module alr_ctrl_tb;

    localparam int TICK_NS = 10_000;
    localparam int TAIL_TICKS = 30;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        frame_sync = 1'b0;
    logic [15:0] sat = '0;
    logic        lp = 1'b0;
    logic        manual = 1'b0;
    logic [3:0]  code_in = 4'd0;
    logic        rst_pd_b;
    logic        rst_hold;
    logic        sample;
    logic        ref_sel;
    logic        cmp_en;
    logic [3:0]  code;
    logic        saturated;
    logic        low_swing;

    alr_ctrl dut (.*);

    always #(TICK_NS / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // A reduction XOR is unknown when any bit is
    function automatic bit outputs_known();
        return (^{rst_pd_b, rst_hold, sample, ref_sel, cmp_en, code, saturated, low_swing}) !== 1'bx;
    endfunction

    // Inputs change on the falling edge, outputs are read just before it
    task automatic next_tick();
        @(negedge clk);
    endtask

    // Comparator model for one frame: sat_first is the comparator state while ref_sel is low,
    // sat_second while it is high. late_tick, when not negative, keeps sat low in the first look
    // until that tick of the frame. frame_sync is high for sync_ticks rising edges. At switch_tick,
    // when not negative, lp, manual and code_in take the next values, which count from the next
    // frame on.
    typedef struct packed {
        logic [15:0] sat_first;
        logic [15:0] sat_second;
        int          late_tick;
        int          early_sync_tick;
        int          sync_ticks;
        int          switch_tick;
        logic        next_lp;
        logic        next_manual;
        logic [3:0]  next_code_in;
    } frame_stimulus_t;

    // lp of the last frame started, which sets cmp_en until the next frame's start
    logic lp_in_force = 1'b0;

    // rst_pd_b, rst_hold, sample and ref_sel of the timing table at tick f of a frame
    function automatic logic [3:0] table_controls(input int f, input int n);
        return {f >= 0 && f < n + 2, f == n - 3 || f == n - 2, f == n, f >= n + 101 && f < n + 141};
    endfunction

    // cmp_en at tick f of a frame taken with lp at low_power, after a frame taken with lp at
    // low_power_before
    function automatic logic table_cmp_en(input int f, input int n, input logic low_power,
                                          input logic low_power_before);
        if (f < 0)
            return !low_power_before;
        return !low_power || (f >= n - 100 && f < n + 141);
    endfunction

    function automatic frame_stimulus_t plain_stimulus(input logic [15:0] sat_first,
                                                       input logic [15:0] sat_second);
        frame_stimulus_t plain;
        plain.sat_first = sat_first;
        plain.sat_second = sat_second;
        plain.late_tick = -1;
        plain.early_sync_tick = -1;
        plain.sync_ticks = 1;
        plain.switch_tick = -1;
        plain.next_lp = 1'b0;
        plain.next_manual = 1'b0;
        plain.next_code_in = 4'd0;
        return plain;
    endfunction

    // One frame from frame_sync to TAIL_TICKS ticks after its end. The edge that takes frame_sync
    // starts tick -2, and the frame starts two edges later. Every control is compared with the
    // timing table at every tick, and the decisions and code at the strobes.
    task automatic run_frame(input frame_stimulus_t stimulus, input string name);
        int ticks;
        int n;
        int wrong_pd;
        int wrong_hold;
        int wrong_sample;
        int wrong_ref;
        int wrong_cmp;
        int first_wrong;
        int unknown_ticks;
        int first_pd;
        logic [3:0] code_before;
        logic [3:0] frame_code;
        logic frame_lp;
        logic frame_manual;
        logic saturated_before;
        logic low_swing_before;
        logic expect_saturated;
        logic expect_low_swing;
        logic [3:0] expect_code;
        logic expected_pd;
        logic expected_hold;
        logic expected_sample;
        logic expected_ref;
        logic expected_cmp;

        code_before = code;
        frame_lp = lp;
        frame_manual = manual;
        frame_code = manual ? code_in : code_before;
        saturated_before = saturated;
        low_swing_before = low_swing;
        n = 125 * (frame_code + 1);
        ticks = n + 141 + TAIL_TICKS;
        wrong_pd = 0;
        wrong_hold = 0;
        wrong_sample = 0;
        wrong_ref = 0;
        wrong_cmp = 0;
        first_wrong = -3;
        unknown_ticks = 0;
        first_pd = -3;

        // The synchroniser takes two edges, so a comparator that flips on the last tick of the
        // settle phase is read only in the next frame.
        expect_saturated = |stimulus.sat_first && stimulus.late_tick <= n + 99;
        expect_low_swing = ~|stimulus.sat_second;
        expect_code = frame_code;
        if (!frame_manual && expect_saturated && frame_code != 0)
            expect_code = frame_code - 1;
        else if (!frame_manual && !expect_saturated && expect_low_swing && frame_code != 15)
            expect_code = frame_code + 1;

        frame_sync = 1'b1;
        sat = (stimulus.late_tick >= 0) ? '0 : stimulus.sat_first;
        next_tick();
        frame_sync = (stimulus.sync_ticks > 1);

        for (int t = -2; t < ticks; t++) begin
            {expected_pd, expected_hold, expected_sample, expected_ref} = table_controls(t, n);
            expected_cmp = table_cmp_en(t, n, frame_lp, lp_in_force);

            if (!outputs_known()) unknown_ticks++;
            if (rst_pd_b !== expected_pd) wrong_pd++;
            if (rst_hold !== expected_hold) wrong_hold++;
            if (sample !== expected_sample) wrong_sample++;
            if (ref_sel !== expected_ref) wrong_ref++;
            if (cmp_en !== expected_cmp) wrong_cmp++;
            if (first_wrong < -2 && {rst_pd_b, rst_hold, sample, ref_sel, cmp_en} !==
                {expected_pd, expected_hold, expected_sample, expected_ref, expected_cmp})
                first_wrong = t;
            if (first_pd < -2 && rst_pd_b === 1'b1)
                first_pd = t;

            // The code moves at the frame's start only in manual mode
            if (t == -1) begin
                check(code === code_before, $sformatf("%s: code moved before the frame's start", name));
            end
            if (t == 0) begin
                check(code === frame_code,
                      $sformatf("%s: code is %0d at the frame's start, expected %0d", name, code, frame_code));
            end

            // Decisions hold their old values up to their strobe edges
            if (t == n + 100) begin
                check(saturated === saturated_before,
                      $sformatf("%s: saturated moved before its strobe", name));
            end
            if (t == n + 101) begin
                check(saturated === expect_saturated,
                      $sformatf("%s: saturated is %b, expected %b", name, saturated, expect_saturated));
            end
            if (t == n + 140) begin
                check(code === frame_code && low_swing === low_swing_before,
                      $sformatf("%s: code or low_swing moved before the end of the second look", name));
            end
            if (t == n + 141) begin
                check(low_swing === expect_low_swing,
                      $sformatf("%s: low_swing is %b, expected %b", name, low_swing, expect_low_swing));
                check(code === expect_code,
                      $sformatf("%s: code is %0d, expected %0d", name, code, expect_code));
            end

            // Comparator inputs for the next tick, as the analog side would give them
            if (ref_sel || (t + 1 == n + 101))
                sat = stimulus.sat_second;
            else if (stimulus.late_tick >= 0 && t + 1 < stimulus.late_tick)
                sat = '0;
            else
                sat = stimulus.sat_first;
            if (t + 1 >= n + 141)
                sat = stimulus.sat_second;

            frame_sync = (t + 3 < stimulus.sync_ticks) ||
                         (stimulus.early_sync_tick >= 0 && t + 1 == stimulus.early_sync_tick);
            if (stimulus.switch_tick >= 0 && t + 1 == stimulus.switch_tick) begin
                lp = stimulus.next_lp;
                manual = stimulus.next_manual;
                code_in = stimulus.next_code_in;
            end
            next_tick();
        end
        frame_sync = 1'b0;
        lp_in_force = frame_lp;

        check(unknown_ticks == 0, $sformatf("%s: outputs unknown in %0d ticks", name, unknown_ticks));
        check(first_pd == 0, $sformatf("%s: the frame started at tick %0d, expected two ticks after frame_sync",
                                       name, first_pd));
        check(wrong_pd == 0, $sformatf("%s: rst_pd_b wrong in %0d ticks (N = %0d, first tick %0d)",
                                       name, wrong_pd, n, first_wrong));
        check(wrong_hold == 0, $sformatf("%s: rst_hold wrong in %0d ticks (N = %0d, first tick %0d)",
                                         name, wrong_hold, n, first_wrong));
        check(wrong_sample == 0, $sformatf("%s: sample wrong in %0d ticks (N = %0d, first tick %0d)",
                                           name, wrong_sample, n, first_wrong));
        check(wrong_ref == 0, $sformatf("%s: ref_sel wrong in %0d ticks (N = %0d, first tick %0d)",
                                        name, wrong_ref, n, first_wrong));
        check(wrong_cmp == 0, $sformatf("%s: cmp_en wrong in %0d ticks (N = %0d, lp %b, first tick %0d)",
                                        name, wrong_cmp, n, frame_lp, first_wrong));
    endtask

    // No frame may start without a frame_sync
    task automatic check_quiet(input int ticks, input string name);
        int moved;
        logic [3:0] code_before;
        logic cmp_en_before;

        moved = 0;
        code_before = code;
        cmp_en_before = cmp_en;
        for (int t = 0; t < ticks; t++) begin
            if ({rst_pd_b, rst_hold, sample, ref_sel} !== 4'b0000 || code !== code_before ||
                cmp_en !== cmp_en_before)
                moved++;
            next_tick();
        end
        check(moved == 0, $sformatf("%s: controls moved in %0d idle ticks", name, moved));
    endtask

    // Start-up hold resets, from the release of rst_n through the first frame. Called on the
    // falling edge at which rst_n rose, so the next rising edge starts tick 0. frame_sync is seen
    // by the edge that starts tick sync_tick, and the frame starts two ticks later. A start-up
    // pulse begins on every tenth tick and is left out where it would not end one idle tick before
    // the frame's own hold reset. cmp_en is high from the release to the frame's start.
    task automatic check_startup(input int sync_tick, input string name);
        int n;
        int f;
        int start;
        int frame_tick;
        int ticks;
        int wrong;
        int first_wrong;
        int pulses;
        int last_pulse;
        int unknown_ticks;
        logic [3:0] code_before;
        logic [3:0] expect_code;
        logic [4:0] expected;

        code_before = code;
        expect_code = (code_before == 15) ? code_before : code_before + 1'b1;
        n = 125 * (code_before + 1);
        frame_tick = sync_tick + 2;
        ticks = frame_tick + n + 141 + TAIL_TICKS;
        wrong = 0;
        first_wrong = -1;
        pulses = 0;
        last_pulse = -1;
        unknown_ticks = 0;
        sat = '0;
        lp_in_force = 1'b0;

        frame_sync = (sync_tick == 0);
        next_tick();
        for (int t = 0; t < ticks; t++) begin
            f = t - frame_tick;
            start = t - t % 10;
            expected = {table_controls(f, n), table_cmp_en(f, n, lp, 1'b0)};
            expected[3] |= t % 10 < 2 && (start < frame_tick || start - frame_tick <= n - 6);

            if (!outputs_known())
                unknown_ticks++;
            if ({rst_pd_b, rst_hold, sample, ref_sel, cmp_en} !== expected) begin
                wrong++;
                if (first_wrong < 0)
                    first_wrong = t;
            end
            if (rst_hold === 1'b1 && f < n - 3 && t % 10 == 0) begin
                pulses++;
                last_pulse = t;
            end
            if (t == 0)
                check(rst_hold === 1'b1, $sformatf("%s: no hold reset on the first tick", name));

            frame_sync = (t + 1 == sync_tick);
            next_tick();
        end
        frame_sync = 1'b0;
        lp_in_force = lp;

        check(unknown_ticks == 0, $sformatf("%s: outputs unknown in %0d ticks", name, unknown_ticks));
        check(wrong == 0, $sformatf("%s: controls wrong in %0d ticks, first at tick %0d (frame from tick %0d, N = %0d)",
                                    name, wrong, first_wrong, frame_tick, n));
        check(pulses == (frame_tick + n - 6) / 10 + 1 && last_pulse == 10 * ((frame_tick + n - 6) / 10),
              $sformatf("%s: %0d start-up pulses, the last at tick %0d", name, pulses, last_pulse));
        check(code === expect_code, $sformatf("%s: code is %0d, expected %0d", name, code, expect_code));
    endtask

    // Releases rst_n from a three-tick reset on a falling edge, with the code reset to 7
    // A one-tick frame_sync, then the given number of ticks into the frame
    task automatic start_frame(input int ticks);
        frame_sync = 1'b1;
        next_tick();
        frame_sync = 1'b0;
        repeat (ticks) next_tick();
    endtask

    task automatic release_reset();
        #(TICK_NS / 4) rst_n = 1'b0;
        repeat (3) next_tick();
        rst_n = 1'b1;
    endtask

    // A two-tick frame_sync from another clock domain, rising offset_ns after a rising edge. The
    // third rising edge after its rise starts the frame, which runs once with the search.
    task automatic async_frame(input int offset_ns, input string name);
        int edges;
        int samples;
        logic [3:0] code_before;
        logic [3:0] expect_code;

        code_before = code;
        expect_code = (code_before == 15) ? code_before : code_before + 1'b1;
        sat = '0;
        @(posedge clk);
        #(offset_ns) frame_sync = 1'b1;
        frame_sync <= #(2 * TICK_NS) 1'b0;
        edges = 0;
        while (rst_pd_b !== 1'b1 && edges < 10) begin
            @(posedge clk);
            edges++;
            #1;
        end
        check(edges == 3, $sformatf("%s: frame started at rising edge %0d after frame_sync", name, edges));

        samples = 0;
        edges = 0;
        while (ref_sel !== 1'b1 && edges < 2500) begin
            next_tick();
            edges++;
            samples += (sample === 1'b1);
        end
        while (ref_sel !== 1'b0 && edges < 2500) begin
            next_tick();
            edges++;
        end
        check(samples == 1 && edges < 2500, $sformatf("%s: %0d samples in %0d ticks", name, samples, edges));
        check(code === expect_code, $sformatf("%s: code is %0d, expected %0d", name, code, expect_code));
    endtask

    // Whole run: no rst_hold run longer than two ticks, and one idle tick on both sides of a sample
    int hold_run = 0;
    int longest_hold_run = 0;
    int sample_next_to_hold = 0;
    logic hold_before = 1'b0;
    logic sample_before = 1'b0;

    always @(negedge clk) begin
        hold_run = (rst_hold === 1'b1) ? hold_run + 1 : 0;
        if (hold_run > longest_hold_run)
            longest_hold_run = hold_run;
        if (sample === 1'b1 && (rst_hold !== 1'b0 || hold_before !== 1'b0) ||
            rst_hold === 1'b1 && sample_before === 1'b1)
            sample_next_to_hold++;
        hold_before = rst_hold;
        sample_before = sample;
    end

    frame_stimulus_t stimulus;

    initial begin
        stimulus = plain_stimulus('0, '0);

        // Reset, with the clock and frame_sync running
        repeat (3) next_tick();
        check(outputs_known(), "outputs unknown during reset");
        check({rst_pd_b, rst_hold, sample, ref_sel} === 4'b0000, "controls not low during reset");
        check(cmp_en === 1'b1, "cmp_en not high during reset");
        check(code === 4'd7, $sformatf("reset code is %0d, expected 7", code));
        check(saturated === 1'b0 && low_swing === 1'b0, "decisions not clear during reset");
        frame_sync = 1'b1;
        sat = '1;
        repeat (3) next_tick();
        check({rst_pd_b, rst_hold, sample, ref_sel} === 4'b0000,
              "frame_sync started a frame during reset");
        frame_sync = 1'b0;
        sat = '0;
        rst_n = 1'b1;
        check_startup(5, "frame_sync soon after the first release");

        // frame_sync with the release, and at every phase of the start-up period against the
        // frame's hold reset, then long after the release
        for (int sync_tick = 0; sync_tick < 10; sync_tick++) begin
            release_reset();
            check_startup(sync_tick, $sformatf("frame_sync at tick %0d after release", sync_tick));
        end
        release_reset();
        check_startup(457, "frame_sync long after release");
        release_reset();
        check_startup(5000, "frame_sync 50 ms after release");
        check_quiet(20, "after the start-up frame");

        // Constant saturation: the code walks down to 0 and stays there. Each frame drives a
        // different input of the OR.
        for (int frame = 0; frame < 16; frame++) begin
            stimulus.sat_first = 16'd1 << frame;
            stimulus.sat_second = 16'd1 << frame;
            stimulus.late_tick = -1;
            stimulus.early_sync_tick = -1;
            run_frame(stimulus, $sformatf("saturated frame %0d", frame));
        end
        check(code === 4'd0, $sformatf("code %0d after constant saturation, expected 0", code));

        // Constant low swing: the code walks up to 15 and stays there
        for (int frame = 0; frame < 18; frame++) begin
            stimulus.sat_first = '0;
            stimulus.sat_second = '0;
            stimulus.late_tick = -1;
            stimulus.early_sync_tick = -1;
            run_frame(stimulus, $sformatf("low swing frame %0d", frame));
        end
        check(code === 4'd15, $sformatf("code %0d after constant low swing, expected 15", code));

        // Held value inside the window: the code stays
        stimulus.sat_first = '0;
        stimulus.sat_second = 16'h8000;
        stimulus.late_tick = -1;
        stimulus.early_sync_tick = -1;
        run_frame(stimulus, "inside the window");

        // Saturation that appears only near the end of the settle phase is still strobed
        stimulus.sat_first = 16'h0100;
        stimulus.sat_second = 16'h0100;
        stimulus.late_tick = 125 * (code + 1) + 99;
        run_frame(stimulus, "late saturation");
        check(code === 4'd14, $sformatf("code %0d after late saturation, expected 14", code));

        stimulus.late_tick = 125 * (code + 1) + 100;
        run_frame(stimulus, "saturation too late for the synchroniser");
        check(code === 4'd14, $sformatf("code %0d after a missed late saturation, expected 14", code));

        // frame_sync during integration is ignored, and so is one that reaches the edge detector
        // on the last tick of the second look, two ticks after it is taken
        stimulus.sat_first = '0;
        stimulus.sat_second = 16'h0001;
        stimulus.late_tick = -1;
        stimulus.early_sync_tick = 500;
        run_frame(stimulus, "frame_sync during integration");
        stimulus.early_sync_tick = 125 * (code + 1) + 139;
        run_frame(stimulus, "frame_sync at the end of the second look");
        check_quiet(40, "after an early frame_sync");

        // A frame_sync held high starts one frame only
        frame_sync = 1'b1;
        repeat (3000) next_tick();
        frame_sync = 1'b0;
        check_quiet(20, "after a long frame_sync");

        // Reset in the middle of a frame clears the controls at once
        stimulus.sat_first = 16'hffff;
        stimulus.sat_second = 16'hffff;
        stimulus.early_sync_tick = -1;
        run_frame(stimulus, "before reset");
        start_frame(100);
        check(rst_pd_b === 1'b1, "no frame running before the mid-frame reset");
        #(TICK_NS / 4) rst_n = 1'b0;
        #1;
        check({rst_pd_b, rst_hold, sample, ref_sel} === 4'b0000 && code === 4'd7,
              "mid-frame reset did not clear the controls and code");
        repeat (5) next_tick();
        rst_n = 1'b1;
        check_startup(60, "after the mid-frame reset");

        // Later frames carry no start-up pulse
        stimulus.sat_first = '0;
        stimulus.sat_second = 16'h0002;
        run_frame(stimulus, "frame after the mid-frame reset");

        // A two-tick frame_sync starts one frame
        stimulus = plain_stimulus('0, 16'h0002);
        stimulus.sync_ticks = 2;
        run_frame(stimulus, "two-tick frame_sync");
        check_quiet(20, "after a two-tick frame_sync");

        // frame_sync from another clock domain
        async_frame(1, "frame_sync rising 1 ns after an edge");
        check_quiet(20, "after a frame_sync rising after an edge");
        async_frame(TICK_NS - 1, "frame_sync rising 1 ns before an edge");
        check_quiet(20, "after a frame_sync rising before an edge");

        // Low-power frames: the code walks down to 0 and up to 3 as with lp low
        lp = 1'b1;
        for (int frame = 0; frame < 16; frame++)
            run_frame(plain_stimulus(16'd1 << frame, 16'd1 << frame),
                      $sformatf("low-power saturated frame %0d", frame));
        check(code === 4'd0, $sformatf("code %0d after low-power saturation, expected 0", code));
        check_quiet(20, "after a low-power frame");
        for (int frame = 0; frame < 3; frame++)
            run_frame(plain_stimulus('0, '0), $sformatf("low-power low swing frame %0d", frame));
        check(code === 4'd3, $sformatf("code %0d after low-power low swing, expected 3", code));

        // lp switched mid-frame takes effect at the next frame's start
        stimulus = plain_stimulus('0, 16'h0004);
        stimulus.switch_tick = 60;
        stimulus.next_lp = 1'b0;
        run_frame(stimulus, "lp falling during integration");
        stimulus.switch_tick = 125 * (code + 1) + 120;
        stimulus.next_lp = 1'b1;
        run_frame(stimulus, "lp rising during the second look");
        stimulus.switch_tick = 125 * (code + 1) - 100;
        stimulus.next_lp = 1'b0;
        run_frame(stimulus, "lp falling as cmp_en rises");
        stimulus.switch_tick = 125 * (code + 1) + 141;
        stimulus.next_lp = 1'b1;
        run_frame(stimulus, "lp rising at the end of the second look");
        stimulus.switch_tick = -1;
        run_frame(stimulus, "low-power frame after the switches");
        check_quiet(20, "after the lp switches");
        lp = 1'b0;
        run_frame(stimulus, "full-power frame after a low-power one");
        check(code === 4'd3, $sformatf("code %0d after the lp switches, expected 3", code));

        // Manual frames: code_in taken at the frame's start and kept against the decisions, which
        // are still reported
        manual = 1'b1;
        code_in = 4'd0;
        run_frame(plain_stimulus('0, '0), "manual code 0 against a low swing");
        code_in = 4'd15;
        run_frame(plain_stimulus(16'h0200, 16'h0200), "manual code 15 against saturation");
        code_in = 4'd5;
        run_frame(plain_stimulus(16'h0020, 16'h0020), "manual code 5 against saturation");
        code_in = 4'd9;
        run_frame(plain_stimulus('0, '0), "manual code 9 against a low swing");
        lp = 1'b1;
        code_in = 4'd0;
        run_frame(plain_stimulus('0, 16'h0001), "low-power manual code 0");
        code_in = 4'd15;
        run_frame(plain_stimulus('0, '0), "low-power manual code 15");
        lp = 1'b0;
        check(code === 4'd15, $sformatf("code %0d after the manual frames, expected 15", code));

        // manual and code_in switched mid-frame take effect at the next frame's start, and the
        // search goes on from the code in force
        code_in = 4'd12;
        stimulus = plain_stimulus('0, '0);
        stimulus.switch_tick = 200;
        stimulus.next_manual = 1'b1;
        stimulus.next_code_in = 4'd2;
        run_frame(stimulus, "code_in changed during a manual frame");
        stimulus.switch_tick = 125 * 3 + 110;
        stimulus.next_manual = 1'b0;
        stimulus.next_code_in = 4'd7;
        run_frame(stimulus, "manual falling during the second look");
        check(code === 4'd2, $sformatf("code %0d after the last manual frame, expected 2", code));
        stimulus = plain_stimulus('0, '0);
        run_frame(stimulus, "search from the code in force");
        check(code === 4'd3, $sformatf("code %0d after the first search frame, expected 3", code));
        stimulus = plain_stimulus(16'h0800, 16'h0800);
        stimulus.switch_tick = 300;
        stimulus.next_manual = 1'b1;
        stimulus.next_code_in = 4'd11;
        run_frame(stimulus, "manual rising during a search frame");
        check(code === 4'd2, $sformatf("code %0d after the search frame, expected 2", code));
        run_frame(plain_stimulus('0, 16'h0040), "manual frame after the switch");
        manual = 1'b0;
        code_in = 4'bxxxx;
        run_frame(plain_stimulus(16'h0001, 16'h0001), "search with code_in unknown");
        run_frame(plain_stimulus('0, '0), "search with code_in unknown, low swing");
        check(code === 4'd11, $sformatf("code %0d after the switch back to the search, expected 11", code));
        code_in = 4'd0;

        // Reset during a low-power frame raises cmp_en at once and keeps it high until the next
        // frame's start
        lp = 1'b1;
        run_frame(plain_stimulus('0, 16'h0002), "low-power frame before reset");
        start_frame(200);
        check(rst_pd_b === 1'b1 && cmp_en === 1'b0, "no low-power frame running before the reset");
        #(TICK_NS / 4) rst_n = 1'b0;
        #1;
        check(cmp_en === 1'b1 && code === 4'd7, "reset in a low-power frame left cmp_en low or the code");
        repeat (5) next_tick();
        rst_n = 1'b1;
        check_startup(30, "low-power frame after reset");
        lp = 1'b0;
        run_frame(plain_stimulus('0, 16'h0002), "full-power frame after reset");

        check(longest_hold_run == 2, $sformatf("rst_hold high for %0d ticks in a row", longest_hold_run));
        check(sample_next_to_hold == 0,
              $sformatf("sample overlaps or touches rst_hold in %0d ticks", sample_next_to_hold));

        if (failed != 0)
            $fatal(1, "alr_ctrl testbench failed");
        $finish;
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
