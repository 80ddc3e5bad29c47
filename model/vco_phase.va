//------------------------------------------------------------------------------
// vco_phase.va   oscillator excess phase, dividers and reference timing
//------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module vco_phase(vtune, b0, b1, b2, b3, b4, en, fr, th, cdiv, ph0, dgate, rgate, fine, pgate,
                 ph, a1, amp, p, n, d32, d64, ref, pls, clk);
    input  vtune, b0, b1, b2, b3, b4, en, fr, th, cdiv, ph0, dgate, rgate, fine, pgate;
    inout  ph, a1, amp;
    output p, n, d32, d64, ref, pls, clk;
    electrical vtune, b0, b1, b2, b3, b4, en, fr, th, cdiv, ph0, dgate, rgate, fine, pgate;
    electrical ph, a1, amp, p, n, d32, d64, ref, pls, clk;

    //---- ratio and reference scale -------------------------------------------
    parameter real nratio   = 32;
    parameter real fscale   = 1e8;        // V(fr) in units of 100 MHz

    //---- tank: 1/f^2 in 1/GHz^2 against x = (vtune - vmid)/vhalf and the code --
    parameter real vmid     = 0.6;
    parameter real vhalf    = 0.35;
    parameter real xlim     = 1.15;       // varactor flat beyond the fitted span
    parameter real q0       = 0.015625;
    parameter real q1       = 0;
    parameter real q2       = 0;
    parameter real q3       = 0;
    parameter real q4       = 0;
    parameter real q5       = 0;
    parameter real q6       = 0;
    parameter real qb1      = 0;
    parameter real qb2      = 0;
    parameter real qbx      = 0;

    //---- amplitude and start from standby ------------------------------------
    parameter real amp_v    = 0.55;       // differential peak at the tank
    parameter real tau_a    = 10e-9;      // each of two equal poles
    parameter real df_start = 0;          // frequency offset with no amplitude, fading as its square
    parameter real vcm      = 1.2;
    parameter real run_frac = 0.5;        // dividers count above this share of amp_v

    //---- reference timing -----------------------------------------------------
    parameter real pulse_delay = 180e-12;
    parameter real pulse_width = 460e-12;
    parameter real margin      = 10e-12;  // time points this far either side of a transition
    parameter real g_off       = 1e9;     // phase pulled to ph0 while off (1/s)

    real code, x, q, fvco, fref, theta, u, w, rate, tau, ena, run, refon;
    real tpd, tpw, frac_r, frac_c, nxt, tgt;

    analog begin
        //---- band code and tuning --------------------------------------------
        code = 1.0*max(min(V(b0), 1), 0) + 2.0*max(min(V(b1), 1), 0)
             + 4.0*max(min(V(b2), 1), 0) + 8.0*max(min(V(b3), 1), 0)
             + 16.0*max(min(V(b4), 1), 0);
        x = max(min((V(vtune) - vmid)/vhalf, xlim), -xlim);
        q = q0 + x*(q1 + x*(q2 + x*(q3 + x*(q4 + x*(q5 + x*q6)))))
          + code*(qb1 + code*qb2) + qbx*code*x;
        ena  = max(min(V(en), 1), 0);
        fvco = 1e9/sqrt(q) + df_start*pow(1 - min(V(amp)/amp_v, 1), 2);
        fref = V(fr)*fscale;

        //---- amplitude: two equal poles after en ------------------------------
        I(a1)  <+ 1e-6*(tau_a*ddt(V(a1)) + V(a1) - amp_v*ena);
        I(amp) <+ 1e-6*(tau_a*ddt(V(amp)) + V(amp) - V(a1));

        //---- excess phase against nratio x fref, in oscillator cycles ----------
        I(ph) <+ 1e-9*(ddt(V(ph)) - ena*(fvco - nratio*fref) + (1 - ena)*g_off*(V(ph) - V(ph0)));

        //---- tank waveform -----------------------------------------------------
        theta = V(th) + fref*$abstime;
        V(p) <+ vcm + 0.5*V(amp)*sin(`M_TWO_PI*(nratio*theta + V(ph)));
        V(n) <+ vcm - 0.5*V(amp)*sin(`M_TWO_PI*(nratio*theta + V(ph)));

        //---- dividers: /32 and /64 of the oscillator's own phase ---------------
        run = (V(amp) > run_frac*amp_v && V(dgate) > 0.5) ? 1 : 0;
        u = theta + (V(ph) - V(cdiv))/nratio;
        w = 0.5*u;
        V(d32) <+ run*((u - floor(u)) < 0.5 ? 1 : 0);
        V(d64) <+ run*((w - floor(w)) < 0.5 ? 1 : 0);

        //---- reference edge and pump pulse -------------------------------------
        refon  = V(rgate) > 0.5 ? 1 : 0;
        frac_r = theta - floor(theta);
        tpd    = pulse_delay*fref;
        tpw    = (pulse_delay + pulse_width)*fref;
        V(ref) <+ refon*(frac_r < 0.5 ? 1 : 0);
        V(pls) <+ refon*((frac_r >= tpd && frac_r < tpw) ? 1 : 0);

        //---- logic clock: the reference buffer's /4, high from a falling edge --------
        frac_c = 0.25*(theta - 0.5) - floor(0.25*(theta - 0.5));
        V(clk) <+ refon*(frac_c < 0.5 ? 1 : 0);

        //---- time points at the transitions that carry timing --------------------
        // The pump pulse while pgate is high, the rising edges of ref and d32 while
        // fine is high (the frequency-locked helper compares them): every landing
        // costs a run of short steps, so none is made that nothing reads. While the
        // oscillator runs, no step is longer than a quarter of a d64 cycle, so that
        // its samples see every level of d64.
        if (fref > 0) begin
            tau = 1.0/fref;
            if (V(pgate) > 0.5) begin
                nxt = 1.0 + tpd;
                if (frac_r < tpd)
                    nxt = tpd;
                else if (frac_r < tpw)
                    nxt = tpw;
                tau = (nxt - frac_r)/fref;
            end
            if (V(fine) > 0.5) begin
                tgt = (1.0 - frac_r)/fref;
                if (tgt < tau)
                    tau = tgt;
                if (run > 0.5) begin
                    rate = fvco/nratio;
                    tgt  = (floor(u) + 1 - u)/rate;
                    if (tgt < tau)
                        tau = tgt;
                end
            end
            if (V(pgate) > 0.5 || V(fine) > 0.5) begin
                if (tau > 2*margin)
                    $bound_step(tau - margin);
                else
                    $bound_step(tau + margin);
            end else if (run > 0.5) begin
                $bound_step(0.5/fref);
            end
        end
    end
endmodule
