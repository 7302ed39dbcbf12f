// upmixer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module upmixer(vdd, vss, en, hg, iref, lop, lon, bbi_p, bbi_n, bbq_p, bbq_n, rf_p, rf_n);
    inout vdd, vss, en, hg, iref, lop, lon, bbi_p, bbi_n, bbq_p, bbq_n, rf_p, rf_n;
    electrical vdd, vss, en, hg, iref, lop, lon, bbi_p, bbi_n, bbq_p, bbq_n, rf_p, rf_n;
    electrical lp, flux, tank;

    // LO input and RC-CR
    parameter real g_in = 1m from [0:inf);          // S, differential LO input conductance
    parameter real c_in = 100f from [0:inf);        // F, differential LO input capacitance
    parameter real a_lo = 0.5 from (0:inf);         // V/V, LO pins to each lobuf input, RC-CR asymptote
    parameter real tau_lo = 65p from (0:inf);       // s, RC-CR time constant

    // Limiter law of lobuf, out = sat * tanh(gain * in / sat)
    parameter real lim_gain = 10 from (0:inf);      // V/V, small-signal gain
    parameter real lim_sat = 0.6 from (0:inf);      // V, saturated differential peak

    // I/Q error of the LO path and core, applied in the Q path
    parameter real eps = 0 from (-1:inf);           // 1, Q gain error
    parameter real phi = 0 from [-90:90];           // degrees, Q phase error
    parameter real f_cal = 2.44G from (0:inf);      // Hz, LO frequency at which eps and phi were taken

    // Transconductors, i = gm * v_sat * tanh(v / v_sat)
    parameter real gm_i = 2m from (0:inf);          // S
    parameter real gm_q = 2m from (0:inf);          // S
    parameter real vsat_i = 1 from (0:inf);         // V
    parameter real vsat_q = 1 from (0:inf);         // V
    parameter real eta = 0.8 from (0:inf);          // 1, switching efficiency

    // Tank, differential parallel R, L and C
    parameter real r_t = 600 from (0:inf);          // ohm
    parameter real l_t = 3n from (0:inf);           // H
    parameter real c_t = 1.4p from (0:inf);         // F

    // Source followers into their load
    parameter real a_sf = 0.8 from (0:inf);         // V/V, tank to RF pins at the LO
    parameter real v_out = 0.9 from [0:inf);        // V, RF common mode

    real v_lo, v_i, v_q, x_i, x_q, rot, c_i, c_q, i_i, i_q, i_out, on;

    analog begin
        // Enable
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 50m));

        // LO input load
        v_lo = V(lop, lon);
        I(lop, lon) <+ g_in * v_lo + c_in * ddt(v_lo);

        // RC-CR, with the low-pass output on node lp
        I(lp) <+ V(lp) - a_lo * v_lo;
        I(lp) <+ tau_lo * ddt(V(lp));
        v_i = V(lp);
        v_q = a_lo * v_lo - V(lp);

        // Rotate Q by phi, using I scaled to Q's amplitude at f_cal
        rot = 2 * `M_PI * f_cal * tau_lo;
        x_i = v_i;
        x_q = v_q * cos(phi * `M_PI / 180) - rot * v_i * sin(phi * `M_PI / 180);

        // Limiters, scaled so that a hard-limited LO has a unit fundamental
        c_i = `M_PI / 4 * tanh(lim_gain * x_i / lim_sat);
        c_q = `M_PI / 4 * tanh(lim_gain * x_q / lim_sat);

        // Transconductors and commutation
        i_i = gm_i * vsat_i * tanh(V(bbi_p, bbi_n) / vsat_i);
        i_q = gm_q * vsat_q * tanh(V(bbq_p, bbq_n) / vsat_q);
        i_out = on * 4 / `M_PI * eta * (i_i * c_i + (1 + eps) * i_q * c_q);

        // Tank, with the coil current carried as the voltage of node flux, 1 V per mA
        I(tank) <+ -i_out + V(tank) / r_t + c_t * ddt(V(tank)) + V(flux) / 1k;
        I(flux) <+ l_t / 1k * ddt(V(flux)) - V(tank);

        // Followers
        V(rf_p, vss) <+ v_out + 0.5 * a_sf * V(tank);
        V(rf_n, vss) <+ v_out - 0.5 * a_sf * V(tank);
    end
endmodule
