`timescale 1ns / 1ps

// edge log, pulse checks and unknown count of one macro
module bedro_watch (
    input logic q,
    input logic rst_n,
    input logic run,
    input logic clk,
    input logic ready
);

    localparam int LOGGED = 10, FALLS = 8;
    // ns, above the 1 ps rounding of the model's delays
    localparam real TOLERANCE = 0.01;

    string name = "";
    bit watch = 1'b0;
    real high_expected = 0.0, low_expected = 0.0;

    realtime released = -1.0, reset_time = -1.0;
    realtime rise[1:LOGGED];
    int edges = 0;
    realtime clk_first = -1.0, ready_first = -1.0;
    logic clk_first_level, ready_first_level;
    realtime q_rise = -1.0, q_fall = -1.0, clk_rise = -1.0, clk_fall = -1.0;
    realtime run_rise = -1.0, run_fall = -1.0, ready_fall = -1.0;
    realtime fall_log[FALLS];
    int falls = 0, q_rises = 0, clk_rises = 0;
    int unknowns = 0;
    bit armed = 1'b0;

    // edges since the last reset release
    always @(posedge rst_n) begin
        released = $realtime;
        edges = 0;
        clk_first = -1.0;
        ready_first = -1.0;
    end

    always @(negedge rst_n) reset_time = $realtime;

    always @(posedge q) begin
        q_rise = $realtime;
        q_rises++;
        edges++;
        if (edges <= LOGGED)
            rise[edges] = $realtime;
    end

    always @(negedge q) begin
        q_fall = $realtime;
        fall_log[falls % FALLS] = $realtime;
        falls++;
    end

    always @(posedge run) run_rise = $realtime;
    always @(negedge run) run_fall = $realtime;
    always @(negedge ready) ready_fall = $realtime;

    always @(clk)
        if (released >= 0.0 && clk_first < 0.0) begin
            clk_first = $realtime;
            clk_first_level = clk;
        end

    always @(ready)
        if (released >= 0.0 && ready_first < 0.0) begin
            ready_first = $realtime;
            ready_first_level = ready;
        end

    // whole pulses
    always @(posedge clk) begin
        if (watch && clk_fall >= 0.0)
            bedro_tb.check($realtime - clk_fall >= low_expected - TOLERANCE, {name, ", clk low pulse"},
                           $sformatf("at least %.4f us", low_expected / 1e3),
                           $sformatf("%.4f us", ($realtime - clk_fall) / 1e3));
        clk_rise = $realtime;
        clk_rises++;
    end

    // the q fall that ends the pulse may be logged later in the same time step
    always @(negedge clk) begin
        clk_fall = $realtime;
        if (watch && clk_rise >= 0.0) begin
            #0.001;
            bedro_tb.check(clk_rise == q_rise && clk_fall == q_fall && q_fall - q_rise >= high_expected - TOLERANCE,
                           {name, ", clk high pulse"},
                           $sformatf("a whole q high phase of %.4f us", high_expected / 1e3),
                           $sformatf("clk high %.4f to %.4f us, q high %.4f to %.4f us",
                                     clk_rise / 1e3, clk_fall / 1e3, q_rise / 1e3, q_fall / 1e3));
        end
    end

    // unknown outputs once the reset has taken effect
    // Icarus 13 reports a known concatenation as unknown to $isunknown, so the xor reduction is used.
    function automatic void sample();
        if (^{clk, ready, run} === 1'bx)
            unknowns++;
    endfunction

    initial begin
        wait (rst_n === 1'b0);
        #0.001 armed = 1'b1;
        forever #1000 sample();
    end

    always @(clk, ready, run)
        if (armed)
            sample();

    // falling edges of q in (first, last], among the latest FALLS
    function automatic int falls_between(input realtime first, input realtime last);
        falls_between = 0;
        for (int k = 0; k < FALLS && k < falls; k++)
            if (fall_log[k] > first && fall_log[k] <= last)
                falls_between++;
    endfunction

    function automatic bit fall_at(input realtime t);
        fall_at = 1'b0;
        for (int k = 0; k < FALLS && k < falls; k++)
            if (fall_log[k] == t)
                fall_at = 1'b1;
    endfunction

    function automatic int edge_at(input realtime t);
        edge_at = 0;
        for (int k = 1; k <= LOGGED && k <= edges; k++)
            if (rise[k] == t)
                edge_at = k;
    endfunction

    function automatic string describe(input realtime t, input logic level);
        int index;
        string kind, where;
        if (t < 0.0)
            return "no edge";
        kind = "falling";
        if (level === 1'b1)
            kind = "rising";
        index = edge_at(t);
        where = $sformatf("off q edges 1 to %0d", LOGGED);
        if (index)
            where = $sformatf("on q edge %0d", index);
        return $sformatf("%s edge %.4f us after release, %s", kind, (t - released) / 1e3, where);
    endfunction

    task automatic verify_start(input string label);
        bedro_tb.check(ready_first_level === 1'b1 && edge_at(ready_first) == 6, {label, ", ready"},
                       "rising on q edge 6 after release", describe(ready_first, ready_first_level));
        bedro_tb.check(clk_first_level === 1'b1 && edge_at(clk_first) == 7, {label, ", first clk edge"},
                       "rising on q edge 7 after release, none before", describe(clk_first, clk_first_level));
    endtask

endmodule

module bedro_tb;

    localparam int CODES = 32, NOMINAL = 13, MEASURED = 4, CORNERS = 3, MINIMUM_CHECKS = 6500;
    localparam real SPAN = 0.18;
    localparam realtime START_LIMIT = 1ms;

    localparam int HIGH = 0, LOW = 1, Q_HIGH = 2, Q_LOW = 3, BIAS = 4;

    // en falling 1 us and 1 ps either side of an edge of q, and on it
    localparam int NEAR = 5;

    function automatic real near_ns(input int k);
        case (k)
            0: return -1000.0;
            1: return -0.001;
            2: return 0.0;
            3: return 0.001;
            default: return 1000.0;
        endcase
    endfunction

    function automatic string near_name(input int k);
        case (k)
            0: return "1 us before";
            1: return "1 ps before";
            2: return "on";
            3: return "1 ps after";
            default: return "1 us after";
        endcase
    endfunction

    int failures = 0, checks = 0;

    logic en = 1'b0;
    logic [4:0] trim = 5'(NOMINAL);
    real vdd = 1.2, temp = 27.0;
    logic clk, ready;

    logic powered_en = 1'b1;
    logic [4:0] powered_trim = 5'(NOMINAL);
    real powered_vdd = 1.2, powered_temp = 27.0;
    logic powered_clk, powered_ready;

    bedro dut (.en, .trim, .vdd, .temp, .clk, .ready);
    bedro_watch dut_watch (.q(dut.q), .rst_n(dut.rst_n), .run(dut.run), .clk, .ready);

    // enabled from power-on
    bedro powered (.en(powered_en), .trim(powered_trim), .vdd(powered_vdd), .temp(powered_temp),
                   .clk(powered_clk), .ready(powered_ready));
    bedro_watch powered_watch (.q(powered.q), .rst_n(powered.rst_n), .run(powered.run),
                               .clk(powered_clk), .ready(powered_ready));

    task automatic check(input bit ok, input string name, input string expected, input string seen);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %.4f us, %s: expected %s, seen %s", $realtime / 1e3, name, expected, seen);
        end
    endtask

    // typical corner first, then the two extremes
    function automatic real supply_at(input int corner);
        return corner == 0 ? 1.2 : corner == 1 ? 1.08 : 1.32;
    endfunction

    function automatic real temperature_at(input int corner);
        return corner == 0 ? 27.0 : corner == 1 ? 0.0 : 70.0;
    endfunction

    function automatic bit close(input real measured, input real expected);
        return measured > (1.0 - 1e-6) * expected && measured < (1.0 + 1e-6) * expected;
    endfunction

    function automatic real half_ns(input int code, input real supply, input real t, input real offset);
        return 1e9 * dut.core.half_period(code, supply, t, offset);
    endfunction

    real high, low, nominal_frequency;
    realtime en_rise, en_fall, bias_delay = -1.0;
    real frequency[CORNERS][CODES];

    // pulse lengths of the present code, supply and temperature
    task automatic expect_pulses();
        high = half_ns(trim, vdd, temp, dut.core.VOS_A);
        low = half_ns(trim, vdd, temp, dut.core.VOS_B);
        dut_watch.high_expected = high;
        dut_watch.low_expected = low;
    endtask

    // a start from a stopped oscillator must not wait for an edge of q
    task automatic enable(input string name);
        dut_watch.name = name;
        en = 1'b1;
        en_rise = $realtime;
        #0.001;
        check(dut.run === 1'b1 && dut_watch.run_rise == en_rise && dut.q === 1'b0,
              {name, ", run"}, "rising with en while q is low",
              $sformatf("run %b, last rise %.4f us, en rise %.4f us, q %b", dut.run, dut_watch.run_rise / 1e3,
                        en_rise / 1e3, dut.q));
    endtask

    // ready and the first clk edge after the release
    task automatic await_start(input string name, output bit running);
        running = 1'b0;
        fork
            begin
                wait (ready === 1'b1);
                @(posedge clk);
                running = 1'b1;
            end
            #(START_LIMIT);
        join_any
        disable fork;
        #1;
        check(running, {name, ", start"}, "ready and clk within 1 ms of en",
              $sformatf("ready %b, clk %b", ready, clk));
        if (running)
            dut_watch.verify_start(name);
    endtask

    task automatic start(input string name, output bit running);
        enable(name);
        await_start(name, running);
        if (bias_delay < 0.0 && dut_watch.released >= en_rise)
            bias_delay = dut_watch.released - en_rise;
    endtask

    task automatic measure_frequency(output real measured);
        realtime first;
        @(posedge clk) first = $realtime;
        repeat (MEASURED) @(posedge clk);
        measured = 1e9 * MEASURED / ($realtime - first);
    endtask

    // the nominal clock after a disturbance, then a clean stop
    task automatic clean_clock_then_stop(input string name);
        real measured;
        measure_frequency(measured);
        check(close(measured, nominal_frequency), {name, ", clock"},
              $sformatf("%.3f Hz", nominal_frequency), $sformatf("%.3f Hz", measured));
        stop(name);
        #(high + low);
    endtask

    // en low for good, the oscillator stopped and the outputs low. With ready high the gate closes on
    // the second falling edge of q that samples en low, which may be the edge that en falls on.
    task automatic stop(input string name);
        bit was_ready, ok;
        int after;
        realtime limit;
        string wanted;
        was_ready = ready;
        limit = 2.0 * (high + low);
        en = 1'b0;
        en_fall = $realtime;
        fork
            wait (dut.run === 1'b0);
            #(limit + 1.0);
        join_any
        disable fork;
        #1;
        after = dut_watch.falls_between(en_fall, dut_watch.run_fall);
        if (was_ready) begin
            ok = dut_watch.run_fall == dut_watch.q_fall && dut_watch.run_fall - en_fall <= limit
                 && (after == 2 || after == 1 && dut_watch.fall_at(en_fall));
            wanted = "falling on the second falling edge of q after en, at most two periods later";
        end else begin
            ok = dut_watch.run_fall == en_fall;
            wanted = "falling with en";
        end
        check(dut.run === 1'b0 && ok, {name, ", run"}, wanted,
              $sformatf("run %b, last fall %.4f us, en fall %.4f us, %0d falling edges of q between",
                        dut.run, dut_watch.run_fall / 1e3, en_fall / 1e3, after));
        #(limit);
        check(clk === 1'b0 && ready === 1'b0, {name, ", stopped"}, "clk and ready low",
              $sformatf("clk %b, ready %b", clk, ready));
        check(dut_watch.clk_rise <= dut_watch.run_fall, {name, ", stopped"}, "no clk edge after run fell",
              $sformatf("clk rise at %.4f us, run fall at %.4f us", dut_watch.clk_rise / 1e3,
                        dut_watch.run_fall / 1e3));
    endtask

    // running clock or early start-up at the chosen phase
    task automatic approach(input string name, input int phase, input real fraction, output bit running);
        running = 1'b1;
        case (phase)
            HIGH: begin
                start(name, running);
                if (running) begin
                    @(posedge clk);
                    #(fraction * high);
                end
            end
            LOW: begin
                start(name, running);
                if (running) begin
                    @(negedge clk);
                    #(fraction * low);
                end
            end
            Q_HIGH, Q_LOW: begin
                enable(name);
                running = 1'b0;
                fork
                    begin
                        wait (dut.rst_n === 1'b1);
                        repeat (3) @(posedge dut.q);
                        if (phase == Q_LOW)
                            @(negedge dut.q);
                        running = 1'b1;
                    end
                    #(START_LIMIT);
                join_any
                disable fork;
                check(running, {name, ", q"}, "3 rising edges within 1 ms of en", "fewer");
                if (running)
                    #(fraction * (phase == Q_HIGH ? high : low));
            end
            default: begin
                running = bias_delay > 0.0;
                check(running, {name, ", reference"}, "a start time measured in an earlier run", "none");
                enable(name);
                if (running)
                    #(fraction * bias_delay);
            end
        endcase
    endtask

    task automatic drop(input string name, input int phase, input real fraction);
        bit running;
        approach(name, phase, fraction, running);
        if (running)
            stop(name);
        else
            en = 1'b0;
        #(high + low);
    endtask

    // en falling offset ns from an edge of q with the clock running; the period is taken from the
    // model's edges, which fall on the 1 ps grid
    task automatic drop_near(input string name, input bit rising, input real offset);
        bit running;
        realtime first, period;
        start(name, running);
        if (!running) begin
            en = 1'b0;
            #(high + low);
            return;
        end
        if (rising) begin
            @(posedge dut.q) first = $realtime;
            @(posedge dut.q) period = $realtime - first;
        end else begin
            @(negedge dut.q) first = $realtime;
            @(negedge dut.q) period = $realtime - first;
        end
        if (offset < 0.0)
            #(period + offset);
        else if (rising)
            @(posedge dut.q) #(offset);
        else
            @(negedge dut.q) #(offset);
        stop(name);
        #(high + low);
    endtask

    // en back gap ns after the first falling edge of q of a stop, or after the oscillator has stopped
    task automatic come_back(input string name, input bit during, input real gap);
        bit running, reset_seen;
        int q_rises, clk_rises;
        realtime en_return;

        start(name, running);
        if (!running) begin
            en = 1'b0;
            #(high + low);
            return;
        end
        @(posedge clk) #(0.5 * high);
        q_rises = dut_watch.q_rises;
        clk_rises = dut_watch.clk_rises;
        en = 1'b0;
        en_fall = $realtime;
        if (during)
            @(negedge dut.q) #(gap);
        else
            wait (dut.run === 1'b0) #(gap);
        en = 1'b1;
        en_return = $realtime;
        #1;

        reset_seen = dut_watch.reset_time >= en_fall;
        check(reset_seen == !during, {name, ", rst_n"}, $sformatf("%0d falls while en is low", !during),
              $sformatf("%0d, the last at %.4f us", reset_seen, dut_watch.reset_time / 1e3));

        if (during) begin
            #(3.0 * (high + low));
            check(ready === 1'b1 && dut_watch.ready_fall < en_fall, {name, ", ready"}, "staying high",
                  $sformatf("ready %b, last fall %.4f us", ready, dut_watch.ready_fall / 1e3));
            check(held_back(q_rises, clk_rises) == 1, {name, ", clk pulses held back"}, "1",
                  $sformatf("%0d", held_back(q_rises, clk_rises)));
        end else begin
            await_start(name, running);
            if (!running) begin
                stop(name);
                return;
            end
            check(dut_watch.released - en_return > bias_delay - 0.01 && dut_watch.released - en_return < bias_delay + 0.01,
                  {name, ", release"}, $sformatf("%.4f us after en returns", bias_delay / 1e3),
                  $sformatf("%.4f us", (dut_watch.released - en_return) / 1e3));
        end

        clean_clock_then_stop(name);
    endtask

    // clk pulses that the gate held back since the counts were taken
    function automatic int held_back(input int q_rises, input int clk_rises);
        return (dut_watch.q_rises - q_rises) - (dut_watch.clk_rises - clk_rises);
    endfunction

    // en low for less than a half period, then a clean clock again. With ready high the oscillator
    // runs on, and a falling edge of q while en is low holds back the clk pulse of one q high phase.
    task automatic blip(input string name, input int phase, input real fraction, input real gap);
        bit running, was_ready, reset_expected, reset_seen;
        int covered, q_rises, clk_rises;
        realtime en_return;

        approach(name, phase, fraction, running);
        if (!running) begin
            en = 1'b0;
            #(high + low);
            return;
        end
        was_ready = ready;
        q_rises = dut_watch.q_rises;
        clk_rises = dut_watch.clk_rises;
        en = 1'b0;
        en_fall = $realtime;
        #(gap * low);
        en = 1'b1;
        en_return = $realtime;
        covered = dut_watch.falls_between(en_fall, en_return);
        #1;

        reset_expected = phase != BIAS && !was_ready;
        reset_seen = dut_watch.reset_time >= en_fall;
        check(reset_seen == reset_expected, {name, ", rst_n"},
              $sformatf("%0d falls while en is low", reset_expected),
              $sformatf("%0d, the last at %.4f us", reset_seen, dut_watch.reset_time / 1e3));

        if (was_ready) begin
            #(3.0 * (high + low));
            check(ready === 1'b1 && dut_watch.ready_fall < en_fall, {name, ", ready"}, "staying high",
                  $sformatf("ready %b, last fall %.4f us", ready, dut_watch.ready_fall / 1e3));
            check(held_back(q_rises, clk_rises) == covered, {name, ", clk pulses held back"},
                  $sformatf("%0d", covered), $sformatf("%0d", held_back(q_rises, clk_rises)));
        end else begin
            await_start(name, running);
            if (!running) begin
                stop(name);
                return;
            end
            if (phase == BIAS)
                check(dut_watch.released - en_return > bias_delay - 0.01 && dut_watch.released - en_return < bias_delay + 0.01,
                      {name, ", release"},
                      $sformatf("%.4f us after en returns", bias_delay / 1e3),
                      $sformatf("%.4f us", (dut_watch.released - en_return) / 1e3));
        end

        clean_clock_then_stop(name);
    endtask

    // trim sweep
    initial begin
        string corner;
        bit running;

        #1;
        dut_watch.watch = 1'b1;
        for (int c = 0; c < CORNERS; c++) begin
            vdd = supply_at(c);
            temp = temperature_at(c);
            corner = $sformatf("%.2f V %.0f C", vdd, temp);
            for (int code = 0; code < CODES; code++) begin
                trim = code;
                expect_pulses();
                start($sformatf("code %0d at %s", code, corner), running);
                frequency[c][code] = 0.0;
                if (running)
                    measure_frequency(frequency[c][code]);
                stop($sformatf("code %0d at %s", code, corner));
            end

            for (int code = 1; code < CODES; code++)
                check(frequency[c][code] < frequency[c][code - 1],
                      $sformatf("trim sweep at %s, code %0d", corner, code),
                      $sformatf("below %.3f Hz of code %0d", frequency[c][code - 1], code - 1),
                      $sformatf("%.3f Hz", frequency[c][code]));
            check(frequency[c][0] / frequency[c][NOMINAL] - 1.0 >= SPAN, $sformatf("trim span at %s, code 0", corner),
                  $sformatf("at least %.0f %% above code %0d", 100 * SPAN, NOMINAL),
                  $sformatf("%.2f %%", 100 * (frequency[c][0] / frequency[c][NOMINAL] - 1.0)));
            check(1.0 - frequency[c][CODES - 1] / frequency[c][NOMINAL] >= SPAN,
                  $sformatf("trim span at %s, code %0d", corner, CODES - 1),
                  $sformatf("at least %.0f %% below code %0d", 100 * SPAN, NOMINAL),
                  $sformatf("%.2f %%", 100 * (1.0 - frequency[c][CODES - 1] / frequency[c][NOMINAL])));
        end

        // en dropped for good
        vdd = supply_at(0);
        temp = temperature_at(0);
        trim = NOMINAL;
        expect_pulses();
        nominal_frequency = frequency[0][NOMINAL];
        drop("stop early in clk high", HIGH, 0.1);
        drop("stop late in clk high", HIGH, 0.9);
        drop("stop 1 ps before clk falls", HIGH, 1.0 - 0.001 / high);
        drop("stop in clk low", LOW, 0.5);
        drop("stop 1 ps before q rises", LOW, 1.0 - 0.001 / low);
        drop("stop in q high before ready", Q_HIGH, 0.5);
        drop("stop in q low before ready", Q_LOW, 0.5);
        drop("stop while the reference starts", BIAS, 0.5);

        // en falling close to either edge of q
        for (int k = 0; k < NEAR; k++) begin
            drop_near($sformatf("stop %s the rising edge of q", near_name(k)), 1'b1, near_ns(k));
            drop_near($sformatf("stop %s the falling edge of q", near_name(k)), 1'b0, near_ns(k));
        end

        // en low for less than a half period
        blip("en low within clk high", HIGH, 0.2, 0.5);
        blip("en low across the clk fall", HIGH, 0.8, 0.5);
        blip("en low in clk low", LOW, 0.3, 0.5);
        blip("en low across the q rise", LOW, 0.8, 0.9);
        blip("restart in q high before ready", Q_HIGH, 0.5, 0.3);
        blip("restart in q low before ready", Q_LOW, 0.5, 0.9);
        blip("restart while the reference starts", BIAS, 0.5, 0.5);

        // en back before and after the stop
        come_back("en back between the two falling edges of a stop", 1'b1, 0.5 * low);
        come_back("en back 1 ps after a stop", 1'b0, 0.001);
        come_back("en back a half period after a stop", 1'b0, low);

        // power-on macro stopped at the end
        powered_en = 1'b0;
        #(3.0 * (high + low));
        check(powered_clk === 1'b0 && powered_ready === 1'b0 && powered.run === 1'b0,
              "power-on with en high, stopped", "clk, ready and run low",
              $sformatf("clk %b, ready %b, run %b", powered_clk, powered_ready, powered.run));

        // a testbench that silently skipped its cases must not pass
        check(checks >= MINIMUM_CHECKS, "check count", $sformatf("at least %0d checks", MINIMUM_CHECKS),
              $sformatf("%0d", checks));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", dut_watch.unknowns + powered_watch.unknowns);
        $finish;
    end

    // power-on with en high
    initial begin
        bit running;
        real measured, expected;
        realtime first;

        powered_watch.name = "power-on with en high";
        powered_watch.high_expected = half_ns(powered_trim, powered_vdd, powered_temp, powered.core.VOS_A);
        powered_watch.low_expected = half_ns(powered_trim, powered_vdd, powered_temp, powered.core.VOS_B);
        powered_watch.watch = 1'b1;
        running = 1'b0;
        fork
            begin
                wait (powered_ready === 1'b1);
                @(posedge powered_clk);
                running = 1'b1;
            end
            #(START_LIMIT);
        join_any
        disable fork;
        #1;
        check(running, "power-on with en high, start", "ready and clk within 1 ms",
              $sformatf("ready %b, clk %b", powered_ready, powered_clk));
        if (running) begin
            powered_watch.verify_start("power-on with en high");
            @(posedge powered_clk) first = $realtime;
            repeat (MEASURED) @(posedge powered_clk);
            measured = 1e9 * MEASURED / ($realtime - first);
            expected = 1e9 / (powered_watch.high_expected + powered_watch.low_expected);
            check(close(measured, expected), "power-on with en high, clock", $sformatf("%.3f Hz", expected),
                  $sformatf("%.3f Hz", measured));
        end
    end

    // watchdog
    initial begin
        #500ms;
        $fatal(1, "bedro_tb: still running after 500 ms of simulated time");
    end

endmodule
