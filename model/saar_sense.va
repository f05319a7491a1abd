`include "disciplines.vams"
`include "constants.vams"

module saar_sense(vdd, vss, sense_p, sense_n, vref, out, ibias, clk, g0, g1, g2, g3, g4);
inout vdd, vss, sense_p, sense_n, vref, out, ibias, clk, g0, g1, g2, g3, g4;
electrical vdd, vss, sense_p, sense_n, vref, out, ibias, clk, g0, g1, g2, g3, g4;
electrical sense_in, inp, inm, chop, main, second, supply_mean, noise;
electrical r1n_mid, r1p_mid, r2n_mid, r2p_mid;

// gain network, r2 = ratio r1 in both legs
parameter real r1 = 10e3 from (0:inf);
parameter real ratio_0 = 19.4000 from (0:inf);
parameter real ratio_1 = 19.4387 from (0:inf);
parameter real ratio_2 = 19.4774 from (0:inf);
parameter real ratio_3 = 19.5161 from (0:inf);
parameter real ratio_4 = 19.5548 from (0:inf);
parameter real ratio_5 = 19.5935 from (0:inf);
parameter real ratio_6 = 19.6322 from (0:inf);
parameter real ratio_7 = 19.6709 from (0:inf);
parameter real ratio_8 = 19.7096 from (0:inf);
parameter real ratio_9 = 19.7483 from (0:inf);
parameter real ratio_10 = 19.7870 from (0:inf);
parameter real ratio_11 = 19.8257 from (0:inf);
parameter real ratio_12 = 19.8644 from (0:inf);
parameter real ratio_13 = 19.9031 from (0:inf);
parameter real ratio_14 = 19.9418 from (0:inf);
parameter real ratio_15 = 19.9805 from (0:inf);
parameter real ratio_16 = 20.0192 from (0:inf);
parameter real ratio_17 = 20.0579 from (0:inf);
parameter real ratio_18 = 20.0966 from (0:inf);
parameter real ratio_19 = 20.1353 from (0:inf);
parameter real ratio_20 = 20.1740 from (0:inf);
parameter real ratio_21 = 20.2127 from (0:inf);
parameter real ratio_22 = 20.2514 from (0:inf);
parameter real ratio_23 = 20.2901 from (0:inf);
parameter real ratio_24 = 20.3288 from (0:inf);
parameter real ratio_25 = 20.3675 from (0:inf);
parameter real ratio_26 = 20.4062 from (0:inf);
parameter real ratio_27 = 20.4449 from (0:inf);
parameter real ratio_28 = 20.4836 from (0:inf);
parameter real ratio_29 = 20.5223 from (0:inf);
parameter real ratio_30 = 20.5610 from (0:inf);
parameter real ratio_31 = 20.5997 from (0:inf);

// amplifier inputs
parameter real rsc = 250e3 from (0:inf);
parameter real cin = 1e-12 from [0:inf);
parameter real cr = 0 from [0:inf);

// main path
parameter real a0 = 3e8 from (0:inf);
parameter real fp1 = 6e-3 from (0:inf);
parameter real fp2 = 20e6 from (0:inf);
parameter real rout = 650 from (0:inf);

// chopper path
parameter real fx = 46e3 from (0:inf);
parameter real fn = 34e3 from (0:inf);
parameter real eta = 0.76 from (0:inf);

// residual offset, supply rejection and noise, referred to the channel input
parameter real vos = 0;
parameter real psr = 3e-3 from [0:inf);
parameter real fps = 1 from (0:inf);
parameter real en = 80e-9 from [0:inf);
parameter real fnoise = 250 from [0:inf);

// bias pin
parameter real rbias = 60e3 from (0:inf);

integer code;
real ratio, half, vd, boost;

