// =============================================================================
// dco.va: behavioural DCO, quadrature and divide-by-16 from one phase
// =============================================================================
// The phase is integrated on a capacitor node in DCO cycles, and every output
// is a smooth function of it, because cross, timer, transition, idtmod and
// absdelay compile in OpenVAF but are wrong. Capacitance adds, so the bank
// weights are taken in 1/f^2 (1/GHz^2 here).

`include "disciplines.vams"
`include "constants.vams"

// -----------------------------------------------------------------------------
// Shared shapes
// -----------------------------------------------------------------------------
// Logic level of a line, 0 or 1, with a 20 mV transition at half supply
`define LEVEL(line) (0.5 * (1.0 + tanh((V(line, vss) - 0.5 * V(vdd, vss)) / 20e-3)))

// Square of phase x (cycles), high over the first half cycle, as a rail level
`define SQUARE(x, sharp) (0.5 * V(vdd, vss) * (1.0 + tanh((sharp) * sin(`M_TWO_PI * (x)))))

// The same, complemented where invert is set
`define LOGIC(x, sharp) ((invert > 0.5) ? V(vdd, vss) - `SQUARE(x, sharp) : `SQUARE(x, sharp))

// Smooth floor: x + sawtooth from its Fourier series, summed in closed form.
// A step takes about (1 - STAIR) / 2 pi of a unit.
`define STAIR 0.9999
`define FLOOR(x) ((x) - 0.5 + atan2(`STAIR * sin(`M_TWO_PI * (x)), 1.0 - `STAIR * cos(`M_TWO_PI * (x))) / `M_PI)

// Wrap of x into -0.5 to 0.5
`define WRAP(x) (atan2(sin(`M_TWO_PI * (x)), cos(`M_TWO_PI * (x))) / `M_TWO_PI)

// =============================================================================
// DCO with its dividers
// =============================================================================
// refphase carries the reference in cycles, rising edge k at k, so that the
// restart samples a slowly varying quantity rather than an edge.
module ilmlock_dco(vdd, vss, sleep, c4, c3, c2, c1, c0,
                   fu30, fu29, fu28, fu27, fu26, fu25, fu24, fu23, fu22, fu21,
                   fu20, fu19, fu18, fu17, fu16, fu15, fu14, fu13, fu12, fu11,
                   fu10, fu9, fu8, fu7, fu6, fu5, fu4, fu3, fu2, fu1, fu0, fl1, fl0,
                   fg3, fg2, fg1, fg0, refphase, arm,
                   ti, tq, fb, s7, s6, s5, s4, s3, s2, s1, s0, fbphase);

    inout vdd, vss, sleep, c4, c3, c2, c1, c0;
    inout fu30, fu29, fu28, fu27, fu26, fu25, fu24, fu23, fu22, fu21;
    inout fu20, fu19, fu18, fu17, fu16, fu15, fu14, fu13, fu12, fu11;
    inout fu10, fu9, fu8, fu7, fu6, fu5, fu4, fu3, fu2, fu1, fu0, fl1, fl0;
    inout fg3, fg2, fg1, fg0, refphase, arm;
    inout ti, tq, fb, s7, s6, s5, s4, s3, s2, s1, s0, fbphase;
    electrical vdd, vss, sleep, c4, c3, c2, c1, c0;
    electrical fu30, fu29, fu28, fu27, fu26, fu25, fu24, fu23, fu22, fu21;
    electrical fu20, fu19, fu18, fu17, fu16, fu15, fu14, fu13, fu12, fu11;
    electrical fu10, fu9, fu8, fu7, fu6, fu5, fu4, fu3, fu2, fu1, fu0, fl1, fl0;
    electrical fg3, fg2, fg1, fg0, refphase, arm;
    electrical ti, tq, fb, s7, s6, s5, s4, s3, s2, s1, s0, fbphase;
    electrical theta, coarse, fine, gain, sample, restart;

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------
    // 1/f^2 at coarse 0 and fine 0 is base + base_slope * fg, and a fine unit
    // adds unit + unit_slope * fg + unit_curve * (fg - curve_fg)^2.
    parameter real base         = 0.1    from (0:inf);
    parameter real base_slope   = 0.0;
    parameter real weight4      = 0.0    from [0:inf);
    parameter real weight3      = 0.0    from [0:inf);
    parameter real weight2      = 0.0    from [0:inf);
    parameter real weight1      = 0.0    from [0:inf);
    parameter real weight0      = 0.0    from [0:inf);
    parameter real unit         = 0.0;
    parameter real unit_slope   = 0.0;
    parameter real unit_curve   = 0.0;
    parameter real curve_fg     = 0.0;
    parameter real fine_tau     = 1e-9   from (0:inf);
    parameter real coarse_tau   = 1e-9   from (0:inf);

    // Divider timing: the restart takes the first clk edge capture after the
    // reference edge, fb rises on the count-th clk edge from it, delay after
    // that edge.
    parameter real capture      = 100e-12;
    parameter real count        = 16     from [1:64];
    parameter real delay        = 200e-12;
    parameter real start_phase  = 0.0;
    parameter real start_count  = 0.0;

    // Edge sharpness of the outputs, in the tanh of the sine. Keep the fb
    // and state edges near 60 ps from 10 to 90%. Nothing bounds the time
    // step on these outputs, so a 12 ps edge fell between the 20 ps steps
    // of a loop run and moved each fb edge by up to 3.5 ps.
    parameter real sharp_tap    = 6.0;
    parameter real sharp_div    = 60.0;

    // 1 complements ti, tq and s7 to s0, for a logic joined without its
    // boundary inverters
    parameter real invert       = 0.0;

    real fine_sum, coarse_sum, fg, inverse, hz, run, phase_i, counted, low, high;

    analog begin

        // --------------------------------------------------------------------
        // Bank settling
        // --------------------------------------------------------------------
        coarse_sum = weight4 * `LEVEL(c4) + weight3 * `LEVEL(c3) + weight2 * `LEVEL(c2)
                   + weight1 * `LEVEL(c1) + weight0 * `LEVEL(c0);
        fine_sum = 4.0 * (`LEVEL(fu30) + `LEVEL(fu29) + `LEVEL(fu28) + `LEVEL(fu27) + `LEVEL(fu26)
                        + `LEVEL(fu25) + `LEVEL(fu24) + `LEVEL(fu23) + `LEVEL(fu22) + `LEVEL(fu21)
                        + `LEVEL(fu20) + `LEVEL(fu19) + `LEVEL(fu18) + `LEVEL(fu17) + `LEVEL(fu16)
                        + `LEVEL(fu15) + `LEVEL(fu14) + `LEVEL(fu13) + `LEVEL(fu12) + `LEVEL(fu11)
                        + `LEVEL(fu10) + `LEVEL(fu9) + `LEVEL(fu8) + `LEVEL(fu7) + `LEVEL(fu6)
                        + `LEVEL(fu5) + `LEVEL(fu4) + `LEVEL(fu3) + `LEVEL(fu2) + `LEVEL(fu1)
                        + `LEVEL(fu0))
                 + 2.0 * `LEVEL(fl1) + `LEVEL(fl0);
        fg = 8.0 * `LEVEL(fg3) + 4.0 * `LEVEL(fg2) + 2.0 * `LEVEL(fg1) + `LEVEL(fg0);

        // Each bank is linear in its lines, so one state a bank settles them all
        I(coarse) <+ coarse_tau * ddt(V(coarse)) + V(coarse) - coarse_sum;
        I(fine)   <+ fine_tau * ddt(V(fine)) + V(fine) - fine_sum;
        I(gain)   <+ fine_tau * ddt(V(gain)) + V(gain) - fg;

        // --------------------------------------------------------------------
        // Frequency and phase
        // --------------------------------------------------------------------
        inverse = base + base_slope * V(gain) + V(coarse)
                + (unit + unit_slope * V(gain) + unit_curve * (V(gain) - curve_fg) * (V(gain) - curve_fg))
                * V(fine);
        hz = 1e9 / sqrt(max(inverse, 1e-3)) * (1.0 - `LEVEL(sleep));

        // The operating point has no time, so the phase rests at its start
        // there and a tiny leak defines it.
        run = ($abstime > 0.0) ? 1.0 : 0.0;
        I(theta) <+ ddt(1e-9 * V(theta)) - run * 1e-9 * hz + 1e-18 * (V(theta) - start_phase);

        // --------------------------------------------------------------------
        // Restart
        // --------------------------------------------------------------------
        // sample tracks the I phase against 16 reference cycles while the
        // reference is low, and restart takes the count origin from it while
        // the reference is high and arm is set. The origin is the index of the
        // first clk edge after the reference edge plus capture.
        phase_i = 0.5 * V(theta);
        low  = 0.5 * (1.0 - tanh(1000.0 * sin(`M_TWO_PI * V(refphase))));
        high = (1.0 - low) * `LEVEL(arm);
        I(sample)  <+ 1e-12 * ddt(V(sample)) + 5e-3 * low * (V(sample) - (phase_i - 16.0 * V(refphase)))
                     + 1e-15 * V(sample);
        I(restart) <+ 1e-12 * ddt(V(restart))
                     + 5e-3 * high * (V(restart) - (`FLOOR(V(sample) + 0.5 * hz * capture) + 1.0))
                     + 1e-15 * (V(restart) - start_count);

        // --------------------------------------------------------------------
        // Outputs
        // --------------------------------------------------------------------
        // fb rises count - 1 clk edges after the origin, and s7 to s0 rise 0 to
        // 7 clk edges before it as in the Johnson counter.
        counted = phase_i - 0.5 * hz * delay - V(restart) - (count - 1.0);
        V(fbphase, vss) <+ counted / 16.0;
        V(fb, vss) <+ `SQUARE(counted / 16.0, sharp_div);
        V(ti, vss) <+ `LOGIC(phase_i, sharp_tap);
        V(tq, vss) <+ `LOGIC(phase_i - 0.25, sharp_tap);
        V(s7, vss) <+ `LOGIC(counted / 16.0, sharp_div);
        V(s6, vss) <+ `LOGIC((counted + 1.0) / 16.0, sharp_div);
        V(s5, vss) <+ `LOGIC((counted + 2.0) / 16.0, sharp_div);
        V(s4, vss) <+ `LOGIC((counted + 3.0) / 16.0, sharp_div);
        V(s3, vss) <+ `LOGIC((counted + 4.0) / 16.0, sharp_div);
        V(s2, vss) <+ `LOGIC((counted + 5.0) / 16.0, sharp_div);
        V(s1, vss) <+ `LOGIC((counted + 6.0) / 16.0, sharp_div);
        V(s0, vss) <+ `LOGIC((counted + 7.0) / 16.0, sharp_div);
    end
endmodule

// =============================================================================
// Bang-bang detector
// =============================================================================
// The decision is taken on the reference edge from the feedback phase
// against the reference phase. Inside the window around the threshold the
// detector keeps its last decision. polarity -1 reverses the decision.
module ilmlock_bbpd(vdd, vss, refphase, fbphase, early, refo);

    inout vdd, vss, refphase, fbphase, early, refo;
    electrical vdd, vss, refphase, fbphase, early, refo;
    electrical held, decided, settled;

    parameter real period    = 10e-9  from (0:inf);
    parameter real threshold = 0.0;
    parameter real window    = 0.0    from [0:inf);
    parameter real latency   = 100e-12 from (0:inf);
    parameter real polarity  = 1.0;
    parameter real sharpness = 0.01e-12 from (0:inf);
    parameter real invert    = 0.0;

    real early_by, low, ahead, behind, kept, next, out;

    analog begin

        // fb ahead of the reference, in seconds
        early_by = `WRAP(V(fbphase) - V(refphase)) * period - threshold;
        low  = 0.5 * (1.0 - tanh(1000.0 * sin(`M_TWO_PI * V(refphase))));

        // Decision with the window, against the last decision kept
        kept  = V(decided);
        ahead = 0.5 * (1.0 + tanh((early_by - 0.5 * window) / sharpness));
        behind = 0.5 * (1.0 + tanh((-early_by - 0.5 * window) / sharpness));
        next  = ahead + kept * (1.0 - ahead - behind);

        // Master while the reference is low, slave while it is high
        I(held)    <+ 1e-12 * ddt(V(held)) + 5e-3 * low * (V(held) - next) + 1e-15 * V(held);
        I(decided) <+ 1e-12 * ddt(V(decided)) + 5e-3 * (1.0 - low) * (V(decided) - V(held))
                      + 1e-15 * V(decided);

        // Output after the latency
        out = (polarity > 0.0) ? V(decided) : 1.0 - V(decided);
        I(settled) <+ latency * ddt(V(settled)) + V(settled) - out;
        if (invert > 0.5) begin
            V(early, vss) <+ V(vdd, vss) * (1.0 - V(settled));
            V(refo, vss)  <+ V(vdd, vss) * low;
        end else begin
            V(early, vss) <+ V(vdd, vss) * V(settled);
            V(refo, vss)  <+ V(vdd, vss) * (1.0 - low);
        end
    end
endmodule
