// Behavioural ring and divider: VCO phase, divided phase and their clocks
`include "disciplines.vams"
`include "constants.vams"

module tupelo_vco_divider(vctrl, b0, b1, b2, b3, en, nbar, error, phase, ckp, ckn, div, strobe);
    input vctrl, b0, b1, b2, b3, en, nbar, error;
    output phase, ckp, ckn, div, strobe;
    electrical vctrl, b0, b1, b2, b3, en, nbar, error, phase, ckp, ckn, div, strobe;
    electrical vco, divided, age;

    // ln F(band, v) at the nodes v_first + k v_step, k = 0 to 6, from the
    // ring bench of each band and corner
    parameter real lnf0_0 = 22.1419, lnf0_1 = 22.1919, lnf0_2 = 22.2419, lnf0_3 = 22.2919, lnf0_4 = 22.3419, lnf0_5 = 22.3919, lnf0_6 = 22.4419;
    parameter real lnf1_0 = 22.1419, lnf1_1 = 22.1919, lnf1_2 = 22.2419, lnf1_3 = 22.2919, lnf1_4 = 22.3419, lnf1_5 = 22.3919, lnf1_6 = 22.4419;
    parameter real lnf2_0 = 22.1419, lnf2_1 = 22.1919, lnf2_2 = 22.2419, lnf2_3 = 22.2919, lnf2_4 = 22.3419, lnf2_5 = 22.3919, lnf2_6 = 22.4419;
    parameter real lnf3_0 = 22.1419, lnf3_1 = 22.1919, lnf3_2 = 22.2419, lnf3_3 = 22.2919, lnf3_4 = 22.3419, lnf3_5 = 22.3919, lnf3_6 = 22.4419;
    parameter real lnf4_0 = 22.1419, lnf4_1 = 22.1919, lnf4_2 = 22.2419, lnf4_3 = 22.2919, lnf4_4 = 22.3419, lnf4_5 = 22.3919, lnf4_6 = 22.4419;
    parameter real lnf5_0 = 22.1419, lnf5_1 = 22.1919, lnf5_2 = 22.2419, lnf5_3 = 22.2919, lnf5_4 = 22.3419, lnf5_5 = 22.3919, lnf5_6 = 22.4419;
    parameter real lnf6_0 = 22.1419, lnf6_1 = 22.1919, lnf6_2 = 22.2419, lnf6_3 = 22.2919, lnf6_4 = 22.3419, lnf6_5 = 22.3919, lnf6_6 = 22.4419;
    parameter real lnf7_0 = 22.1419, lnf7_1 = 22.1919, lnf7_2 = 22.2419, lnf7_3 = 22.2919, lnf7_4 = 22.3419, lnf7_5 = 22.3919, lnf7_6 = 22.4419;
    parameter real lnf8_0 = 22.1419, lnf8_1 = 22.1919, lnf8_2 = 22.2419, lnf8_3 = 22.2919, lnf8_4 = 22.3419, lnf8_5 = 22.3919, lnf8_6 = 22.4419;
    parameter real lnf9_0 = 22.1419, lnf9_1 = 22.1919, lnf9_2 = 22.2419, lnf9_3 = 22.2919, lnf9_4 = 22.3419, lnf9_5 = 22.3919, lnf9_6 = 22.4419;
    parameter real lnf10_0 = 22.1419, lnf10_1 = 22.1919, lnf10_2 = 22.2419, lnf10_3 = 22.2919, lnf10_4 = 22.3419, lnf10_5 = 22.3919, lnf10_6 = 22.4419;
    parameter real lnf11_0 = 22.1419, lnf11_1 = 22.1919, lnf11_2 = 22.2419, lnf11_3 = 22.2919, lnf11_4 = 22.3419, lnf11_5 = 22.3919, lnf11_6 = 22.4419;
    parameter real lnf12_0 = 22.1419, lnf12_1 = 22.1919, lnf12_2 = 22.2419, lnf12_3 = 22.2919, lnf12_4 = 22.3419, lnf12_5 = 22.3919, lnf12_6 = 22.4419;
    parameter real lnf13_0 = 22.1419, lnf13_1 = 22.1919, lnf13_2 = 22.2419, lnf13_3 = 22.2919, lnf13_4 = 22.3419, lnf13_5 = 22.3919, lnf13_6 = 22.4419;
    parameter real lnf14_0 = 22.1419, lnf14_1 = 22.1919, lnf14_2 = 22.2419, lnf14_3 = 22.2919, lnf14_4 = 22.3419, lnf14_5 = 22.3919, lnf14_6 = 22.4419;
    parameter real lnf15_0 = 22.1419, lnf15_1 = 22.1919, lnf15_2 = 22.2419, lnf15_3 = 22.2919, lnf15_4 = 22.3419, lnf15_5 = 22.3919, lnf15_6 = 22.4419;
    parameter real v_first = 0.2;
    parameter real v_step = 0.05 from (0:inf);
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

    // ramp time of the error and nbar inputs
    parameter real error_ramp = 400e-12 from (0:inf);
    parameter integer gate_load = 0;

    // Only the logic sees the strobe, and a few picoseconds of lag there move
    // the error's switching point by far less than its margin.
    parameter real strobe_step = 5e-12 from (0:inf);

    // With the behavioural PFD the step lands edge_past after each rising
    // edge of div, where div_out has crossed the bridges' threshold, and
    // strobe_step after each rising edge of strobe. A point short of that by
    // less than edge_slack counts as landed, so that a slightly low predicted
    // rate costs no rejected step.
    parameter real edge_past = 1e-12 from (0:inf);
    parameter real edge_slack = 0.5e-12 from (0:inf);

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

    // For a transistor pump the step is also short from div_lead ahead of
    // each divided edge to div_window past a rising one (through the PFD's
    // reset) or div_fall_window past a falling one, from offset_window_start
    // to offset_window_stop after each rising reference edge, where the
    // offset pulse ends, and once from release_start to release_stop. An
    // empty window is left out. From clock_from on a time point also falls
    // on each rising edge of ckp.
    parameter real div_lead = 40e-12;
    parameter real div_window = 200e-12;
    parameter real div_fall_window = 0.0;
    parameter real offset_window_start = 0.0;
    parameter real offset_window_stop = 0.0;
    parameter real release_start = 0.0;
    parameter real release_stop = 0.0;
    parameter real clock_from = 1.0;

    // time step over the supply ramp and until start_time after the enable
    parameter real start_step = 5e-12 from (0:inf);
    parameter real start_time = 20e-9;
    parameter real supply_time = 2e-9;

    integer low;
    real band, share, control, f_low, f_high;
    real l0, l1, l2, l3, l4, l5, l6, h0, h1, h2, h3, h4, h5, h6;
    real frequency, running, pull, ramp, n, x, rate, near, bound, since;
    real fast;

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

    // step bound for a window from lead before to after past an event that
    // comes at time "at" of every period, with since the time into the period
    analog function real window_bound;
        input since, at, lead, after, period, fine;
        real since, at, lead, after, period, fine, t;
        begin
            t = since - at + lead;
            t = t - period * floor(t / period);
            if (t < lead + after)
                window_bound = fine;
            else
                window_bound = max(period - t, fine);
        end
    endfunction

    // ln f at v from its values y0 to y6 at the nodes first + k step: a cubic
    // Hermite with three-point slopes, each limited to three times its
    // neighbouring secants so the curve rises wherever the table does
    // (Fritsch and Carlson), and straight with the end slopes outside
    analog function real tuning;
        input v, first, step, y0, y1, y2, y3, y4, y5, y6;
        real v, first, step, y0, y1, y2, y3, y4, y5, y6;
        real s0, s1, s2, s3, s4, s5, d0, d1, d2, d3, d4, d5, d6;
        real t, ya, yb, da, db;
        begin
            s0 = (y1 - y0) / step; s1 = (y2 - y1) / step; s2 = (y3 - y2) / step;
            s3 = (y4 - y3) / step; s4 = (y5 - y4) / step; s5 = (y6 - y5) / step;
            d0 = min(max(1.5 * s0 - 0.5 * s1, 0.0), 3.0 * s0);
            d1 = min(max(0.5 * (s0 + s1), 0.0), 3.0 * min(s0, s1));
            d2 = min(max(0.5 * (s1 + s2), 0.0), 3.0 * min(s1, s2));
            d3 = min(max(0.5 * (s2 + s3), 0.0), 3.0 * min(s2, s3));
            d4 = min(max(0.5 * (s3 + s4), 0.0), 3.0 * min(s3, s4));
            d5 = min(max(0.5 * (s4 + s5), 0.0), 3.0 * min(s4, s5));
            d6 = min(max(1.5 * s5 - 0.5 * s4, 0.0), 3.0 * s5);
            t = (v - first) / step;
            if (t <= 0.0)
                tuning = y0 + d0 * step * t;
            else if (t >= 6.0)
                tuning = y6 + d6 * step * (t - 6.0);
            else begin
                if (t < 1.0) begin ya = y0; yb = y1; da = d0; db = d1; end
                else if (t < 2.0) begin ya = y1; yb = y2; da = d1; db = d2; t = t - 1.0; end
                else if (t < 3.0) begin ya = y2; yb = y3; da = d2; db = d3; t = t - 2.0; end
                else if (t < 4.0) begin ya = y3; yb = y4; da = d3; db = d4; t = t - 3.0; end
                else if (t < 5.0) begin ya = y4; yb = y5; da = d4; db = d5; t = t - 4.0; end
                else begin ya = y5; yb = y6; da = d5; db = d6; t = t - 5.0; end
                tuning = (2.0 * t * t * t - 3.0 * t * t + 1.0) * ya
                       + (t * t * t - 2.0 * t * t + t) * step * da
                       + (3.0 * t * t - 2.0 * t * t * t) * yb
                       + (t * t * t - t * t) * step * db;
            end
        end
    endfunction

    analog begin
        // the band moves smoothly between neighbours while its bits switch
        band = level(V(b0), vdd) + 2.0 * level(V(b1), vdd) + 4.0 * level(V(b2), vdd)
             + 8.0 * level(V(b3), vdd);
        low = floor(min(band, 14.0));
        share = band - low;
        case (low)
            0: begin l0 = lnf0_0; l1 = lnf0_1; l2 = lnf0_2; l3 = lnf0_3; l4 = lnf0_4; l5 = lnf0_5; l6 = lnf0_6; end
            1: begin l0 = lnf1_0; l1 = lnf1_1; l2 = lnf1_2; l3 = lnf1_3; l4 = lnf1_4; l5 = lnf1_5; l6 = lnf1_6; end
            2: begin l0 = lnf2_0; l1 = lnf2_1; l2 = lnf2_2; l3 = lnf2_3; l4 = lnf2_4; l5 = lnf2_5; l6 = lnf2_6; end
            3: begin l0 = lnf3_0; l1 = lnf3_1; l2 = lnf3_2; l3 = lnf3_3; l4 = lnf3_4; l5 = lnf3_5; l6 = lnf3_6; end
            4: begin l0 = lnf4_0; l1 = lnf4_1; l2 = lnf4_2; l3 = lnf4_3; l4 = lnf4_4; l5 = lnf4_5; l6 = lnf4_6; end
            5: begin l0 = lnf5_0; l1 = lnf5_1; l2 = lnf5_2; l3 = lnf5_3; l4 = lnf5_4; l5 = lnf5_5; l6 = lnf5_6; end
            6: begin l0 = lnf6_0; l1 = lnf6_1; l2 = lnf6_2; l3 = lnf6_3; l4 = lnf6_4; l5 = lnf6_5; l6 = lnf6_6; end
            7: begin l0 = lnf7_0; l1 = lnf7_1; l2 = lnf7_2; l3 = lnf7_3; l4 = lnf7_4; l5 = lnf7_5; l6 = lnf7_6; end
            8: begin l0 = lnf8_0; l1 = lnf8_1; l2 = lnf8_2; l3 = lnf8_3; l4 = lnf8_4; l5 = lnf8_5; l6 = lnf8_6; end
            9: begin l0 = lnf9_0; l1 = lnf9_1; l2 = lnf9_2; l3 = lnf9_3; l4 = lnf9_4; l5 = lnf9_5; l6 = lnf9_6; end
            10: begin l0 = lnf10_0; l1 = lnf10_1; l2 = lnf10_2; l3 = lnf10_3; l4 = lnf10_4; l5 = lnf10_5; l6 = lnf10_6; end
            11: begin l0 = lnf11_0; l1 = lnf11_1; l2 = lnf11_2; l3 = lnf11_3; l4 = lnf11_4; l5 = lnf11_5; l6 = lnf11_6; end
            12: begin l0 = lnf12_0; l1 = lnf12_1; l2 = lnf12_2; l3 = lnf12_3; l4 = lnf12_4; l5 = lnf12_5; l6 = lnf12_6; end
            13: begin l0 = lnf13_0; l1 = lnf13_1; l2 = lnf13_2; l3 = lnf13_3; l4 = lnf13_4; l5 = lnf13_5; l6 = lnf13_6; end
            14: begin l0 = lnf14_0; l1 = lnf14_1; l2 = lnf14_2; l3 = lnf14_3; l4 = lnf14_4; l5 = lnf14_5; l6 = lnf14_6; end
            15: begin l0 = lnf15_0; l1 = lnf15_1; l2 = lnf15_2; l3 = lnf15_3; l4 = lnf15_4; l5 = lnf15_5; l6 = lnf15_6; end
            default: begin l0 = lnf0_0; l1 = lnf0_1; l2 = lnf0_2; l3 = lnf0_3; l4 = lnf0_4; l5 = lnf0_5; l6 = lnf0_6; end
        endcase
        case (low + 1)
            0: begin h0 = lnf0_0; h1 = lnf0_1; h2 = lnf0_2; h3 = lnf0_3; h4 = lnf0_4; h5 = lnf0_5; h6 = lnf0_6; end
            1: begin h0 = lnf1_0; h1 = lnf1_1; h2 = lnf1_2; h3 = lnf1_3; h4 = lnf1_4; h5 = lnf1_5; h6 = lnf1_6; end
            2: begin h0 = lnf2_0; h1 = lnf2_1; h2 = lnf2_2; h3 = lnf2_3; h4 = lnf2_4; h5 = lnf2_5; h6 = lnf2_6; end
            3: begin h0 = lnf3_0; h1 = lnf3_1; h2 = lnf3_2; h3 = lnf3_3; h4 = lnf3_4; h5 = lnf3_5; h6 = lnf3_6; end
            4: begin h0 = lnf4_0; h1 = lnf4_1; h2 = lnf4_2; h3 = lnf4_3; h4 = lnf4_4; h5 = lnf4_5; h6 = lnf4_6; end
            5: begin h0 = lnf5_0; h1 = lnf5_1; h2 = lnf5_2; h3 = lnf5_3; h4 = lnf5_4; h5 = lnf5_5; h6 = lnf5_6; end
            6: begin h0 = lnf6_0; h1 = lnf6_1; h2 = lnf6_2; h3 = lnf6_3; h4 = lnf6_4; h5 = lnf6_5; h6 = lnf6_6; end
            7: begin h0 = lnf7_0; h1 = lnf7_1; h2 = lnf7_2; h3 = lnf7_3; h4 = lnf7_4; h5 = lnf7_5; h6 = lnf7_6; end
            8: begin h0 = lnf8_0; h1 = lnf8_1; h2 = lnf8_2; h3 = lnf8_3; h4 = lnf8_4; h5 = lnf8_5; h6 = lnf8_6; end
            9: begin h0 = lnf9_0; h1 = lnf9_1; h2 = lnf9_2; h3 = lnf9_3; h4 = lnf9_4; h5 = lnf9_5; h6 = lnf9_6; end
            10: begin h0 = lnf10_0; h1 = lnf10_1; h2 = lnf10_2; h3 = lnf10_3; h4 = lnf10_4; h5 = lnf10_5; h6 = lnf10_6; end
            11: begin h0 = lnf11_0; h1 = lnf11_1; h2 = lnf11_2; h3 = lnf11_3; h4 = lnf11_4; h5 = lnf11_5; h6 = lnf11_6; end
            12: begin h0 = lnf12_0; h1 = lnf12_1; h2 = lnf12_2; h3 = lnf12_3; h4 = lnf12_4; h5 = lnf12_5; h6 = lnf12_6; end
            13: begin h0 = lnf13_0; h1 = lnf13_1; h2 = lnf13_2; h3 = lnf13_3; h4 = lnf13_4; h5 = lnf13_5; h6 = lnf13_6; end
            14: begin h0 = lnf14_0; h1 = lnf14_1; h2 = lnf14_2; h3 = lnf14_3; h4 = lnf14_4; h5 = lnf14_5; h6 = lnf14_6; end
            15: begin h0 = lnf15_0; h1 = lnf15_1; h2 = lnf15_2; h3 = lnf15_3; h4 = lnf15_4; h5 = lnf15_5; h6 = lnf15_6; end
            default: begin h0 = lnf15_0; h1 = lnf15_1; h2 = lnf15_2; h3 = lnf15_3; h4 = lnf15_4; h5 = lnf15_5; h6 = lnf15_6; end
        endcase
        control = V(vctrl);
        f_low = max(exp(tuning(control, v_first, v_step, l0, l1, l2, l3, l4, l5, l6)), fmin);
        f_high = max(exp(tuning(control, v_first, v_step, h0, h1, h2, h3, h4, h5, h6)), fmin);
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

        // An adc_bridge acts on the first time point past its threshold. With
        // the behavioural PFD the step lands just past each rising edge of div
        // and strobe, predicted from the present rate. A transistor PFD
        // (gate_load = 1) sees div itself, and a Newton step across a divided
        // edge or the PFD's reset behind it diverged at 9 ps and more. The
        // step lands div_lead ahead of each edge, as x predicts it, and stays
        // short past it. Between the strobe and the falling edge the error's
        // ramp can move x forward by up to half a period over error_ramp, so
        // there the step closes in on the edge instead.
        if (gate_load > 0) begin
            rate = max(frequency / n, 1.0);
            bound = window_bound((x - floor(x)) / rate, 1.0 / rate, div_lead, div_window,
                                 1.0 / rate, ref_step);
            if (div_fall_window > 0.0) begin
                near = x - 0.5 - floor(x - 0.5);
                fast = rate + 0.5 / error_ramp;
                if (near > 0.5 + strobe_phase)
                    bound = min(bound, max(0.5 * (1.0 - near) / fast, ref_step));
                else
                    bound = min(bound, window_bound(near / rate, 1.0 / rate, div_lead, div_fall_window,
                                                    1.0 / rate, ref_step));
            end

            // Edges of ckp found between long steps moved the lock figure by
            // several ppm, so a time point lands 0.5e-3 cycles ahead of each
            // one (one within 1e-3 cycles counts as landed), in equal steps of
            // at most a fifth of a cycle, which keeps a short step from
            // following each landing.
            if ($abstime >= clock_from) begin
                near = V(vco) - 0.5 + 1e-3;
                near = 1.0 + floor(near) - near + 0.5e-3;
                bound = min(bound, near / (-floor(-5.0 * near)) / max(frequency, 1.0));
            end
        end else begin
            rate = max(frequency / n, 1.0);
            near = x - (edge_past - edge_slack) * rate;
            bound = (1.0 + floor(near) - near) / rate + edge_slack;
            near = x - strobe_phase - (strobe_step - edge_slack) * rate;
            bound = min(bound, (1.0 + floor(near) - near) / rate + edge_slack);
        end

        // The time step collapsed while the bias cell started at bounds of
        // 20 ps and more, so the step stays short until it has settled. age
        // counts nanoseconds of enable. The bias stand-in sets start_time to 0.
        I(age) <+ 1e-9 * ddt(V(age)) + 1e-15 * V(age) - running;
        if ($abstime < supply_time || (running > 0.0 && V(age) < 1e9 * start_time))
            bound = min(bound, start_step);

        // the step lands on each window's start and stays short inside it
        if (ref_window > 0.0) begin
            since = $abstime - ref_delay;
            if ($abstime > ref_shift_time)
                since = since - ref_shift;
            since = since - ref_period * floor(since / ref_period);
            bound = min(bound, window_bound(since, 0.0, ref_lead, ref_window, ref_period, ref_step));
            // after a divided edge that came first, the PFD's reset follows this edge
            if (gate_load > 0 && since < div_window && (x - floor(x)) / rate < since + 0.5 * ref_period)
                bound = min(bound, ref_step);
            if (ref_fall_window > 0.0)
                bound = min(bound, window_bound(since, 0.5 * ref_period, ref_lead, ref_fall_window,
                                                ref_period, ref_step));
            if (offset_window_stop > offset_window_start)
                bound = min(bound, window_bound(since, offset_window_start, 0.0,
                                                offset_window_stop - offset_window_start,
                                                ref_period, ref_step));
            if ($abstime < release_stop)
                bound = min(bound, max(release_start - $abstime, ref_step));
        end
        $bound_step(bound);
    end
endmodule
