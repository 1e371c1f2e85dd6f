`timescale 1ns / 1ps

// One channel model driven by the model bench's event list, printing the held value, the output
// or the photodiode at each probe event
module model_bench;

    `include "fitted_channel.svh"

    string path;
    string name;
    integer handle;
    integer fields;
    real time_ns;
    real value;

    initial begin
        if (!$value$plusargs("events=%s", path)) begin
            $display("error: no +events file given");
            $finish_and_return(1);
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", path);
            $finish_and_return(1);
        end

        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%f %s %f\n", time_ns, name, value);
            if (fields != 3) begin
                if (!$feof(handle)) begin
                    $display("error: unreadable line in %s", path);
                    $finish_and_return(1);
                end
                break;
            end
            if (time_ns > $realtime)
                #(time_ns - $realtime);
            if (name == "i_pd")
                i_pd = value;
            else if (name == "rst_pd_b")
                rst_pd_b = (value != 0.0);
            else if (name == "rst_hold")
                rst_hold = (value != 0.0);
            else if (name == "sample")
                sample = (value != 0.0);
            else if (name == "measure") begin
                dut.update();
                $display("held_%0d = %.9f", $rtoi(value), v_hold);
            end else if (name == "keep") begin
                dut.update();
                $display("kept_%0d = %.9f", $rtoi(value), v_hold);
            end else if (name == "probe_out") begin
                dut.update();
                $display("out_%0d = %.9f", $rtoi(value), v_out);
            end else if (name == "probe_pd") begin
                dut.update();
                $display("pd_%0d = %.9f", $rtoi(value), v_pd);
            end else if (name != "end") begin
                $display("error: unknown event %s", name);
                $finish_and_return(1);
            end
        end
        $fclose(handle);
        $finish;
    end

endmodule
