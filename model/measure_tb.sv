`timescale 1ns / 1ps

module measure_tb;

    localparam int SKIPPED = 2, MEASURED = 4;

    int code;
    real vdd, temp;
    logic en = 1'b0;
    logic clk, ready;

    bedro dut (.en, .trim(code[4:0]), .vdd, .temp, .clk, .ready);

    real rise[0:MEASURED], fall;
    real high;

    initial begin
        if (!$value$plusargs("code=%d", code) || !$value$plusargs("vdd=%f", vdd)
                || !$value$plusargs("temp=%f", temp))
            $fatal(1, "measure_tb needs +code, +vdd and +temp");
        #1 en = 1'b1;

        wait (ready === 1'b1);
        repeat (SKIPPED) @(posedge clk);
        high = 0.0;
        for (int k = 0; k <= MEASURED; k++) begin
            @(posedge clk) rise[k] = $realtime;
            if (k < MEASURED) begin
                @(negedge clk) fall = $realtime;
                high += fall - rise[k];
            end
        end

        $display("frequency = %.6f", 1e9 * MEASURED / (rise[MEASURED] - rise[0]));
        $display("duty = %.4f", 100.0 * high / (rise[MEASURED] - rise[0]));
        $finish;
    end

    // no clock within 20 ms of simulated time is a failure, not a hang
    initial begin
        #20ms;
        $fatal(1, "measure_tb: no clock after 20 ms, ready = %b", ready);
    end

endmodule
