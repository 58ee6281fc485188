// Behavioural model of dac_core: segment currents steered by their lines, each with its own output resistance.
`include "constants.vams"
`include "disciplines.vams"

module dac_core_model(iref, out, dump, t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, b3, b2, b1, b0, f1, f0, avdd, dvdd, vss);
    inout iref, out, dump, avdd, dvdd, vss;
    input t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, b3, b2, b1, b0, f1, f0;
    electrical iref, out, dump, avdd, dvdd, vss;
    electrical t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, b3, b2, b1, b0, f1, f0;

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

    real iin, vth, share, current_out, current_dump;

    analog begin
        iin = V(iref, vss) / rin;
        vth = V(dvdd, vss) / 2;
        I(iref, vss) <+ iin;
        I(out, vss) <+ ddt(cout * V(out, vss));

        // SEGMENTS
        share = 0.5 * (1 + tanh((V(t15, vss) - vth) / vsteer));
        current_out = ratio_t15 * iin + gout_t15 * (V(out, vss) - vout0);
        current_dump = ratio_t15 * iin + gout_t15 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t14, vss) - vth) / vsteer));
        current_out = ratio_t14 * iin + gout_t14 * (V(out, vss) - vout0);
        current_dump = ratio_t14 * iin + gout_t14 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t13, vss) - vth) / vsteer));
        current_out = ratio_t13 * iin + gout_t13 * (V(out, vss) - vout0);
        current_dump = ratio_t13 * iin + gout_t13 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t12, vss) - vth) / vsteer));
        current_out = ratio_t12 * iin + gout_t12 * (V(out, vss) - vout0);
        current_dump = ratio_t12 * iin + gout_t12 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t11, vss) - vth) / vsteer));
        current_out = ratio_t11 * iin + gout_t11 * (V(out, vss) - vout0);
        current_dump = ratio_t11 * iin + gout_t11 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t10, vss) - vth) / vsteer));
        current_out = ratio_t10 * iin + gout_t10 * (V(out, vss) - vout0);
        current_dump = ratio_t10 * iin + gout_t10 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t9, vss) - vth) / vsteer));
        current_out = ratio_t9 * iin + gout_t9 * (V(out, vss) - vout0);
        current_dump = ratio_t9 * iin + gout_t9 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t8, vss) - vth) / vsteer));
        current_out = ratio_t8 * iin + gout_t8 * (V(out, vss) - vout0);
        current_dump = ratio_t8 * iin + gout_t8 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t7, vss) - vth) / vsteer));
        current_out = ratio_t7 * iin + gout_t7 * (V(out, vss) - vout0);
        current_dump = ratio_t7 * iin + gout_t7 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t6, vss) - vth) / vsteer));
        current_out = ratio_t6 * iin + gout_t6 * (V(out, vss) - vout0);
        current_dump = ratio_t6 * iin + gout_t6 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t5, vss) - vth) / vsteer));
        current_out = ratio_t5 * iin + gout_t5 * (V(out, vss) - vout0);
        current_dump = ratio_t5 * iin + gout_t5 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t4, vss) - vth) / vsteer));
        current_out = ratio_t4 * iin + gout_t4 * (V(out, vss) - vout0);
        current_dump = ratio_t4 * iin + gout_t4 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t3, vss) - vth) / vsteer));
        current_out = ratio_t3 * iin + gout_t3 * (V(out, vss) - vout0);
        current_dump = ratio_t3 * iin + gout_t3 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t2, vss) - vth) / vsteer));
        current_out = ratio_t2 * iin + gout_t2 * (V(out, vss) - vout0);
        current_dump = ratio_t2 * iin + gout_t2 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(t1, vss) - vth) / vsteer));
        current_out = ratio_t1 * iin + gout_t1 * (V(out, vss) - vout0);
        current_dump = ratio_t1 * iin + gout_t1 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b3, vss) - vth) / vsteer));
        current_out = ratio_b3 * iin + gout_b3 * (V(out, vss) - vout0);
        current_dump = ratio_b3 * iin + gout_b3 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b2, vss) - vth) / vsteer));
        current_out = ratio_b2 * iin + gout_b2 * (V(out, vss) - vout0);
        current_dump = ratio_b2 * iin + gout_b2 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b1, vss) - vth) / vsteer));
        current_out = ratio_b1 * iin + gout_b1 * (V(out, vss) - vout0);
        current_dump = ratio_b1 * iin + gout_b1 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(b0, vss) - vth) / vsteer));
        current_out = ratio_b0 * iin + gout_b0 * (V(out, vss) - vout0);
        current_dump = ratio_b0 * iin + gout_b0 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(f1, vss) - vth) / vsteer));
        current_out = ratio_f1 * iin + gout_f1 * (V(out, vss) - vout0);
        current_dump = ratio_f1 * iin + gout_f1 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;

        share = 0.5 * (1 + tanh((V(f0, vss) - vth) / vsteer));
        current_out = ratio_f0 * iin + gout_f0 * (V(out, vss) - vout0);
        current_dump = ratio_f0 * iin + gout_f0 * (V(dump, vss) - vout0);
        I(out, vss) <+ share * current_out;
        I(dump, vss) <+ (1 - share) * current_dump;
    end
endmodule
