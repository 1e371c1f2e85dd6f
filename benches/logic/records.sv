`timescale 1ns / 1ps

// Long records on the model from reset: the light sweep (code at rest against the brightest
// channel's current) or, with SCENES set, random scenes on mismatched dies at the three corners
module records #(
    parameter bit SCENES = 1'b0
);

    localparam int TICK_NS = 10_000;
    localparam int CORNERS = 3;
    localparam real FIRST_NA = 0.1;
    localparam real LAST_NA = 6.0;
    localparam real RATIO = 1.01;
    localparam int SCENE_COUNT = 20;
    localparam int FRAMES = 12;
    localparam int RIGS = SCENES ? CORNERS * SCENE_COUNT : CORNERS;

    logic clk = 1'b0;

    always #(TICK_NS / 2) clk = ~clk;

    logic [RIGS-1:0]    done;
    logic [32*RIGS-1:0] failures;
    logic [32*RIGS-1:0] frames;

    genvar k;
    for (k = 0; k < RIGS; k++) begin : rig
        logic_rig #(.CORNER(k % CORNERS), .DIE(SCENES ? 100 + k / CORNERS : 0)) bench (
            .clk(clk && done[k] !== 1'b1),
            .done(done[k]),
            .failures(failures[32*k +: 32]),
            .frames(frames[32*k +: 32])
        );

        initial begin
            if (SCENES)
                bench.scene_record(k / CORNERS, FRAMES);
            else
                bench.sweep_record(FIRST_NA, LAST_NA, RATIO);
            bench.done = 1'b1;
        end
    end

    initial begin
        int total;

        wait (&done);
        total = 0;
        for (int r = 0; r < RIGS; r++)
            total += failures[32*r +: 32];
        $display("failures = %0d", total);
        $display(SCENES ? "scenes finished" : "sweep finished");
        $finish;
    end

endmodule
