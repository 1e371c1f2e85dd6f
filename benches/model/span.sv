`timescale 1ns / 1ps

// Held value over the photodiode span in 1 mV steps, one frame a level at a fixed integration time
module span;

    localparam real TICK_NS = 10_000.0;
    localparam real INTEGRATION_NS = 2_500_000.0;
    localparam real LOWEST_V = 0.35;
    localparam real HIGHEST_V = 1.55;
    localparam int  STEPS = 1200;

    `include "fitted_channel.svh"

    real target;

    initial begin
        $display("vpd vhold");
        #(10 * TICK_NS);
        for (int step = 0; step <= STEPS; step++) begin
            // the current that takes the nominal photodiode to this level
            target = LOWEST_V + (HIGHEST_V - LOWEST_V) * step / STEPS;
            i_pd = C_PD * (PD_RESET_V - target) / (INTEGRATION_NS * 1.0e-9);
            #(2 * TICK_NS) rst_pd_b = 1'b1;
            #(INTEGRATION_NS - 3 * TICK_NS) rst_hold = 1'b1;
            #(2 * TICK_NS) rst_hold = 1'b0;
            #(TICK_NS) sample = 1'b1;
            #(TICK_NS) sample = 1'b0;
            #(TICK_NS) rst_pd_b = 1'b0;
            #(TICK_NS);
            dut.update();
            $display("%.9f %.9f", dut.pd_at_close, v_hold);
        end
        $finish;
    end

endmodule
