// Rhimex channel: transresistance front end, followers and square-wave demodulator.
`include "constants.vams"
`include "disciplines.vams"

// bufp and bufn are the crossbar inputs, ports so that .noise can read them as on the transistors.
module channel(vdd, vss, iref, vcm, clk, inp, inn, outp, outn, demp, demn, bufp, bufn);
    inout vdd, vss, iref, vcm, clk, inp, inn, outp, outn, demp, demn, bufp, bufn;
    electrical vdd, vss, iref, vcm, clk, inp, inn, outp, outn, demp, demn, bufp, bufn;
    electrical noisy;                                   // OTA input noise, in volts

    // OTA, per side
    parameter real gm = 75e-6 from (0:inf);             // S, output current per volt of inp - inn, twice over
    parameter real rout = 100e6 from (0:inf);           // Ohm
    parameter real cout = 1e-12 from (0:inf);           // F, every load on the output but CF, sets the one pole
    parameter real cin = 0 from [0:inf);                // F, input to ground
    parameter real gcm = 75e-6 from (0:inf);            // S, output common-mode conductance of the CMFB
    parameter real imax = 1.3e-6 from (0:inf);          // A, largest differential output current, per side
    parameter real vlow = 0.3;                          // V, lowest output of the core
    parameter real vhigh = 3.0;                         // V, highest output of the core
    parameter real glimit = 1e-4 from (0:inf);          // S, beyond the output range
    parameter real vsoft = 20e-3 from (0:inf);          // V, width of the limit's knee

    // input noise, differential: en^2 = white + flicker/f
    parameter real white = 4e-16 from [0:inf);          // V^2/Hz
    parameter real flicker = 0 from [0:inf);            // V^2

    // feedback, per side
    parameter real rf = 5e6 from (0:inf);               // Ohm
    parameter real cf = 90e-15 from [0:inf);            // F

    // followers
    parameter real gain = 0.9 from (0:inf);
    parameter real shift = 1.0;                         // V, output level at 0 V in
    parameter real rfollow = 30e3 from (0:inf);         // Ohm, source and band-limit resistor
    parameter real cband = 20e-12 from [0:inf);         // F, band-limit capacitor across bufp and bufn

    // demodulator
    parameter real w = 50e-3 from (0:inf);              // V, tanh width: 1 ns of a 20 ns clock edge at 3.3 V
    parameter real rlp = 75e3 from (0:inf);             // Ohm, each side, switch included
    parameter real clp = 50e-12 from [0:inf);           // F, across the outputs

    // bias reference
    parameter real rref = 1e6 from (0:inf);             // Ohm, gives the bench's 1 uA source a path

    real vd, vo, swing, sense, straight, crossed, ip, in;

    // ln(1 + exp(x)), written so that neither branch overflows
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // Current that holds a node inside vlow to vhigh, with a knee vsoft wide at each end
    analog function real limit;
        input v, low, high, width, conductance;
        real v, low, high, width, conductance;
        begin
            limit = conductance * width * (softplus((v - high) / width) - softplus((low - v) / width));
        end
    endfunction

    analog begin
        // INPUT NOISE
        I(noisy) <+ V(noisy);
        I(noisy) <+ white_noise(white, "en_white");
        I(noisy) <+ flicker_noise(flicker, 1, "en_flicker");

        // OTA
        vd = V(inp, inn) + V(noisy);
        vo = 0.5 * (V(outp, vss) + V(outn, vss)) - V(vcm, vss);
        // The tanh limits each side to the core's branch current and leaves gm at small signal.
        swing = imax * tanh(0.5 * gm * vd / imax);
        I(outp, vss) <+ swing + gcm * vo + V(outp, vcm) / rout + cout * ddt(V(outp, vss));
        I(outn, vss) <+ -swing + gcm * vo + V(outn, vcm) / rout + cout * ddt(V(outn, vss));
        // The core's outputs stop at its output range, as its cascodes leave saturation.
        I(outp, vss) <+ limit(V(outp, vss), vlow, vhigh, vsoft, glimit);
        I(outn, vss) <+ limit(V(outn, vss), vlow, vhigh, vsoft, glimit);
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // FEEDBACK
        I(inp, outp) <+ V(inp, outp) / rf + cf * ddt(V(inp, outp));
        I(inn, outn) <+ V(inn, outn) / rf + cf * ddt(V(inn, outn));
        I(inp, outp) <+ white_noise(4 * `P_K * $temperature / rf, "rf");
        I(inn, outn) <+ white_noise(4 * `P_K * $temperature / rf, "rf");

        // FOLLOWERS
        I(bufp, vss) <+ (V(bufp, vss) - gain * V(outp, vss) - shift) / rfollow;
        I(bufn, vss) <+ (V(bufn, vss) - gain * V(outn, vss) - shift) / rfollow;

        // BAND LIMIT
        I(bufp, bufn) <+ cband * ddt(V(bufp, bufn));

        // DEMODULATOR
        // The crossbar crosses while clk is high. Each low-pass resistor's current is drawn
        // from the follower that its switch connects.
        sense = tanh((V(clk, vss) - 0.5 * V(vdd, vss)) / w);
        straight = 0.5 * (1 - sense);
        crossed = 0.5 * (1 + sense);
        ip = (straight * V(bufp, vss) + crossed * V(bufn, vss) - V(demp, vss)) / rlp;
        in = (straight * V(bufn, vss) + crossed * V(bufp, vss) - V(demn, vss)) / rlp;
        I(bufp, vss) <+ straight * ip + crossed * in;
        I(bufn, vss) <+ straight * in + crossed * ip;
        I(demp, vss) <+ -ip;
        I(demn, vss) <+ -in;
        I(demp, vss) <+ white_noise(4 * `P_K * $temperature / rlp, "rlp");
        I(demn, vss) <+ white_noise(4 * `P_K * $temperature / rlp, "rlp");
        I(demp, demn) <+ clp * ddt(V(demp, demn));

        // REFERENCE
        I(iref, vss) <+ V(iref, vss) / rref;
    end
endmodule
