`timescale 1ns / 1ps

// Logic bench: alr_ctrl on the channel model at the three corners' thresholds and on mismatched dies
module logic_bench;

    localparam int TICK_NS = 10_000;
    localparam int CORNERS = 3;
    localparam int DIES_PER_CORNER = 8;
    localparam int RIGS = CORNERS + CORNERS * DIES_PER_CORNER;
    localparam real SWEEP_RATIO = 1.05;
    localparam real TIME_LIMIT_S = 60.0;

    logic clk = 1'b0;

    always #(TICK_NS / 2) clk = ~clk;

    // Rigs 0 to 2 are the corners without offsets, the rest are dies spread over the corners. A rig
    // that has finished loses its clock, so it costs nothing while the others run.
    logic [RIGS-1:0]    done;
    logic [32*RIGS-1:0] failures;
    logic [32*RIGS-1:0] frames;

    genvar k;
    for (k = 0; k < RIGS; k++) begin : rig
        logic_rig #(
            .CORNER(k % CORNERS),
            .DIE((k < CORNERS) ? 0 : k - CORNERS + 1)
        ) bench (
            .clk(clk && done[k] !== 1'b1),
            .done(done[k]),
            .failures(failures[32*k +: 32]),
            .frames(frames[32*k +: 32])
        );

        if (k == 0) begin : suite
            initial begin
                bench.loop_from_reset();
                bench.light_steps();
                bench.frame_sync_cases();
                bench.reset_mid_frame();
                bench.r1_band();
                bench.light_sweep(SWEEP_RATIO);
                bench.low_power_walks();
                bench.low_power_switches();
                bench.manual_cases();
                bench.done = 1'b1;
            end
        end else if (k < CORNERS) begin : suite
            initial begin
                bench.r1_band();
                bench.light_sweep(SWEEP_RATIO);
                bench.low_power_walks();
                bench.low_power_switches();
                bench.manual_cases();
                bench.done = 1'b1;
            end
        end else begin : suite
            initial begin
                bench.die_scenes();
                bench.die_modes();
                bench.done = 1'b1;
            end
        end
    end

    // The figure is printed only once every rig has run to its end
    initial begin
        int total;
        int frame_total;

        wait (&done);
        total = 0;
        frame_total = 0;
        for (int r = 0; r < RIGS; r++) begin
            total += failures[32*r +: 32];
            frame_total += frames[32*r +: 32];
        end
        $display("%0d frames checked on %0d rigs, %0d of them dies with offsets of %0.0f mV sigma",
                 frame_total, RIGS, CORNERS * DIES_PER_CORNER, 1.0e3 * rig[CORNERS].bench.OFFSET_SIGMA_V);
        $display("failures = %0d", total);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_S * 1.0e9);
        $fatal(1, "logic_bench: not finished after %0.0f s of simulated time", TIME_LIMIT_S);
    end

endmodule
