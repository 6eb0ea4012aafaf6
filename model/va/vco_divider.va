// Behavioural ring and divider: VCO phase, divided phase and their clocks
`include "disciplines.vams"
`include "constants.vams"

module tupelo_vco_divider(vctrl, b0, b1, b2, b3, en, nbar, error, phase, ckp, ckn, div, strobe);
    input vctrl, b0, b1, b2, b3, en, nbar, error;
    output phase, ckp, ckn, div, strobe;
    electrical vctrl, b0, b1, b2, b3, en, nbar, error, phase, ckp, ckn, div, strobe;
    electrical vco, divided, age;

    // F(band, v) = f0 + f1 (v - vc) + f2 (v - vc)^2, fitted per band and corner
    parameter real f0_0 = 4.8e9, f1_0 = 4.8e9, f2_0 = 0.0;
    parameter real f0_1 = 4.8e9, f1_1 = 4.8e9, f2_1 = 0.0;
    parameter real f0_2 = 4.8e9, f1_2 = 4.8e9, f2_2 = 0.0;
    parameter real f0_3 = 4.8e9, f1_3 = 4.8e9, f2_3 = 0.0;
    parameter real f0_4 = 4.8e9, f1_4 = 4.8e9, f2_4 = 0.0;
    parameter real f0_5 = 4.8e9, f1_5 = 4.8e9, f2_5 = 0.0;
    parameter real f0_6 = 4.8e9, f1_6 = 4.8e9, f2_6 = 0.0;
    parameter real f0_7 = 4.8e9, f1_7 = 4.8e9, f2_7 = 0.0;
    parameter real f0_8 = 4.8e9, f1_8 = 4.8e9, f2_8 = 0.0;
    parameter real f0_9 = 4.8e9, f1_9 = 4.8e9, f2_9 = 0.0;
    parameter real f0_10 = 4.8e9, f1_10 = 4.8e9, f2_10 = 0.0;
    parameter real f0_11 = 4.8e9, f1_11 = 4.8e9, f2_11 = 0.0;
    parameter real f0_12 = 4.8e9, f1_12 = 4.8e9, f2_12 = 0.0;
    parameter real f0_13 = 4.8e9, f1_13 = 4.8e9, f2_13 = 0.0;
    parameter real f0_14 = 4.8e9, f1_14 = 4.8e9, f2_14 = 0.0;
    parameter real f0_15 = 4.8e9, f1_15 = 4.8e9, f2_15 = 0.0;
    parameter real vc = 0.35;
    parameter real vdd = 0.7;
    parameter real fmin = 0.5e9;

    // frequency pulled by offset_ratio from offset_start on, over offset_ramp
    parameter real offset_ratio = 1.0;
    parameter real offset_start = 1.0;
    parameter real offset_ramp = 10e-9 from (0:inf);

    // The first divided edge comes start_cycles VCO cycles after the ring
    // starts, at the bookkeeping's reset N, so that the output starts low.
    parameter real start_cycles = 5.0;
    parameter real nbar_reset = 19.0;

    // where in the divided period the error may change, and the edge sharpness
    parameter real strobe_phase = 0.45;
    parameter real vco_sharpness = 4.0;
    parameter real div_sharpness = 40.0;

    // time step at a divided edge, where the XSPICE bridges sample it, and
    // the ramp time of the error and nbar inputs
    parameter real edge_step = 0.2e-12 from (0:inf);
    parameter real error_ramp = 400e-12 from (0:inf);
    parameter integer gate_load = 0;

    // Only the logic sees the strobe, and a few picoseconds of lag there move
    // the error's switching point by far less than its margin.
    parameter real strobe_step = 0.2e-12 from (0:inf);

    // time step over a window after each reference edge, for a transistor
    // PFD and pump; the rising edges come every ref_period from ref_delay,
    // and ref_shift later from ref_shift_time on
    parameter real ref_window = 0.0;
    parameter real ref_fall_window = 0.0;
    parameter real ref_step = 3e-12 from (0:inf);
    parameter real ref_delay = 0.5e-9;
    parameter real ref_period = 4e-9 from (0:inf);
    parameter real ref_shift = 0.0;
    parameter real ref_shift_time = 1.0;
    parameter real ref_lead = 30e-12;

    // time step over the supply ramp and until start_time after the enable
    parameter real start_step = 5e-12 from (0:inf);
    parameter real start_time = 20e-9;
    parameter real supply_time = 2e-9;

    integer low;
    real band, share, dv, low0, low1, low2, high0, high1, high2, f_low, f_high;
    real frequency, running, pull, ramp, n, x, rate, near, bound, since;

    // Logic levels pass through a smooth step between 0.3 and 0.7 of vdd. A
    // hard threshold here left Newton without a solution where the enable or a
    // band bit crossed it, and the time step collapsed.
    analog function real level;
        input v, supply;
        real v, supply, s;
        begin
            s = min(max((v / supply - 0.3) / 0.4, 0.0), 1.0);
            level = s * s * (3.0 - 2.0 * s);
        end
    endfunction

    // distance of y from the nearest whole number
    analog function real distance;
        input y;
        real y;
        begin
            distance = abs(y - floor(y + 0.5));
        end
    endfunction

    analog begin
        // the band moves smoothly between neighbours while its bits switch
        band = level(V(b0), vdd) + 2.0 * level(V(b1), vdd) + 4.0 * level(V(b2), vdd)
             + 8.0 * level(V(b3), vdd);
        low = floor(min(band, 14.0));
        share = band - low;
        case (low)
            0: begin low0 = f0_0; low1 = f1_0; low2 = f2_0; end
            1: begin low0 = f0_1; low1 = f1_1; low2 = f2_1; end
            2: begin low0 = f0_2; low1 = f1_2; low2 = f2_2; end
            3: begin low0 = f0_3; low1 = f1_3; low2 = f2_3; end
            4: begin low0 = f0_4; low1 = f1_4; low2 = f2_4; end
            5: begin low0 = f0_5; low1 = f1_5; low2 = f2_5; end
            6: begin low0 = f0_6; low1 = f1_6; low2 = f2_6; end
            7: begin low0 = f0_7; low1 = f1_7; low2 = f2_7; end
            8: begin low0 = f0_8; low1 = f1_8; low2 = f2_8; end
            9: begin low0 = f0_9; low1 = f1_9; low2 = f2_9; end
            10: begin low0 = f0_10; low1 = f1_10; low2 = f2_10; end
            11: begin low0 = f0_11; low1 = f1_11; low2 = f2_11; end
            12: begin low0 = f0_12; low1 = f1_12; low2 = f2_12; end
            13: begin low0 = f0_13; low1 = f1_13; low2 = f2_13; end
            14: begin low0 = f0_14; low1 = f1_14; low2 = f2_14; end
            15: begin low0 = f0_15; low1 = f1_15; low2 = f2_15; end
            default: begin low0 = f0_0; low1 = f1_0; low2 = f2_0; end
        endcase
        case (low + 1)
            0: begin high0 = f0_0; high1 = f1_0; high2 = f2_0; end
            1: begin high0 = f0_1; high1 = f1_1; high2 = f2_1; end
            2: begin high0 = f0_2; high1 = f1_2; high2 = f2_2; end
            3: begin high0 = f0_3; high1 = f1_3; high2 = f2_3; end
            4: begin high0 = f0_4; high1 = f1_4; high2 = f2_4; end
            5: begin high0 = f0_5; high1 = f1_5; high2 = f2_5; end
            6: begin high0 = f0_6; high1 = f1_6; high2 = f2_6; end
            7: begin high0 = f0_7; high1 = f1_7; high2 = f2_7; end
            8: begin high0 = f0_8; high1 = f1_8; high2 = f2_8; end
            9: begin high0 = f0_9; high1 = f1_9; high2 = f2_9; end
            10: begin high0 = f0_10; high1 = f1_10; high2 = f2_10; end
            11: begin high0 = f0_11; high1 = f1_11; high2 = f2_11; end
            12: begin high0 = f0_12; high1 = f1_12; high2 = f2_12; end
            13: begin high0 = f0_13; high1 = f1_13; high2 = f2_13; end
            14: begin high0 = f0_14; high1 = f1_14; high2 = f2_14; end
            15: begin high0 = f0_15; high1 = f1_15; high2 = f2_15; end
            default: begin high0 = f0_15; high1 = f1_15; high2 = f2_15; end
        endcase

        dv = V(vctrl) - vc;
        f_low = max(low0 + low1 * dv + low2 * dv * dv, fmin);
        f_high = max(high0 + high1 * dv + high2 * dv * dv, fmin);
        running = level(V(en), vdd);

        ramp = min(max(($abstime - offset_start) / offset_ramp, 0.0), 1.0);
        pull = 1.0 + (offset_ratio - 1.0) * ramp * ramp * (3.0 - 2.0 * ramp);
        frequency = running * ((1.0 - share) * f_low + share * f_high) * pull
                  * min($abstime / 1e-12, 1.0);
        n = max(V(nbar), 4.0);

        // Both phases are node voltages in cycles, which keeps the time step
        // free of VCO edges. The small conductance gives the operating point a
        // phase of zero and moves the phase by 1e-11 of a run.
        I(vco) <+ 1e-9 * ddt(V(vco)) + 1e-15 * V(vco) - 1e-9 * frequency;
        I(divided) <+ 1e-9 * ddt(V(divided)) + 1e-15 * V(divided) - 1e-9 * frequency / n;

        // The divider's edges come at whole x. The clock is inverted so that
        // they fall between its rising edges, where ckn rises, as in the chain.
        x = V(divided) - V(error) - start_cycles / nbar_reset;
        V(phase) <+ V(vco);
        V(ckp) <+ 0.5 * vdd * (1.0 - tanh(vco_sharpness * sin(2.0 * `M_PI * V(vco))));
        V(ckn) <+ 0.5 * vdd * (1.0 + tanh(vco_sharpness * sin(2.0 * `M_PI * V(vco))));
        V(div) <+ running * 0.5 * vdd * (1.0 + tanh(div_sharpness * sin(2.0 * `M_PI * x)));
        V(strobe) <+ 0.5 * vdd * (1.0 + tanh(div_sharpness * sin(2.0 * `M_PI * (x - strobe_phase))));

        // An adc_bridge acts on the first time point past its threshold, so
        // the step halves the time left to each rising edge of div down to
        // edge_step, and of strobe down to strobe_step. A transistor PFD
        // (gate_load = 1) stalled the time step when div crossed within one
        // long step, so there the step also grows back slowly after each edge
        // and the falling edge, and allows for x moving faster while the error
        // ramps, by up to half a period over error_ramp.
        if (gate_load > 0) begin
            rate = max(frequency / n, 1.0) + 0.5 / error_ramp;
            near = min(distance(x), distance(x - 0.5));
            near = min(near, distance(x - strobe_phase));
            bound = max(0.5 * near / rate, edge_step);
        end else begin
            rate = max(frequency / n, 1.0);
            near = 1.0 + floor(x) - x;
            bound = max(0.5 * near / rate, edge_step);
            near = 1.0 + floor(x - strobe_phase) - x + strobe_phase;
            bound = min(bound, max(0.5 * near / rate, strobe_step));
        end

        // The time step collapsed while the bias cell started at bounds of
        // 20 ps and more, so the step stays short until it has settled. age
        // counts nanoseconds of enable. The bias stand-in sets start_time to 0.
        I(age) <+ 1e-9 * ddt(V(age)) + 1e-15 * V(age) - running;
        if ($abstime < supply_time || (running > 0.0 && V(age) < 1e9 * start_time))
            bound = min(bound, start_step);

        // the step lands on each window's start and stays short inside it
        if (ref_window > 0.0) begin
            since = $abstime - ref_delay + ref_lead;
            if ($abstime > ref_shift_time)
                since = since - ref_shift;
            since = since - ref_period * floor(since / ref_period);
            if (since < ref_window || (since >= 0.5 * ref_period && since < 0.5 * ref_period + ref_fall_window))
                bound = min(bound, ref_step);
            else if (since < 0.5 * ref_period)
                bound = min(bound, max(0.5 * ref_period - since, ref_step));
            else
                bound = min(bound, max(ref_period - since, ref_step));
        end
        $bound_step(bound);
    end
endmodule
