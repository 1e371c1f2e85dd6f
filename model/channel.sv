`timescale 1ns / 1ps

// Real-number model of one pixel channel. The photodiode integrates its current on its capacitance
// from the reset level down to the clamp of its junction, the sample shares its charge with the
// hold capacitor and leaves a pedestal, the hold node leaks, and the follower and the replica map
// the held value and the selected threshold to the comparator inputs. The state is kept as a level
// and the time it was taken, so the model is evaluated on events and needs no analog solver.
module channel #(
    parameter real TEMP_C = 27.0,

    // photodiode
    parameter real C_PD = 8.05e-12,
    parameter real PD_RESET_V = 1.8,
    parameter real PD_LEAK_A = 0.0,
    parameter real CLAMP_IS_A = 1.0e-15,
    parameter real CLAMP_N = 1.0,

    // sample and hold
    parameter real C_HOLD = 2.0e-12,
    parameter real HOLD_RESET_V = 1.8,
    parameter real PEDESTAL_V = 0.0,
    parameter real PEDESTAL_SLOPE = 0.0,
    parameter real HOLD_LEAK_A = 0.0,

    // follower, about its value at 1 V
    parameter real FOLLOWER_AT_1V = 0.7,
    parameter real FOLLOWER_GAIN = 1.0,
    parameter real FOLLOWER_CURVE = 0.0,

    // decision path
    parameter real REPLICA_SHIFT_V = 0.0,
    parameter real OFFSET_V = 0.0,

    parameter real REFRESH_NS = 50_000.0
) (
    input  real  i_pd,
    input  logic rst_pd_b,
    input  logic rst_hold,
    input  logic sample,
    input  logic ref_sel,
    input  real  vref,
    input  real  vref_half,
    output real  v_pd,
    output real  v_hold,
    output real  v_out,
    output real  v_cmp,
    output logic sat
);

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real PEDESTAL_AT_V = 1.0;

    real thermal_v;
    real pd_level;
    real pd_time;
    real pd_current;
    real hold_level;
    real hold_time;
    real shared_capacitance;
    real pd_at_close;

    initial begin
        thermal_v = BOLTZMANN_OVER_Q * (TEMP_C + 273.15);
        pd_level = PD_RESET_V;
        pd_time = 0.0;
        pd_current = 0.0;
        hold_level = 0.0;
        hold_time = 0.0;
        pd_at_close = PD_RESET_V;
    end

    function automatic real seconds();
        return $realtime * 1.0e-9;
    endfunction

    // Junction clamp: the forward current that carries the whole photocurrent
    function automatic real clamp_level(input real current);
        if (current <= 0.0)
            return -1.0e9;
        return -CLAMP_N * thermal_v * $ln(1.0 + current / CLAMP_IS_A);
    endfunction

    function automatic real follower(input real level);
        real x;
        x = level - PEDESTAL_AT_V;
        return FOLLOWER_AT_1V + FOLLOWER_GAIN * x + FOLLOWER_CURVE * x * x;
    endfunction

    // Photodiode ramp since its last restart, on the capacitance that it sees
    function automatic real ramp(input real capacitance);
        real level;
        level = pd_level - (pd_current + PD_LEAK_A) * (seconds() - pd_time) / capacitance;
        if (level < clamp_level(pd_current))
            level = clamp_level(pd_current);
        return level;
    endfunction

    function automatic real droop();
        return hold_level - HOLD_LEAK_A * (seconds() - hold_time) / C_HOLD;
    endfunction

    // While the sample is closed the photodiode and the hold form one node
    function automatic real photodiode_now();
        if (!rst_pd_b)
            return PD_RESET_V;
        return sample ? ramp(C_PD + C_HOLD) : ramp(C_PD);
    endfunction

    function automatic real hold_now();
        return sample ? ramp(C_PD + C_HOLD) : droop();
    endfunction

    task automatic update();
        v_pd = photodiode_now();
        v_hold = hold_now();
        v_out = follower(v_hold);
        v_cmp = follower(ref_sel ? vref_half : vref) + REPLICA_SHIFT_V;
        sat = (v_out - v_cmp) < OFFSET_V;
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

    // hold reset
    always @(negedge rst_hold) begin
        hold_level = HOLD_RESET_V;
        hold_time = seconds();
        update();
    end

    // Charge sharing as the sample closes
    always @(posedge sample) begin
        pd_at_close = ramp(C_PD);
        pd_level = (C_PD * pd_at_close + C_HOLD * droop()) / (C_PD + C_HOLD);
        pd_time = seconds();
        update();
    end

    // The pedestal is left as the sample opens. It is linear in the photodiode level at the close.
    always @(negedge sample) begin
        pd_level = ramp(C_PD + C_HOLD);
        pd_time = seconds();
        hold_level = pd_level - (PEDESTAL_V + PEDESTAL_SLOPE * (pd_at_close - PEDESTAL_AT_V));
        hold_time = seconds();
        update();
    end

    always @(ref_sel or vref or vref_half)
        update();

    // Slow changes (the ramp, the droop) reach the outputs at this interval
    initial begin
        update();
        forever begin
            #(REFRESH_NS);
            update();
        end
    end

endmodule
