// kohstep LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kohstep_lna(rfin, out);
    inout rfin, out;
    electrical rfin, out;
    electrical core, nfb, drive, coupled, follow;
    electrical in_loss, core_loss, series_loss, out_loss;

    // Step 0 is high gain, 1 the 9 dB step, 2 the 18 dB step, 3 bypass.
    (*type="instance"*) parameter integer step = 0 from [0:3];

    // Each shunt is a conductance and a capacitance beside a lossy branch,
    // fitted from 170 to 850 MHz.

    // high-gain step
    parameter real gin_hg = 0 from [0:inf);         // S, antenna-node conductance
    parameter real cin_hg = 0 from [0:inf);         // F, antenna-node capacitance
    parameter real rin1_hg = 10 from (0:inf);       // ohm, loss of the input device branch
    parameter real cin1_hg = 2e-12 from [0:inf);    // F, input device branch, through Cg1
    parameter real rf_hg = 400 from (0:inf);        // ohm, feedback resistor and its switch
    parameter real cfb_hg = 30e-12 from (0:inf);    // F, feedback DC block
    parameter real cfp_hg = 0 from [0:inf);         // F, capacitance beside the feedback
    parameter real k_hg = 1;                        // gate volts per volt on rfin, through Cg1
    parameter real gm_hg = 0.1 from (0:inf);        // S, input device transconductance
    parameter real tz_hg = 0;                       // s, transconductance zero
    parameter real tp_hg = 0 from [0:inf);          // s, transconductance pole, the cascode node
    parameter real gout_hg = 5e-3 from (0:inf);     // S, core_out conductance, 1/RL' with the buffer input
    parameter real cout_hg = 0 from [0:inf);        // F, core_out capacitance
    parameter real rout1_hg = 250 from (0:inf);     // ohm, core_out loss branch
    parameter real cout1_hg = 0 from [0:inf);       // F, core_out loss branch
    parameter real cbt_hg = 0;                      // F, rfin to out through the open bypass switch
    parameter real cco_hg = 0;                      // F, core_out to out
    parameter real gamma_hg = 1 from [0:inf);       // white drain noise over 4 k T gm
    parameter real gammax_hg = 0 from [0:inf);      // drain noise factor added at f0, falling as f^-alpha
    parameter real alpha_hg = 1 from (0:inf);       // exponent of the added drain noise
    parameter real g3_hg = 0;                       // A/V^3, third-order transconductance on the gate drive

    // 9 dB step
    parameter real gin_m9 = 0 from [0:inf);         // S, antenna-node conductance
    parameter real cin_m9 = 0 from [0:inf);         // F, antenna-node capacitance
    parameter real rin1_m9 = 10 from (0:inf);       // ohm, loss of the input device branch
    parameter real cin1_m9 = 2e-12 from [0:inf);    // F, input device branch, through C9a and C9b
    parameter real rf_m9 = 200 from (0:inf);        // ohm, feedback resistor and its switch
    parameter real cfb_m9 = 30e-12 from (0:inf);    // F, feedback DC block
    parameter real cfp_m9 = 0 from [0:inf);         // F, capacitance beside the feedback
    parameter real k_m9 = 0.5;                      // gate volts per volt on rfin, through C9a and C9b
    parameter real gm_m9 = 0.1 from (0:inf);        // S, input device transconductance
    parameter real tz_m9 = 0;                       // s, transconductance zero
    parameter real tp_m9 = 0 from [0:inf);          // s, transconductance pole, the cascode node
    parameter real gout_m9 = 5e-3 from (0:inf);     // S, core_out conductance, 1/RL' with the buffer input
    parameter real cout_m9 = 0 from [0:inf);        // F, core_out capacitance
    parameter real rout1_m9 = 250 from (0:inf);     // ohm, core_out loss branch
    parameter real cout1_m9 = 0 from [0:inf);       // F, core_out loss branch
    parameter real cbt_m9 = 0;                      // F, rfin to out through the open bypass switch
    parameter real cco_m9 = 0;                      // F, core_out to out
    parameter real gamma_m9 = 1 from [0:inf);       // white drain noise over 4 k T gm
    parameter real gammax_m9 = 0 from [0:inf);      // drain noise factor added at f0, falling as f^-alpha
    parameter real alpha_m9 = 1 from (0:inf);       // exponent of the added drain noise
    parameter real g3_m9 = 0;                       // A/V^3, third-order transconductance on the gate drive

    // 18 dB step
    parameter real gin_m18 = 0 from [0:inf);        // S, antenna-node conductance
    parameter real cin_m18 = 0 from [0:inf);        // F, antenna-node capacitance
    parameter real rin1_m18 = 10 from (0:inf);      // ohm, loss of the input device branch
    parameter real cin1_m18 = 2e-12 from [0:inf);   // F, input device branch, through C18a and C18b
    parameter real rf_m18 = 100 from (0:inf);       // ohm, feedback resistor and its switch
    parameter real cfb_m18 = 30e-12 from (0:inf);   // F, feedback DC block
    parameter real cfp_m18 = 0 from [0:inf);        // F, capacitance beside the feedback
    parameter real k_m18 = 0.3;                     // gate volts per volt on rfin, through C18a and C18b
    parameter real gm_m18 = 0.1 from (0:inf);       // S, input device transconductance
    parameter real tz_m18 = 0;                      // s, transconductance zero
    parameter real tp_m18 = 0 from [0:inf);         // s, transconductance pole, the cascode node
    parameter real gout_m18 = 5e-3 from (0:inf);    // S, core_out conductance, 1/RL' with the buffer input
    parameter real cout_m18 = 0 from [0:inf);       // F, core_out capacitance
    parameter real rout1_m18 = 250 from (0:inf);    // ohm, core_out loss branch
    parameter real cout1_m18 = 0 from [0:inf);      // F, core_out loss branch
    parameter real cbt_m18 = 0;                     // F, rfin to out through the open bypass switch
    parameter real cco_m18 = 0;                     // F, core_out to out
    parameter real gamma_m18 = 1 from [0:inf);      // white drain noise over 4 k T gm
    parameter real gammax_m18 = 0 from [0:inf);     // drain noise factor added at f0, falling as f^-alpha
    parameter real alpha_m18 = 1 from (0:inf);      // exponent of the added drain noise
    parameter real g3_m18 = 0;                      // A/V^3, third-order transconductance on the gate drive

    // every amplifying step
    parameter real buf_gain = 0.85;                 // follower gain into the macro's out load
    parameter real buf_th = 10e-9 from (0:inf);     // s, follower input coupling, Cc into the gate bias
    parameter real buf_tz = 0;                      // s, follower zero
    parameter real buf_tp = 0 from [0:inf);         // s, follower pole
    parameter real buf_noise = 0 from [0:inf);      // V^2/Hz, follower noise on out
    parameter real f0 = 500e6 from (0:inf);         // Hz, reference of the added drain noise

    // bypass
    parameter real gin_byp = 0 from [0:inf);        // S, antenna-node conductance
    parameter real cin_byp = 0 from [0:inf);        // F, antenna-node capacitance
    parameter real rin1_byp = 10 from (0:inf);      // ohm, antenna-node loss branch
    parameter real cin1_byp = 0 from [0:inf);       // F, antenna-node loss branch
    parameter real gser_byp = 0.01 from (0:inf);    // S, series path rfin to out
    parameter real cser_byp = 0 from [0:inf);       // F, beside the series path
    parameter real rser1_byp = 10 from (0:inf);     // ohm, series loss branch
    parameter real cser1_byp = 0 from [0:inf);      // F, series loss branch
    parameter real gout_byp = 0 from [0:inf);       // S, out conductance with the buffer off
    parameter real cout_byp = 0 from [0:inf);       // F, out capacitance with the buffer off
    parameter real rout1_byp = 10 from (0:inf);     // ohm, out loss branch
    parameter real cout1_byp = 0 from [0:inf);      // F, out loss branch


    // The follower's gain is taken into the macro's own out load, so out is
    // driven stiffly rather than through the follower's output resistance.
    parameter real gdrive = 1e3 from (0:inf);       // S, drive of out in the amplifying steps

    real kt4;
    real gin, cin, rin1, cin1, rf, cfb, cfp, k, gm;
    real tz, tp, gout, cout, rout1, cout1, cbt, cco, gamma, g3, gammax, alpha;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // select the step's parameters
        case (step)
            1: begin
                gin = gin_m9; cin = cin_m9; rin1 = rin1_m9; cin1 = cin1_m9; rf = rf_m9;
                cfb = cfb_m9; cfp = cfp_m9; k = k_m9; gm = gm_m9; tz = tz_m9;
                tp = tp_m9; gout = gout_m9; cout = cout_m9; rout1 = rout1_m9; cout1 = cout1_m9;
                cbt = cbt_m9; cco = cco_m9; gamma = gamma_m9; g3 = g3_m9;
                gammax = gammax_m9; alpha = alpha_m9;
            end
            2: begin
                gin = gin_m18; cin = cin_m18; rin1 = rin1_m18; cin1 = cin1_m18; rf = rf_m18;
                cfb = cfb_m18; cfp = cfp_m18; k = k_m18; gm = gm_m18; tz = tz_m18;
                tp = tp_m18; gout = gout_m18; cout = cout_m18; rout1 = rout1_m18; cout1 = cout1_m18;
                cbt = cbt_m18; cco = cco_m18; gamma = gamma_m18; g3 = g3_m18;
                gammax = gammax_m18; alpha = alpha_m18;
            end
            default: begin
                gin = gin_hg; cin = cin_hg; rin1 = rin1_hg; cin1 = cin1_hg; rf = rf_hg;
                cfb = cfb_hg; cfp = cfp_hg; k = k_hg; gm = gm_hg; tz = tz_hg;
                tp = tp_hg; gout = gout_hg; cout = cout_hg; rout1 = rout1_hg; cout1 = cout1_hg;
                cbt = cbt_hg; cco = cco_hg; gamma = gamma_hg; g3 = g3_hg;
                gammax = gammax_hg; alpha = alpha_hg;
            end
        endcase

        if (step == 3) begin
            // antenna node, series path and out, every bias off
            I(rfin) <+ gin_byp * V(rfin) + cin_byp * ddt(V(rfin));
            I(rfin, in_loss) <+ V(rfin, in_loss) / rin1_byp;
            I(in_loss) <+ cin1_byp * ddt(V(in_loss));
            I(rfin, out) <+ gser_byp * V(rfin, out) + cser_byp * ddt(V(rfin, out));
            I(rfin, series_loss) <+ V(rfin, series_loss) / rser1_byp;
            I(series_loss, out) <+ cser1_byp * ddt(V(series_loss, out));
            I(out) <+ gout_byp * V(out) + cout_byp * ddt(V(out));
            I(out, out_loss) <+ V(out, out_loss) / rout1_byp;
            I(out_loss) <+ cout1_byp * ddt(V(out_loss));

            // thermal noise of the passive path
            I(rfin) <+ white_noise(kt4 * gin_byp, "input");
            I(rfin, in_loss) <+ white_noise(kt4 / rin1_byp, "input branch");
            I(rfin, out) <+ white_noise(kt4 * gser_byp, "series");
            I(rfin, series_loss) <+ white_noise(kt4 / rser1_byp, "series branch");
            I(out) <+ white_noise(kt4 * gout_byp, "output");
            I(out, out_loss) <+ white_noise(kt4 / rout1_byp, "output branch");

            // hold the unused nodes
            I(core) <+ V(core);
            I(core_loss) <+ V(core_loss);
            I(nfb) <+ V(nfb);
            I(drive) <+ V(drive);
            I(coupled) <+ V(coupled);
            I(follow) <+ V(follow);
        end else begin
            // antenna node and the input device branch
            I(rfin) <+ gin * V(rfin) + cin * ddt(V(rfin));
            I(rfin, in_loss) <+ V(rfin, in_loss) / rin1;
            I(in_loss) <+ cin1 * ddt(V(in_loss));

            // feedback resistor, its DC block and the capacitance beside them
            I(rfin, nfb) <+ V(rfin, nfb) / rf;
            I(nfb, core) <+ cfb * ddt(V(nfb, core));
            I(rfin, core) <+ cfp * ddt(V(rfin, core));

            // gate drive through the divider and the cascode pole
            I(drive) <+ V(drive) + tp * ddt(V(drive)) - k * (V(rfin) + tz * ddt(V(rfin)));

            // drain current with its third-order term
            I(core) <+ gm * V(drive) + g3 * V(drive) * V(drive) * V(drive);

            // core_out load
            I(core) <+ gout * V(core) + cout * ddt(V(core));
            I(core, core_loss) <+ V(core, core_loss) / rout1;
            I(core_loss) <+ cout1 * ddt(V(core_loss));

            // couplings to out
            I(rfin, out) <+ cbt * ddt(V(rfin, out));
            I(core, out) <+ cco * ddt(V(core, out));

            // source follower
            I(coupled) <+ V(coupled) + buf_th * ddt(V(coupled)) - buf_th * ddt(V(core));
            I(follow) <+ V(follow) + buf_tp * ddt(V(follow)) - buf_gain * (V(coupled) + buf_tz * ddt(V(coupled)));
            I(out) <+ gdrive * (V(out) - V(follow));

            // Only the DC conductance of the antenna node is taken as resistor
            // noise. The input device branch and the core_out loads carry no
            // noise of their own, since the drain term holds all of it.
            I(rfin) <+ white_noise(kt4 * gin, "input");
            I(rfin, nfb) <+ white_noise(kt4 / rf, "feedback");
            I(core) <+ white_noise(kt4 * gamma * gm, "drain");
            I(core) <+ flicker_noise(kt4 * gammax * gm * pow(f0, alpha), alpha, "drain excess");
            I(out) <+ white_noise(buf_noise * gdrive * gdrive, "buffer");

            // hold the bypass nodes
            I(series_loss) <+ V(series_loss);
            I(out_loss) <+ V(out_loss);
        end
    end
endmodule
