// Behavioural model of dac_core: segment currents steered by their lines, each with its own output resistance, in either range.
`include "constants.vams"
`include "disciplines.vams"

module dac_core_model(iref, out, dump, t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, b3, b2, b1, b0, f1, f0, rng, avdd, dvdd, vss);
    inout iref, out, dump, avdd, dvdd, vss;
    input t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, b3, b2, b1, b0, f1, f0, rng;
    electrical iref, out, dump, avdd, dvdd, vss;
    electrical t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, b3, b2, b1, b0, f1, f0, rng;

    // REFERENCE INPUT
    parameter real rin = 100k from (0:inf);      // pin voltage over pin current at the bias point
    parameter real vout0 = 1.5;                  // out voltage at which the segment ratios are taken
    parameter real vsteer = 20m from (0:inf);    // width of the steering transition at dvdd/2
    parameter real cout = 1p from [0:inf);       // switch drains on out

    // SEGMENT CURRENT OVER REFERENCE CURRENT AT OUT = VOUT0
    parameter real ratio_t15 = 6.4 from [0:inf);
    parameter real ratio_t14 = 6.4 from [0:inf);
    parameter real ratio_t13 = 6.4 from [0:inf);
    parameter real ratio_t12 = 6.4 from [0:inf);
    parameter real ratio_t11 = 6.4 from [0:inf);
    parameter real ratio_t10 = 6.4 from [0:inf);
    parameter real ratio_t9 = 6.4 from [0:inf);
    parameter real ratio_t8 = 6.4 from [0:inf);
    parameter real ratio_t7 = 6.4 from [0:inf);
    parameter real ratio_t6 = 6.4 from [0:inf);
    parameter real ratio_t5 = 6.4 from [0:inf);
    parameter real ratio_t4 = 6.4 from [0:inf);
    parameter real ratio_t3 = 6.4 from [0:inf);
    parameter real ratio_t2 = 6.4 from [0:inf);
    parameter real ratio_t1 = 6.4 from [0:inf);
    parameter real ratio_b3 = 3.2 from [0:inf);
    parameter real ratio_b2 = 1.6 from [0:inf);
    parameter real ratio_b1 = 0.8 from [0:inf);
    parameter real ratio_b0 = 0.4 from [0:inf);
    parameter real ratio_f1 = 0.2 from [0:inf);
    parameter real ratio_f0 = 0.1 from [0:inf);

    // SEGMENT OUTPUT CONDUCTANCE
    parameter real gout_t15 = 64p from [0:inf);
    parameter real gout_t14 = 64p from [0:inf);
    parameter real gout_t13 = 64p from [0:inf);
    parameter real gout_t12 = 64p from [0:inf);
    parameter real gout_t11 = 64p from [0:inf);
    parameter real gout_t10 = 64p from [0:inf);
    parameter real gout_t9 = 64p from [0:inf);
    parameter real gout_t8 = 64p from [0:inf);
    parameter real gout_t7 = 64p from [0:inf);
    parameter real gout_t6 = 64p from [0:inf);
    parameter real gout_t5 = 64p from [0:inf);
    parameter real gout_t4 = 64p from [0:inf);
    parameter real gout_t3 = 64p from [0:inf);
    parameter real gout_t2 = 64p from [0:inf);
    parameter real gout_t1 = 64p from [0:inf);
    parameter real gout_b3 = 32p from [0:inf);
    parameter real gout_b2 = 16p from [0:inf);
    parameter real gout_b1 = 8p from [0:inf);
    parameter real gout_b0 = 4p from [0:inf);
    parameter real gout_f1 = 2p from [0:inf);
    parameter real gout_f0 = 1p from [0:inf);

    // LOW RANGE
    // rng at dvdd selects the 0.255 mA range, in which the same terms take these values.
    parameter real rin_low = 100k from (0:inf);
    parameter real ratio_t15_low = 1.6 from [0:inf);
    parameter real ratio_t14_low = 1.6 from [0:inf);
    parameter real ratio_t13_low = 1.6 from [0:inf);
    parameter real ratio_t12_low = 1.6 from [0:inf);
    parameter real ratio_t11_low = 1.6 from [0:inf);
    parameter real ratio_t10_low = 1.6 from [0:inf);
    parameter real ratio_t9_low = 1.6 from [0:inf);
    parameter real ratio_t8_low = 1.6 from [0:inf);
    parameter real ratio_t7_low = 1.6 from [0:inf);
    parameter real ratio_t6_low = 1.6 from [0:inf);
    parameter real ratio_t5_low = 1.6 from [0:inf);
    parameter real ratio_t4_low = 1.6 from [0:inf);
    parameter real ratio_t3_low = 1.6 from [0:inf);
    parameter real ratio_t2_low = 1.6 from [0:inf);
    parameter real ratio_t1_low = 1.6 from [0:inf);
    parameter real ratio_b3_low = 0.8 from [0:inf);
    parameter real ratio_b2_low = 0.4 from [0:inf);
    parameter real ratio_b1_low = 0.2 from [0:inf);
    parameter real ratio_b0_low = 0.1 from [0:inf);
    parameter real ratio_f1_low = 0.05 from [0:inf);
    parameter real ratio_f0_low = 0.025 from [0:inf);
    parameter real gout_t15_low = 16p from [0:inf);
    parameter real gout_t14_low = 16p from [0:inf);
    parameter real gout_t13_low = 16p from [0:inf);
    parameter real gout_t12_low = 16p from [0:inf);
    parameter real gout_t11_low = 16p from [0:inf);
    parameter real gout_t10_low = 16p from [0:inf);
    parameter real gout_t9_low = 16p from [0:inf);
    parameter real gout_t8_low = 16p from [0:inf);
    parameter real gout_t7_low = 16p from [0:inf);
    parameter real gout_t6_low = 16p from [0:inf);
    parameter real gout_t5_low = 16p from [0:inf);
    parameter real gout_t4_low = 16p from [0:inf);
    parameter real gout_t3_low = 16p from [0:inf);
    parameter real gout_t2_low = 16p from [0:inf);
    parameter real gout_t1_low = 16p from [0:inf);
    parameter real gout_b3_low = 8p from [0:inf);
    parameter real gout_b2_low = 4p from [0:inf);
    parameter real gout_b1_low = 2p from [0:inf);
    parameter real gout_b0_low = 1p from [0:inf);
    parameter real gout_f1_low = 0.5p from [0:inf);
    parameter real gout_f0_low = 0.25p from [0:inf);

    real iin, vth, low, share, ratio, gout, current_out, current_dump;

    analog begin
        vth = V(dvdd, vss) / 2;
        low = 0.5 * (1 + tanh((V(rng, vss) - vth) / vsteer));
        iin = V(iref, vss) / ((1 - low) * rin + low * rin_low);
        I(iref, vss) <+ iin;
        I(out, vss) <+ ddt(cout * V(out, vss));

        // SEGMENTS
        share = 0.5 * (1 + tanh((V(t15, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t15 + low * ratio_t15_low;
        gout = (1 - low) * gout_t15 + low * gout_t15_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t14, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t14 + low * ratio_t14_low;
        gout = (1 - low) * gout_t14 + low * gout_t14_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t13, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t13 + low * ratio_t13_low;
        gout = (1 - low) * gout_t13 + low * gout_t13_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t12, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t12 + low * ratio_t12_low;
        gout = (1 - low) * gout_t12 + low * gout_t12_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t11, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t11 + low * ratio_t11_low;
        gout = (1 - low) * gout_t11 + low * gout_t11_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t10, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t10 + low * ratio_t10_low;
        gout = (1 - low) * gout_t10 + low * gout_t10_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t9, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t9 + low * ratio_t9_low;
        gout = (1 - low) * gout_t9 + low * gout_t9_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t8, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t8 + low * ratio_t8_low;
        gout = (1 - low) * gout_t8 + low * gout_t8_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t7, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t7 + low * ratio_t7_low;
        gout = (1 - low) * gout_t7 + low * gout_t7_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t6, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t6 + low * ratio_t6_low;
        gout = (1 - low) * gout_t6 + low * gout_t6_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t5, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t5 + low * ratio_t5_low;
        gout = (1 - low) * gout_t5 + low * gout_t5_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t4, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t4 + low * ratio_t4_low;
        gout = (1 - low) * gout_t4 + low * gout_t4_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t3, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t3 + low * ratio_t3_low;
        gout = (1 - low) * gout_t3 + low * gout_t3_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t2, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t2 + low * ratio_t2_low;
        gout = (1 - low) * gout_t2 + low * gout_t2_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t1, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_t1 + low * ratio_t1_low;
        gout = (1 - low) * gout_t1 + low * gout_t1_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b3, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_b3 + low * ratio_b3_low;
        gout = (1 - low) * gout_b3 + low * gout_b3_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b2, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_b2 + low * ratio_b2_low;
        gout = (1 - low) * gout_b2 + low * gout_b2_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b1, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_b1 + low * ratio_b1_low;
        gout = (1 - low) * gout_b1 + low * gout_b1_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b0, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_b0 + low * ratio_b0_low;
        gout = (1 - low) * gout_b0 + low * gout_b0_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(f1, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_f1 + low * ratio_f1_low;
        gout = (1 - low) * gout_f1 + low * gout_f1_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(f0, vss) - vth) / vsteer));
        ratio = (1 - low) * ratio_f0 + low * ratio_f0_low;
        gout = (1 - low) * gout_f0 + low * gout_f0_low;
        current_out = ratio * iin + gout * (V(out, vss) - vout0);
        current_dump = ratio * iin + gout * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;
    end
endmodule
