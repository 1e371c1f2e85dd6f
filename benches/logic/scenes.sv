`timescale 1ns / 1ps

// Scene record: random scenes on mismatched dies from reset, each at the three corners
module scenes;

    localparam int TICK_NS = 10_000;
    localparam int CORNERS = 3;
    localparam int SCENES = 20;
    localparam int FRAMES = 12;
    localparam int RIGS = CORNERS * SCENES;

    logic clk = 1'b0;

    always #(TICK_NS / 2) clk = ~clk;

    logic [RIGS-1:0]    done;
    logic [32*RIGS-1:0] failures;
    logic [32*RIGS-1:0] frames;

    genvar k;
    for (k = 0; k < RIGS; k++) begin : rig
        logic_rig #(.CORNER(k % CORNERS), .DIE(100 + k / CORNERS)) bench (
            .clk(clk && done[k] !== 1'b1),
            .done(done[k]),
            .failures(failures[32*k +: 32]),
            .frames(frames[32*k +: 32])
        );

        initial begin
            bench.scene_record(k / CORNERS, FRAMES);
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
        $display("scenes finished");
        $finish;
    end

endmodule
