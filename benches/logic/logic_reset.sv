`timescale 1ns / 1ns

// Reset test: alr_ctrl from unknown registers, every output watched from reset on
module logic_reset;

    localparam int TICK_NS = 10_000;
    localparam int OUTPUTS = 8;
    localparam int FRAME_LIMIT = 2300;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        frame_sync = 1'b0;
    logic [15:0] sat = '0;
    logic        lp = 1'b0;
    logic        manual = 1'b0;
    logic [3:0]  code_in = 4'd0;
    logic        rst_pd_b;
    logic        rst_hold;
    logic        sample;
    logic        ref_sel;
    logic        cmp_en;
    logic [3:0]  code;
    logic        saturated;
    logic        low_swing;

    alr_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .frame_sync(frame_sync),
        .sat(sat),
        .lp(lp),
        .manual(manual),
        .code_in(code_in),
        .rst_pd_b(rst_pd_b),
        .rst_hold(rst_hold),
        .sample(sample),
        .ref_sel(ref_sel),
        .cmp_en(cmp_en),
        .code(code),
        .saturated(saturated),
        .low_swing(low_swing)
    );

    always #(TICK_NS / 2) clk = ~clk;

    // Watch
    bit            watching = 1'b0;
    string         phase = "before reset";
    bit [OUTPUTS-1:0] unknown_seen = '0;

    function automatic bit [OUTPUTS-1:0] unknown_now();
        return {$isunknown(cmp_en), $isunknown(low_swing), $isunknown(saturated), $isunknown(code),
                $isunknown(ref_sel), $isunknown(sample), $isunknown(rst_hold), $isunknown(rst_pd_b)};
    endfunction

    function automatic string output_name(input int index);
        case (index)
            0: return "rst_pd_b";
            1: return "rst_hold";
            2: return "sample";
            3: return "ref_sel";
            4: return "code";
            5: return "saturated";
            6: return "low_swing";
            default: return "cmp_en";
        endcase
    endfunction

    task automatic record();
        bit [OUTPUTS-1:0] unknown;
        unknown = unknown_now();
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index] && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("unknown %s at %0t ns, %s", output_name(index), $time, phase);
            end
    endtask

    // Every change, and every tick for an output that never changes
    always @(rst_pd_b or rst_hold or sample or ref_sel or cmp_en or code or saturated or low_swing)
        if (watching)
            #0 record();

    always @(negedge clk)
        if (watching)
            record();

    // Comparators as the array would drive them, off the clock edges: saturated for the first
    // frames, then a low swing, then inside the window. lp is high in every other frame, and
    // manual in a few, with code_in unknown while manual is low. Each setting changes within a
    // tick of a frame's end, before the next frame_sync.
    int frame = 0;

    always @(negedge ref_sel)
        frame++;

    always begin
        #(TICK_NS * 0.37);
        if (frame < 10)
            sat = 16'h0001 << frame;
        else if (frame < 28)
            sat = '0;
        else
            sat = ref_sel ? 16'h0400 : '0;
        lp = frame % 2;
        manual = (frame >= 6 && frame < 9) || (frame >= 20 && frame < 23);
        code_in = manual ? 4'(5 * frame) : 4'bxxxx;
        #(TICK_NS * 0.63);
    end

    task automatic frame_sync_pulse();
        @(negedge clk);
        frame_sync = 1'b1;
        @(negedge clk);
        frame_sync = 1'b0;
    endtask

    // A run that stops early prints its count only when it has found an unknown output
    task automatic give_up(input string reason);
        if (unknown_seen != '0)
            $display("unknown_outputs = %0d", $countones(unknown_seen));
        $fatal(1, "logic_reset: %s at %0t ns", reason, $time);
    endtask

    task automatic run_frames(input int count);
        int ticks;

        repeat (count) begin
            frame_sync_pulse();
            ticks = 0;
            while (ref_sel !== 1'b1 && ticks < FRAME_LIMIT) begin
                @(negedge clk);
                ticks++;
            end
            while (ref_sel !== 1'b0 && ticks < FRAME_LIMIT) begin
                @(negedge clk);
                ticks++;
            end
            if (ticks >= FRAME_LIMIT)
                give_up($sformatf("frame %0d not over after %0d ticks", frame, FRAME_LIMIT));
            repeat (2)
                @(negedge clk);
        end
    endtask

    task automatic assert_reset(input string name);
        #(TICK_NS * 0.3) rst_n = 1'b0;
        #1 phase = $sformatf("during %s", name);
        watching = 1'b1;
        frame_sync_pulse();
        repeat (4)
            @(negedge clk);
        #(TICK_NS * 0.2) rst_n = 1'b1;
        phase = $sformatf("after %s", name);
    endtask

    initial begin
        // No register has a value before the first reset, so every output must be unknown here
        repeat (3)
            frame_sync_pulse();
        if (unknown_now() != '1)
            $fatal(1, "outputs %b known before any reset, so the test would not see a missing reset",
                   ~unknown_now());

        assert_reset("the first reset");
        frame = 0;
        run_frames(32);

        // Again inside a frame
        frame_sync_pulse();
        repeat (300)
            @(negedge clk);
        assert_reset("a reset inside a frame");
        run_frames(3);

        $display("%0d frames, code %0d at the end", frame, code + 5'd1);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    initial begin
        #(2.0e9);
        give_up("not finished after 2 s of simulated time");
    end

endmodule
