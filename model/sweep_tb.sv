`timescale 1ns / 1ps

module sweep_tb;

    localparam int SKIPPED = 2, MEASURED = 2;
    localparam int CODES = 32, SUPPLIES = 9, TEMPERATURES = 9;
    localparam int POINTS = CODES * SUPPLIES * TEMPERATURES;
    localparam int BUDGET_CODE = 13;

    // a period bound well above the slowest code at ss_cold
    localparam real PERIOD_BOUND_NS = 100e3;
    localparam real START_BOUND_NS = 20e6;

    real temperature[0:TEMPERATURES-1] = '{0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0};
    real grid_supply[0:2] = '{1.08, 1.2, 1.32};
    real grid_temperature[0:2] = '{0.0, 27.0, 70.0};

    int code = 0;
    real vdd = 1.2, temp = 27.0;
    logic en = 1'b0;
    logic clk, ready;

    bedro dut (.en, .trim(code[4:0]), .vdd, .temp, .clk, .ready);

    string out_name, budget_name;
    int out_file, budget_file;
    real first, last, rise, high;

    // share of the nominal code's half period, from the core's own functions
    task automatic write_budget();
        real supply, t, rc, delay, threshold;
        $fdisplay(budget_file, "vdd,temp,rc_s,td_s,vth_v,slope_v_per_s");
        for (int s = 0; s < 3; s++)
            for (int k = 0; k < 3; k++) begin
                supply = grid_supply[s];
                t = grid_temperature[k];
                rc = dut.core.r2(t) * dut.core.ramp_capacitance(BUDGET_CODE, supply, t)
                   * dut.core.on_grid(dut.core.COPY_RATIO, supply, t);
                delay = dut.core.td(BUDGET_CODE, supply, t);
                threshold = dut.core.r2(t) * dut.core.on_grid(dut.core.THRESHOLD_CURRENT, supply, t);
                $fdisplay(budget_file, "%.2f,%.1f,%.9e,%.9e,%.9e,%.9e",
                          supply, t, rc, delay, threshold, threshold / rc);
            end
    endtask

    initial begin
        if (!$value$plusargs("out=%s", out_name) || !$value$plusargs("budget=%s", budget_name))
            $fatal(1, "sweep_tb needs +out and +budget");
        out_file = $fopen(out_name, "w");
        budget_file = $fopen(budget_name, "w");
        if (out_file == 0 || budget_file == 0)
            $fatal(1, "sweep_tb cannot open %s or %s", out_name, budget_name);

        write_budget();
        $fclose(budget_file);

        $fdisplay(out_file, "code,vdd,temp,frequency_hz,duty_pct");
        #1 en = 1'b1;
        wait (ready === 1'b1);
        @(posedge clk);

        // The inputs change on a rising edge of clk, after the core has already taken the next half
        // period at the old point, so the first skipped period is a mixed one.
        for (int c = 0; c < CODES; c++)
            for (int s = 0; s < SUPPLIES; s++)
                for (int k = 0; k < TEMPERATURES; k++) begin
                    code = c;
                    vdd = (108 + 3 * s) / 100.0;
                    temp = temperature[k];
                    repeat (SKIPPED) @(posedge clk);

                    first = $realtime;
                    high = 0.0;
                    for (int n = 0; n < MEASURED; n++) begin
                        rise = $realtime;
                        @(negedge clk) high += $realtime - rise;
                        @(posedge clk);
                    end
                    last = $realtime;

                    $fdisplay(out_file, "%0d,%.2f,%.1f,%.6f,%.4f", code, vdd, temp,
                              1e9 * MEASURED / (last - first), 100.0 * high / (last - first));
                end

        $fclose(out_file);
        $finish;
    end

    initial begin
        #(START_BOUND_NS + POINTS * (SKIPPED + MEASURED) * PERIOD_BOUND_NS);
        $fatal(1, "sweep_tb: no end in simulated time, stopped at code %0d, %.2f V, %.1f C, ready = %b",
               code, vdd, temp, ready);
    end

endmodule
