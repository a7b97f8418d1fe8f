`timescale 1ns / 1ps

// analog core: reference, copies, timing capacitors, comparators and the SR latch
module bedro_core #(
    parameter real VOS_A = 0.0,
    parameter real VOS_B = 0.0
) (
    input  logic       en,
    input  logic [4:0] trim,
    input  real        vdd,
    input  real        temp,
    output logic       q,
    output logic       rst_n
);

    `include "bedro_coefficients.svh"

    localparam real VDD_LOW = 1.08, VDD_MID = 1.2, VDD_HIGH = 1.32;
    localparam real T_COLD = 0.0, T_ROOM = 27.0, T_HOT = 70.0;

    // quadratic interpolation weight of the grid point k of three
    function automatic real weight(input real x, input real x0, input real x1, input real x2,
                                   input integer k);
        case (k)
            0: weight = (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2));
            1: weight = (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2));
            default: weight = (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
        endcase
    endfunction

    function automatic real on_grid(input integer quantity, input real supply, input real t);
        on_grid = 0.0;
        for (int s = 0; s < 3; s++)
            for (int k = 0; k < 3; k++)
                on_grid += weight(supply, VDD_LOW, VDD_MID, VDD_HIGH, s)
                         * weight(t, T_COLD, T_ROOM, T_HOT, k) * grid(quantity, s, k);
    endfunction

    // threshold resistor
    function automatic real r2(input real t);
        r2 = R2_ROOM * (1.0 + R2_TC1 * (t - T_ROOM) + R2_TC2 * (t - T_ROOM) ** 2);
    endfunction

    // effective ramp capacitance, moved over the grid as the nominal code's
    function automatic real ramp_capacitance(input integer code, input real supply, input real t);
        ramp_capacitance = capacitance(code) * on_grid(CAPACITANCE_NOMINAL, supply, t)
                         / on_grid(CAPACITANCE_NOMINAL, VDD_CORNER, T_CORNER);
    endfunction

    // comparator and latch delay, at the code's ramp slope
    function automatic real td(input integer code, input real supply, input real t);
        td = delay(code) * on_grid(DELAY_NOMINAL, supply, t) / on_grid(DELAY_NOMINAL, VDD_CORNER, T_CORNER);
    endfunction

    // one ramp from zero to vth plus the offset, then the comparator and latch
    function automatic real half_period(input integer code, input real supply, input real t,
                                        input real offset);
        real ratio, threshold;
        ratio = on_grid(COPY_RATIO, supply, t);
        threshold = r2(t) * on_grid(THRESHOLD_CURRENT, supply, t);
        half_period = r2(t) * ramp_capacitance(code, supply, t) * ratio * (1.0 + offset / threshold)
                    + td(code, supply, t);
    endfunction

    // reference start-up, bias_ok low from power-on
    logic bias_ok;
    always begin : reference
        if (bias_ok === 1'bx)
            #1ps;
        bias_ok = 1'b0;
        wait (en === 1'b1);
        fork
            #(BIAS_START * 1e9) bias_ok = 1'b1;
            wait (en !== 1'b1);
        join_any
        wait (en !== 1'b1);
        disable fork;
    end

    assign rst_n = en & bias_ok;

    // c2 ramps first after reset, comparator b sets, comparator a resets
    real half;
    always begin : oscillator
        q = 1'b0;
        wait (rst_n === 1'b1);
        fork
            forever begin
                half = half_period(trim, vdd, temp, VOS_B);
                if (!(half > 0.0))
                    $fatal(1, "bedro_core: half period %g s at code %0d", half, trim);
                #(half * 1e9) q = 1'b1;
                half = half_period(trim, vdd, temp, VOS_A);
                if (!(half > 0.0))
                    $fatal(1, "bedro_core: half period %g s at code %0d", half, trim);
                #(half * 1e9) q = 1'b0;
            end
            wait (rst_n !== 1'b1);
        join_any
        disable fork;
    end

endmodule

module bedro #(
    parameter real VOS_A = 0.0,
    parameter real VOS_B = 0.0
) (
    input  logic       en,
    input  logic [4:0] trim,
    input  real        vdd,
    input  real        temp,
    output logic       clk,
    output logic       ready
);

    logic q, rst_n, run;

    bedro_core #(.VOS_A(VOS_A), .VOS_B(VOS_B)) core (
        .en(run), .trim, .vdd, .temp, .q, .rst_n
    );

    bedro_ready logic_block (.en, .q, .rst_n, .ready, .clk, .run);

endmodule
