`timescale 1ns / 1ns

// Integration-time search for the pixel array. Each frame starts on a rising frame_sync, taken
// through a two-flop synchroniser: the photodiodes integrate for 125 * (code + 1) clock ticks, the
// hold capacitors are reset and sampled, and the comparators are read first against vref
// (saturated) and then against vref_half (low_swing), so that the code steps down after saturation
// or up after a low swing. lp, manual and code_in are taken at each frame's start: lp keeps cmp_en
// low except from 100 ticks before the sample to the end of the second look, and manual runs the
// frame at code_in with the search idle. From the release of rst_n until the first frame's own
// hold reset, a two-tick hold reset every 10 ticks keeps the floating holds at the dark level once
// the supply has settled, and each of these pulses ends at least one idle tick before that reset.
module alr_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        frame_sync,
    input  logic [15:0] sat,
    input  logic        lp,
    input  logic        manual,
    input  logic [3:0]  code_in,
    output logic        rst_pd_b,
    output logic        rst_hold,
    output logic        sample,
    output logic        ref_sel,
    output logic        cmp_en,
    output logic [3:0]  code,
    output logic        saturated,
    output logic        low_swing
);

    typedef enum logic [2:0] {
        WAIT,
        INTEGRATE,
        HOLD_RESET,
        GAP_BEFORE,
        SAMPLE,
        GAP_AFTER,
        PD_RESET,
        SECOND_LOOK
    } phase_t;

    localparam int COUNT_BITS = 11;
    localparam logic [COUNT_BITS-1:0] HOLD_RESET_TICKS = 2;
    localparam logic [COUNT_BITS-1:0] PD_RESET_TICKS = 99;
    localparam logic [COUNT_BITS-1:0] SECOND_LOOK_TICKS = 40;
    localparam logic [3:0] DARK_PERIOD_TICKS = 10;
    // Integrate ticks still to come after the one at which cmp_en rises. The integrate phase ends
    // three ticks before the sample, so this puts the rise 100 ticks before the sample.
    localparam logic [COUNT_BITS-1:0] WAKE_COUNT = 96;

    // Comparator OR and synchroniser
    logic sat_any;
    logic sat_meta;
    logic sat_sync;

    assign sat_any = |sat;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sat_meta <= 1'b0;
            sat_sync <= 1'b0;
        end else begin
            sat_meta <= sat_any;
            sat_sync <= sat_meta;
        end
    end

    // Frame start
    // frame_sync may come from another clock domain, so it takes two flops before the edge
    // detector, which delays each frame by two ticks.
    logic frame_sync_meta;
    logic frame_sync_sync;
    logic frame_sync_last;
    logic frame_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_sync_meta <= 1'b0;
            frame_sync_sync <= 1'b0;
            frame_sync_last <= 1'b0;
        end else begin
            frame_sync_meta <= frame_sync;
            frame_sync_sync <= frame_sync_meta;
            frame_sync_last <= frame_sync_sync;
        end
    end

    assign frame_start = frame_sync_sync && !frame_sync_last;

    // Sequencer
    phase_t phase;
    phase_t phase_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic [COUNT_BITS-1:0] integrate_ticks;
    logic phase_done;
    logic frame_begins;
    logic [3:0] frame_code;

    assign frame_begins = (phase == WAIT) && frame_start;
    assign frame_code = manual ? code_in : code;
    assign phase_done = (count == '0);

    // The integrate phase ends three ticks early, so the photodiode sees exactly N ticks up to
    // the sample.
    assign integrate_ticks = COUNT_BITS'(125) * ({7'd0, frame_code} + 1'b1) - 3'd3;

    always_comb begin
        phase_next = phase;
        count_next = count - 1'b1;
        if (phase == WAIT) begin
            count_next = '0;
            if (frame_begins) begin
                phase_next = INTEGRATE;
                count_next = integrate_ticks - 1'b1;
            end
        end else if (phase_done) begin
            count_next = '0;
            case (phase)
                INTEGRATE: begin
                    phase_next = HOLD_RESET;
                    count_next = HOLD_RESET_TICKS - 1'b1;
                end
                HOLD_RESET:  phase_next = GAP_BEFORE;
                GAP_BEFORE:  phase_next = SAMPLE;
                SAMPLE:      phase_next = GAP_AFTER;
                GAP_AFTER: begin
                    phase_next = PD_RESET;
                    count_next = PD_RESET_TICKS - 1'b1;
                end
                PD_RESET: begin
                    phase_next = SECOND_LOOK;
                    count_next = SECOND_LOOK_TICKS - 1'b1;
                end
                default:     phase_next = WAIT;
            endcase
        end
    end

    // Start-up hold resets
    // dark_tick leaves reset at the last tick of its period, so the first edge after the release
    // of rst_n starts a pulse. A pulse starts only where at least three integrate ticks remain,
    // its own first tick included, so that it ends one idle tick before the frame's own hold
    // reset. Its second tick follows only a first one.
    logic powering_up;
    logic [3:0] dark_tick;
    logic [3:0] dark_tick_next;
    logic dark_room;
    logic dark_pulse;

    assign dark_tick_next = (dark_tick == DARK_PERIOD_TICKS - 1'b1) ? 4'd0 : dark_tick + 1'b1;
    assign dark_room = (phase_next == WAIT) ||
                       (phase_next == INTEGRATE && count_next >= COUNT_BITS'(2));
    assign dark_pulse = powering_up &&
                        ((dark_tick_next == 4'd0 && dark_room) || (dark_tick_next == 4'd1 && rst_hold));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            powering_up <= 1'b1;
            dark_tick <= DARK_PERIOD_TICKS - 1'b1;
        end else begin
            if (phase_next == HOLD_RESET)
                powering_up <= 1'b0;
            if (powering_up)
                dark_tick <= dark_tick_next;
        end
    end

    // Frame settings
    logic low_power;
    logic low_power_next;
    logic manual_frame;
    logic comparators_off;

    assign low_power_next = frame_begins ? lp : low_power;
    assign comparators_off = low_power_next &&
                             ((phase_next == WAIT) ||
                              (phase_next == INTEGRATE && count_next > WAKE_COUNT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_power <= 1'b0;
            manual_frame <= 1'b0;
        end else if (frame_begins) begin
            low_power <= lp;
            manual_frame <= manual;
        end
    end

    // The controls are decoded from the next phase and registered, so the analog side never sees
    // a decoding glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= WAIT;
            count <= '0;
            rst_pd_b <= 1'b0;
            rst_hold <= 1'b0;
            sample <= 1'b0;
            ref_sel <= 1'b0;
            cmp_en <= 1'b1;
        end else begin
            phase <= phase_next;
            count <= count_next;
            rst_pd_b <= (phase_next == INTEGRATE) || (phase_next == HOLD_RESET) ||
                        (phase_next == GAP_BEFORE) || (phase_next == SAMPLE) ||
                        (phase_next == GAP_AFTER);
            rst_hold <= (phase_next == HOLD_RESET) || dark_pulse;
            sample <= (phase_next == SAMPLE);
            ref_sel <= (phase_next == SECOND_LOOK);
            cmp_en <= !comparators_off;
        end
    end

    // Decisions and code
    logic low_swing_next;

    assign low_swing_next = !sat_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            saturated <= 1'b0;
            low_swing <= 1'b0;
            code <= 4'd7;
        end else if (frame_begins) begin
            if (manual)
                code <= code_in;
        end else if (phase_done) begin
            if (phase == PD_RESET)
                saturated <= sat_sync;
            if (phase == SECOND_LOOK)
                low_swing <= low_swing_next;
            if (phase == SECOND_LOOK && !manual_frame) begin
                if (saturated && code != 4'd0)
                    code <= code - 1'b1;
                else if (!saturated && low_swing_next && code != 4'd15)
                    code <= code + 1'b1;
            end
        end
    end

endmodule
