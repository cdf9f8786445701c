// misfold OTA model

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the typical corner's values (tt, Vref 0.55 V) from the model bench.
module misfold_ota_model(vdd, vss, vp, vn, op, on, vref, sgn, m5, m4, m3, m2, m1, m0);
    inout vdd, vss, vp, vn, op, on, vref, sgn, m5, m4, m3, m2, m1, m0;
    electrical vdd, vss, vp, vn, op, on, vref, sgn, m5, m4, m3, m2, m1, m0;
    electrical x;

    // input capacitance of each input, in differential mode
    parameter real cin = 5.25e-13 from [0:inf);

    // differential path: Iop - Ion = gm*vlin*tanh(vin/vlin), one pole at fp2
    parameter real gm = 0.000964 from (0:inf);
    parameter real vlin = 0.0913 from (0:inf);
    parameter real fp2 = 1e+08 from (0:inf);

    // each output: ro to Vref, a cubic term that halves the incremental ro at vk, cout
    parameter real ro = 2.58e+06 from (0:inf);
    parameter real vk = 0.744 from (0:inf);
    parameter real cout = 1.99e-13 from [0:inf);

    // common-mode loop, per output, and its correction current limit
    parameter real gmcm = 0.000398 from (0:inf);
    parameter real islew = 5.17e-05 from (0:inf);

    // trim: input-referred step per code; positive codes raise V(op) - V(on)
    parameter real tstep = 0.000213 from [0:inf);

    // output swing limits: past each, a conductance that rises to gclamp over vramp
    parameter real vlo = 0.255 from [0:inf);
    parameter real vhead = 0.355 from [0:inf);
    parameter real gclamp = 0.000608 from (0:inf);
    parameter real vramp = 0.255 from (0:inf);

    // input offset of this instance
    (* type="instance" *) parameter real vos = 0;

    // current of a conductance that ramps from 0 to 1 over w past x = 0
    analog function real ramp;
        input x, w;
        real x, w;
        begin
            if (x <= 0)
                ramp = 0;
            else if (x < w)
                ramp = x * x / (2 * w);
            else
                ramp = x - w / 2;
        end
    endfunction

    // a logic level from 0 to 1, smoothed over 10 mV about the threshold
    analog function real level;
        input v, threshold;
        real v, threshold;
        begin
            level = 0.5 * (1 + tanh((v - threshold) / 0.01));
        end
    endfunction

    real vth, mag, code, vin, idiff, vcm, icm, dvp, dvn, vtop;

    analog begin
        // read the trim code at half the supply, with 10 mV of smoothing
        vth = V(vdd, vss) / 2;
        mag = 0;
        mag = mag + 32 * level(V(m5, vss), vth);
        mag = mag + 16 * level(V(m4, vss), vth);
        mag = mag + 8 * level(V(m3, vss), vth);
        mag = mag + 4 * level(V(m2, vss), vth);
        mag = mag + 2 * level(V(m1, vss), vth);
        mag = mag + level(V(m0, vss), vth);
        code = (2 * level(V(sgn, vss), vth) - 1) * mag;

        // transconductor and second pole
        vin = V(vp, vn) + vos + tstep * code;
        idiff = gm * vlin * tanh(vin / vlin);
        I(x) <+ V(x) - idiff;
        I(x) <+ ddt(V(x)) / (2 * `M_PI * fp2);

        // common-mode correction
        vcm = (V(op, vss) + V(on, vss)) / 2;
        icm = islew * tanh(gmcm * (vcm - V(vref, vss)) / islew);

        // outputs: signal current in, CM current and output conductance out
        dvp = V(op, vref);
        dvn = V(on, vref);
        I(op, vss) <+ -V(x) / 2 + icm + dvp / ro * (1 + dvp * dvp / (3 * vk * vk));
        I(on, vss) <+  V(x) / 2 + icm + dvn / ro * (1 + dvn * dvn / (3 * vk * vk));
        I(op, vss) <+ cout * ddt(V(op, vss));
        I(on, vss) <+ cout * ddt(V(on, vss));

        // swing limits
        vtop = V(vdd, vss) - vhead;
        I(op, vss) <+ gclamp * (ramp(V(op, vss) - vtop, vramp) - ramp(vlo - V(op, vss), vramp));
        I(on, vss) <+ gclamp * (ramp(V(on, vss) - vtop, vramp) - ramp(vlo - V(on, vss), vramp));

        // inputs
        I(vp, vss) <+ cin * ddt(V(vp, vss));
        I(vn, vss) <+ cin * ddt(V(vn, vss));

        // leaks that keep undriven pins defined
        I(vp, vss) <+ 1e-12 * V(vp, vss);
        I(vn, vss) <+ 1e-12 * V(vn, vss);
        I(vref, vss) <+ 1e-12 * V(vref, vss);
        I(sgn, vss) <+ 1e-12 * V(sgn, vss);
        I(m5, vss) <+ 1e-12 * V(m5, vss);
        I(m4, vss) <+ 1e-12 * V(m4, vss);
        I(m3, vss) <+ 1e-12 * V(m3, vss);
        I(m2, vss) <+ 1e-12 * V(m2, vss);
        I(m1, vss) <+ 1e-12 * V(m1, vss);
        I(m0, vss) <+ 1e-12 * V(m0, vss);
    end
endmodule
