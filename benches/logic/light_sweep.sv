`timescale 1ns / 1ps

// Light sweep record: the code at rest from reset against the brightest channel's current
module light_sweep;

    localparam int TICK_NS = 10_000;
    localparam int CORNERS = 3;
    localparam real FIRST_NA = 0.1;
    localparam real LAST_NA = 6.0;
    localparam real RATIO = 1.01;

    logic clk = 1'b0;

    always #(TICK_NS / 2) clk = ~clk;

    logic [CORNERS-1:0]    done;
    logic [32*CORNERS-1:0] failures;
    logic [32*CORNERS-1:0] frames;

    genvar k;
    for (k = 0; k < CORNERS; k++) begin : rig
        logic_rig #(.CORNER(k)) bench (
            .clk(clk && done[k] !== 1'b1),
            .done(done[k]),
            .failures(failures[32*k +: 32]),
            .frames(frames[32*k +: 32])
        );

        initial begin
            bench.sweep_record(FIRST_NA, LAST_NA, RATIO);
            bench.done = 1'b1;
        end
    end

    initial begin
        int total;

        wait (&done);
        total = 0;
        for (int r = 0; r < CORNERS; r++)
            total += failures[32*r +: 32];
        $display("failures = %0d", total);
        $display("sweep finished");
        $finish;
    end

endmodule
