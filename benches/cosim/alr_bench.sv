`timescale 1ns / 1ns

// Controller as ngspice's d_cosim runs it, with the chip's frame timer stood in by the bench
module alr_bench #(
    parameter int FIRST_SYNC_TICK = 7,
    parameter int HOLD_TICKS = 100
) (
    // One vector each way, because d_cosim matches bits by position. The ascending ranges make
    // bit k the k-th node of the instance's bracket (clk, rst_n, lp, then sat0 to sat15; rst_pd_b,
    // rst_hold, sample, ref_sel, cmp_en, saturated, low_swing, then code bits 3 to 0).
    input  wire [0:18] from_spice,
    output wire [0:10] to_spice
);

    wire        clk = from_spice[0];
    wire        rst_n = from_spice[1];
    wire        lp = from_spice[2];
    wire [15:0] sat;
    wire        rst_pd_b;
    wire        rst_hold;
    wire        sample;
    wire        ref_sel;
    wire        cmp_en;
    wire [3:0]  code;
    wire        saturated;
    wire        low_swing;

    genvar i;
    for (i = 0; i < 16; i++) begin : sat_order
        assign sat[i] = from_spice[3 + i];
    end

    assign to_spice = {rst_pd_b, rst_hold, sample, ref_sel, cmp_en, saturated, low_swing, code};

    // Frame timer
    // The chip gives frame_sync every 50 ms. We give it HOLD_TICKS after each frame's end instead,
    // which keeps the transistor runs short and still leaves the held value its 1 ms of hold.
    // frame_sync is raised two ticks early and held for two, its minimum high time, because the
    // controller's synchroniser takes two ticks to pass it on.
    logic       frame_sync = 1'b0;
    logic       frame_sync_last = 1'b0;
    logic       ref_sel_last = 1'b0;
    int         ticks = 0;
    int         hold_tick = 0;
    int         frame = 0;
    logic [3:0] code_at_start = 4'd7;

    // ticks counts the rising edges since the release of rst_n, and the first frame begins on
    // edge FIRST_SYNC_TICK. hold_tick numbers the hold tick that each rising edge starts, and the
    // next frame begins on the edge that starts hold tick HOLD_TICKS, after exactly HOLD_TICKS.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ticks <= 0;
            hold_tick = 0;
            frame_sync <= 1'b0;
            frame_sync_last <= 1'b0;
            ref_sel_last <= 1'b0;
        end else begin
            ticks <= ticks + 1;

            ref_sel_last <= ref_sel;
            if (ref_sel_last && !ref_sel)
                hold_tick = 2;
            else if (hold_tick > 0)
                hold_tick = hold_tick + 1;

            if (ticks + 3 == FIRST_SYNC_TICK || hold_tick == HOLD_TICKS - 2) begin
                frame_sync <= 1'b1;
                hold_tick = 0;
            end else if (frame_sync && !frame_sync_last) begin
                frame_sync <= 1'b1;
            end else begin
                frame_sync <= 1'b0;
            end
            frame_sync_last <= frame_sync;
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
        .lp(lp),
        .manual(1'b0),
        .code_in(4'd0),
        .rst_pd_b(rst_pd_b),
        .rst_hold(rst_hold),
        .sample(sample),
        .ref_sel(ref_sel),
        .cmp_en(cmp_en),
        .code(code),
        .saturated(saturated),
        .low_swing(low_swing)
    );

endmodule
