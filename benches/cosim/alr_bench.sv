`timescale 1ns / 1ns

// Controller as ngspice's d_cosim runs it, with the chip's frame timer stood in by the bench
module alr_bench #(
    parameter int FIRST_SYNC_TICK = 7,
    parameter int HOLD_TICKS = 100
) (
    // One vector each way, because d_cosim matches bits by position. The ascending ranges make
    // bit k the k-th node of the instance's bracket (clk, rst_n, then sat0 to sat15; rst_pd_b,
    // rst_hold, sample, ref_sel, saturated, low_swing, then code bits 3 to 0).
    input  wire [0:17] from_spice,
    output wire [0:9]  to_spice
);

    wire        clk = from_spice[0];
    wire        rst_n = from_spice[1];
    wire [15:0] sat;
    wire        rst_pd_b;
    wire        rst_hold;
    wire        sample;
    wire        ref_sel;
    wire [3:0]  code;
    wire        saturated;
    wire        low_swing;

    genvar i;
    for (i = 0; i < 16; i++) begin : sat_order
        assign sat[i] = from_spice[2 + i];
    end

    assign to_spice = {rst_pd_b, rst_hold, sample, ref_sel, saturated, low_swing, code};

    // Frame timer
    // The chip gives frame_sync every 50 ms. We give it HOLD_TICKS after each frame's end instead,
    // which keeps the transistor runs short and still leaves the held value its 1 ms of hold.
    logic       frame_sync = 1'b0;
    logic       ref_sel_last = 1'b0;
    int         ticks = 0;
    int         hold_tick = 0;
    int         frame = 0;
    logic [3:0] code_at_start = 4'd7;

    // ticks counts the rising edges since the release of rst_n, and the first frame_sync is raised
    // on edge FIRST_SYNC_TICK. hold_tick numbers the hold tick that each rising edge starts.
    // frame_sync is raised on the edge that starts hold tick HOLD_TICKS, so the next frame begins
    // after exactly HOLD_TICKS.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ticks <= 0;
            hold_tick = 0;
            frame_sync <= 1'b0;
            ref_sel_last <= 1'b0;
        end else begin
            ticks <= ticks + 1;

            ref_sel_last <= ref_sel;
            if (ref_sel_last && !ref_sel)
                hold_tick = 2;
            else if (hold_tick > 0)
                hold_tick = hold_tick + 1;

            frame_sync <= 1'b0;
            if (ticks + 1 == FIRST_SYNC_TICK || hold_tick == HOLD_TICKS) begin
                frame_sync <= 1'b1;
                hold_tick = 0;
            end
        end
    end

    // Run log of the code trajectory
    always @(posedge clk) begin
        if (frame_sync) begin
            code_at_start <= code;
        end
        if (ref_sel_last && !ref_sel) begin
            $display("alr frame %0d ends at %0.3f ms: code %0d (%0.2f ms), saturated %0d, low_swing %0d, next code %0d",
                     frame, $realtime / 1.0e6, code_at_start + 1, 1.25 * (code_at_start + 1),
                     saturated, low_swing, code + 1);
            frame <= frame + 1;
        end
    end

    alr_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .frame_sync(frame_sync),
        .sat(sat),
        .rst_pd_b(rst_pd_b),
        .rst_hold(rst_hold),
        .sample(sample),
        .ref_sel(ref_sel),
        .code(code),
        .saturated(saturated),
        .low_swing(low_swing)
    );

endmodule