analog begin
    // trim code against half the supply
    half = 0.5 * V(vdd, vss);
    code = 0;
    if (V(g0, vss) > half) code = code + 1;
    if (V(g1, vss) > half) code = code + 2;
    if (V(g2, vss) > half) code = code + 4;
    if (V(g3, vss) > half) code = code + 8;
    if (V(g4, vss) > half) code = code + 16;
    case (code)
        0: ratio = ratio_0;
        1: ratio = ratio_1;
        2: ratio = ratio_2;
        3: ratio = ratio_3;
        4: ratio = ratio_4;
        5: ratio = ratio_5;
        6: ratio = ratio_6;
        7: ratio = ratio_7;
        8: ratio = ratio_8;
        9: ratio = ratio_9;
        10: ratio = ratio_10;
        11: ratio = ratio_11;
        12: ratio = ratio_12;
        13: ratio = ratio_13;
        14: ratio = ratio_14;
        15: ratio = ratio_15;
        16: ratio = ratio_16;
        17: ratio = ratio_17;
        18: ratio = ratio_18;
        19: ratio = ratio_19;
        20: ratio = ratio_20;
        21: ratio = ratio_21;
        22: ratio = ratio_22;
        23: ratio = ratio_23;
        24: ratio = ratio_24;
        25: ratio = ratio_25;
        26: ratio = ratio_26;
        27: ratio = ratio_27;
        28: ratio = ratio_28;
        29: ratio = ratio_29;
        30: ratio = ratio_30;
        31: ratio = ratio_31;
        default: ratio = ratio_16;
    endcase

    // offset, noise and supply terms in series with sense_p, 1 mohm of source resistance
    I(sense_p, sense_in) <+ 1e3 * (V(sense_p, sense_in) + vos + V(noise, vss) + psr * (V(vdd, vss) - V(supply_mean, vss)));

    // difference amplifier, each resistor a tee with the strips' capacitance cr per ohm at its middle
    I(sense_n, r1n_mid) <+ V(sense_n, r1n_mid) / (r1 / 2);
    I(r1n_mid, inm) <+ V(r1n_mid, inm) / (r1 / 2);
    I(r1n_mid, vss) <+ ddt(cr * r1 * V(r1n_mid, vss));
    I(sense_in, r1p_mid) <+ V(sense_in, r1p_mid) / (r1 / 2);
    I(r1p_mid, inp) <+ V(r1p_mid, inp) / (r1 / 2);
    I(r1p_mid, vss) <+ ddt(cr * r1 * V(r1p_mid, vss));
    I(inm, r2n_mid) <+ V(inm, r2n_mid) / (ratio * r1 / 2);
    I(r2n_mid, out) <+ V(r2n_mid, out) / (ratio * r1 / 2);
    I(r2n_mid, vss) <+ ddt(cr * ratio * r1 * V(r2n_mid, vss));
    I(inp, r2p_mid) <+ V(inp, r2p_mid) / (ratio * r1 / 2);
    I(r2p_mid, vref) <+ V(r2p_mid, vref) / (ratio * r1 / 2);
    I(r2p_mid, vss) <+ ddt(cr * ratio * r1 * V(r2p_mid, vss));

    // input chopper and gate capacitance
    I(inp, inm) <+ V(inp, inm) / rsc;
    I(inp, vss) <+ ddt(cin * V(inp, vss));
    I(inm, vss) <+ ddt(cin * V(inm, vss));

    // input noise, 1 V per A
    I(noise, vss) <+ V(noise, vss);
    I(noise, vss) <+ white_noise(en * en, "input");
    I(noise, vss) <+ flicker_noise(en * en * fnoise, 1, "input_flicker");

    // supply with its dc removed
    I(supply_mean, vss) <+ ddt(V(supply_mean, vss)) / (`M_TWO_PI * fps) + V(supply_mean, vss) - V(vdd, vss);

    // chopper path
    // it takes over below eta fx, where eta is the share of its static gain that
    // survives chopping, and the nested Miller capacitor closes it at fn
    vd = V(inp, inm);
    boost = eta * fx / fn - 1;
    I(chop, vss) <+ ddt(V(chop, vss)) / (`M_TWO_PI * fn) + V(chop, vss) - boost * vd;

    // main path with the dominant and the second pole
    I(main, vss) <+ ddt(V(main, vss)) / (`M_TWO_PI * fp1) + V(main, vss) - a0 * (vd + V(chop, vss));
    I(second, vss) <+ ddt(V(second, vss)) / (`M_TWO_PI * fp2) + V(second, vss) - V(main, vss);

    // output resistance into the load
    I(out, vss) <+ (V(out, vss) - V(second, vss)) / rout;

    // bias pin sinks its current, clock pin is inert
    I(ibias, vss) <+ V(ibias, vss) / rbias;
end

endmodule
