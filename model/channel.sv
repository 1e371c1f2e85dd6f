`timescale 1ns / 1ps

// Real-number model of one pixel channel. The photodiode integrates its current on its capacitance
// from the reset level down to the clamp of its junction, the sample shares its charge with the
// hold capacitor and leaves a pedestal, the hold node leaks, and the follower and the replica map
// the held value and the selected threshold to the comparator inputs, whose decision stays low
// while cmp_en is low and for a wake-up time after it rises. The state is kept as a level and the
// time it was taken, so the model is evaluated on events and needs no analog solver.
module channel #(
    parameter real TEMP_C = 27.0,

    // photodiode
    parameter real C_PD = 8.05e-12,
    parameter real C_PD_SLOPE = 0.0,
    parameter real PD_RESET_V = 1.8,
    parameter real PD_LEAK_A = 0.0,
    parameter real PD_LEAK_SLOPE = 0.0,
    parameter real CLAMP_GROUND_A = 1.0e-11,
    parameter real CLAMP_N = 1.0,

    // sample and hold
    parameter real C_HOLD = 2.0e-12,
    parameter real HOLD_RESET_V = 1.8,
    parameter real PEDESTAL_V = 0.0,
    parameter real PEDESTAL_SLOPE = 0.0,
    parameter real PEDESTAL_CURVE = 0.0,
    parameter real HOLD_LEAK_A = 0.0,
    parameter real HOLD_LEAK_SLOPE = 0.0,
    // charging current below the span, extrapolated to ground, and its e-fold
    parameter real HOLD_REVERSE_A = 0.0,
    parameter real HOLD_REVERSE_FOLD_V = 0.05,

    // follower, about its value at 1 V, and its sink's knee
    parameter real FOLLOWER_AT_1V = 0.7,
    parameter real FOLLOWER_GAIN = 1.0,
    parameter real FOLLOWER_CURVE = 0.0,
    parameter real FOLLOWER_CUBIC = 0.0,
    parameter real FOLLOWER_KNEE_V = 0.4,
    parameter real FOLLOWER_KNEE_WIDTH = 0.04,
    parameter real FOLLOWER_KNEE_GAIN = 0.0,
    parameter real FOLLOWER_KNEE_CURVE = 0.0,

    // decision path
    parameter real REPLICA_SHIFT_V = 0.0,
    parameter real OFFSET_V = 0.0,
    // comparator and replica wake-up after cmp_en rises
    parameter real WAKE_NS = 1_000_000.0,

    parameter real REFRESH_NS = 50_000.0
) (
    input  real  i_pd,
    input  logic rst_pd_b,
    input  logic rst_hold,
    input  logic sample,
    input  logic ref_sel,
    input  logic cmp_en,
    input  real  vref,
    input  real  vref_half,
    output real  v_pd,
    output real  v_hold,
    output real  v_out,
    output real  v_cmp,
    output logic sat
);

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real CENTER_V = 1.0;

    real thermal_v;
    real pd_level;
    real pd_time;
    real pd_current;
    real hold_level;
    real hold_time;
    real shared_capacitance;
    real pd_at_close;
    logic awake;
    real enabled_at;
    real woken_from;

    initial begin
        thermal_v = BOLTZMANN_OVER_Q * (TEMP_C + 273.15);
        pd_level = PD_RESET_V;
        pd_time = 0.0;
        pd_current = 0.0;
        hold_level = 0.0;
        hold_time = 0.0;
        pd_at_close = PD_RESET_V;
        awake = 1'b1;
        enabled_at = 0.0;
        woken_from = -1.0;
    end

    function automatic real seconds();
        return $realtime * 1.0e-9;
    endfunction

    // Junction clamp: the level at which the junction's forward current carries the photocurrent,
    // written about the current at which it reaches ground. It stays at ground or below.
    function automatic real clamp_level(input real current);
        if (current <= CLAMP_GROUND_A)
            return 0.0;
        return -CLAMP_N * thermal_v * $ln(current / CLAMP_GROUND_A);
    endfunction

    function automatic real leakage(input real level);
        return PD_LEAK_A + PD_LEAK_SLOPE * (level - CENTER_V);
    endfunction

    function automatic real pedestal(input real level);
        real x;
        x = level - CENTER_V;
        return PEDESTAL_V + PEDESTAL_SLOPE * x + PEDESTAL_CURVE * x * x;
    endfunction

    // Depth of a level below the follower's knee, smoothed over the knee's width. It tends to
    // FOLLOWER_KNEE_V - v well below the knee and vanishes exponentially above it.
    function automatic real knee_depth(input real level);
        real argument;
        argument = (FOLLOWER_KNEE_V - level) / FOLLOWER_KNEE_WIDTH;
        if (argument > 30.0)
            return FOLLOWER_KNEE_V - level;
        return FOLLOWER_KNEE_WIDTH * $ln(1.0 + $exp(argument));
    endfunction

    // Below the knee the sink leaves saturation and the output falls more slowly than the cubic
    function automatic real follower(input real level);
        real x;
        real depth;
        x = level - CENTER_V;
        depth = knee_depth(level);
        return FOLLOWER_AT_1V + x * (FOLLOWER_GAIN + x * (FOLLOWER_CURVE + x * FOLLOWER_CUBIC))
            + depth * (FOLLOWER_KNEE_GAIN + depth * FOLLOWER_KNEE_CURVE);
    endfunction

    // Hold leakage, positive when it discharges the hold: a line over the span, less a charging
    // current that grows towards ground
    function automatic real hold_leakage(input real level);
        return HOLD_LEAK_A + HOLD_LEAK_SLOPE * (level - CENTER_V) - HOLD_REVERSE_A * $exp(-level / HOLD_REVERSE_FOLD_V);
    endfunction

    function automatic real hold_leakage_slope(input real level);
        return HOLD_LEAK_SLOPE + HOLD_REVERSE_A / HOLD_REVERSE_FOLD_V * $exp(-level / HOLD_REVERSE_FOLD_V);
    endfunction

    // Photodiode level that holds a charge, taken from the level at 1 V, on its junction's
    // capacitance C_PD + C_PD_SLOPE (v - 1 V)
    function automatic real level_of_charge(input real charge);
        return CENTER_V + 2.0 * charge / (C_PD + $sqrt(C_PD * C_PD + 2.0 * C_PD_SLOPE * charge));
    endfunction

    function automatic real charge_of_level(input real level);
        real x;
        x = level - CENTER_V;
        return C_PD * x + C_PD_SLOPE * x * x / 2.0;
    endfunction

    // Photodiode ramp since its last restart. The leakage is PD_LEAK_A + PD_LEAK_SLOPE (v - 1 V),
    // so on a fixed capacitance C the ramp relaxes towards the level where it cancels the
    // photocurrent: C dv/dt = -(i_pd + PD_LEAK_A + PD_LEAK_SLOPE (v - 1 V)). The charge that this
    // takes off is then applied to the photodiode's own charge law. While the sample is closed the
    // hold capacitor joins, and its linear capacitance dominates.
    function automatic real ramp(input logic shared);
        real capacitance;
        real elapsed;
        real rate;
        real decay;
        real charge;
        real level;
        capacitance = C_PD + C_PD_SLOPE * (pd_level - CENTER_V);
        if (shared)
            capacitance = capacitance + C_HOLD;
        elapsed = seconds() - pd_time;
        rate = PD_LEAK_SLOPE * elapsed / capacitance;

        decay = relaxation(rate);
        charge = (pd_current + leakage(pd_level)) * elapsed * decay;
        if (shared)
            level = pd_level - charge / capacitance;
        else
            level = level_of_charge(charge_of_level(pd_level) - charge);
        if (level < clamp_level(pd_current))
            level = clamp_level(pd_current);
        return level;
    endfunction

    // Hold droop on its leakage taken as a line about the level it started from, the same
    // relaxation as the photodiode's ramp. That is exact in the span. Below it the charging
    // current curves, so each refresh restarts the droop: at the default 50 us, a ten times finer
    // refresh moves the end of a saturated whole hold by nanovolts.
    function automatic real droop();
        real elapsed;
        real rate;
        real decay;
        elapsed = seconds() - hold_time;
        rate = hold_leakage_slope(hold_level) * elapsed / C_HOLD;
        decay = relaxation(rate);
        return hold_level - hold_leakage(hold_level) * elapsed / C_HOLD * decay;
    endfunction

    // (1 - exp(-rate)) / rate, which tends to 1 as the rate vanishes
    function automatic real relaxation(input real rate);
        if (rate * rate < 1.0e-12)
            return 1.0 - rate / 2.0;
        return (1.0 - $exp(-rate)) / rate;
    endfunction

    // While the sample is closed the photodiode and the hold form one node
    function automatic real photodiode_now();
        if (!rst_pd_b)
            return PD_RESET_V;
        return ramp(sample);
    endfunction

    function automatic real hold_now();
        return sample ? ramp(1'b1) : droop();
    endfunction

    task automatic update();
        v_pd = photodiode_now();
        v_hold = hold_now();
        v_out = follower(v_hold);
        v_cmp = follower(ref_sel ? vref_half : vref) + REPLICA_SHIFT_V;
        sat = awake && (v_out - v_cmp) < OFFSET_V;
    endtask

    // photocurrent
    always @(i_pd) begin
        pd_level = photodiode_now();
        pd_time = seconds();
        pd_current = i_pd;
        update();
    end

    // photodiode reset
    always @(rst_pd_b) begin
        pd_level = PD_RESET_V;
        pd_time = seconds();
        update();
    end

    // hold reset, at its reset level from the rising edge on
    always @(rst_hold) begin
        hold_level = HOLD_RESET_V;
        hold_time = seconds();
        update();
    end

    // Charge sharing as the sample closes
    always @(posedge sample) begin
        pd_at_close = ramp(1'b0);
        pd_level = (C_PD * pd_at_close + C_HOLD * droop()) / (C_PD + C_HOLD);
        pd_time = seconds();
        update();
    end

    // The pedestal is left as the sample opens
    always @(negedge sample) begin
        pd_level = ramp(1'b1);
        pd_time = seconds();
        hold_level = pd_level - pedestal(pd_at_close);
        hold_time = seconds();
        update();
    end

    always @(ref_sel or vref or vref_half)
        update();

    // Comparator enable
    // sat stays low from the fall of cmp_en until WAKE_NS after its next rise. Each rise schedules
    // its own wake-up, which counts only if no other rise or fall came since.
    always @(cmp_en) begin
        awake = 1'b0;
        if (cmp_en === 1'b1) begin
            enabled_at = $realtime;
            woken_from <= #(WAKE_NS) enabled_at;
        end
        update();
    end

    always @(woken_from)
        if (cmp_en === 1'b1 && woken_from == enabled_at) begin
            awake = 1'b1;
            update();
        end

    // Slow changes (the ramp, the droop) reach the outputs at this interval, and a floating hold
    // restarts its droop from where it has come
    initial begin
        update();
        forever begin
            #(REFRESH_NS);
            if (!sample) begin
                hold_level = droop();
                hold_time = seconds();
            end
            update();
        end
    end

endmodule
