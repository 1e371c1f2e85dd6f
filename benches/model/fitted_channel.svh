// Channel model and its signals, with the parameters that the model bench fitted at one corner
`include "model_params.svh"

real  i_pd = 0.0;
logic rst_pd_b = 1'b0;
logic rst_hold = 1'b0;
logic sample = 1'b0;
logic ref_sel = 1'b0;
logic cmp_en = 1'b1;
real  vref = 0.0;
real  vref_half = 0.0;
real  v_pd;
real  v_hold;
real  v_out;
real  v_cmp;
logic sat;

channel #(
    .TEMP_C(TEMP_C), .C_PD(C_PD), .C_PD_SLOPE(C_PD_SLOPE), .PD_RESET_V(PD_RESET_V),
    .PD_LEAK_A(PD_LEAK_A), .PD_LEAK_SLOPE(PD_LEAK_SLOPE),
    .CLAMP_GROUND_A(CLAMP_GROUND_A), .CLAMP_N(CLAMP_N), .C_HOLD(C_HOLD),
    .HOLD_RESET_V(HOLD_RESET_V), .PEDESTAL_V(PEDESTAL_V), .PEDESTAL_SLOPE(PEDESTAL_SLOPE),
    .PEDESTAL_CURVE(PEDESTAL_CURVE), .HOLD_LEAK_A(HOLD_LEAK_A),
    .HOLD_LEAK_SLOPE(HOLD_LEAK_SLOPE), .HOLD_REVERSE_A(HOLD_REVERSE_A),
    .HOLD_REVERSE_FOLD_V(HOLD_REVERSE_FOLD_V), .FOLLOWER_AT_1V(FOLLOWER_AT_1V),
    .FOLLOWER_GAIN(FOLLOWER_GAIN), .FOLLOWER_CURVE(FOLLOWER_CURVE),
    .FOLLOWER_CUBIC(FOLLOWER_CUBIC), .FOLLOWER_KNEE_V(FOLLOWER_KNEE_V),
    .FOLLOWER_KNEE_WIDTH(FOLLOWER_KNEE_WIDTH), .FOLLOWER_KNEE_GAIN(FOLLOWER_KNEE_GAIN),
    .FOLLOWER_KNEE_CURVE(FOLLOWER_KNEE_CURVE), .REPLICA_SHIFT_V(REPLICA_SHIFT_V)
) dut (.*);
