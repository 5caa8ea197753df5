// isalna behavioural model: the core between its pins, with the coils outside as on the board
`include "constants.vams"
`include "disciplines.vams"

module isalna(vdd, vss, rf_in, ls, tank, rf_out, trim0, trim1, trim2, band, test_en, test_out, en);
    inout vdd, vss, rf_in, ls, tank, rf_out, trim0, trim1, trim2, band, test_en, test_out, en;
    electrical vdd, vss, rf_in, ls, tank, rf_out, trim0, trim1, trim2, band, test_en, test_out, en;
    electrical port, g, gi, fo, fo_dc, det, n1, n2, n3, bank2, decap, term, rail;

    // GATE NETWORK
    parameter real cin = 2.4e-12 from (0:inf);     // input coupling
    parameter real rb = 10e3 from (0:inf);         // gate bias resistor
    parameter real cp = 0 from [0:inf);            // gate node to ground
    parameter real rg = 1 from (0:inf);            // series gate loss
    parameter real ct = 0.6e-12 from (0:inf);      // Cgs plus Cex

    // INPUT DEVICE
    parameter real id0 = 2e-3;                     // cascode DC current
    parameter real gm = 40e-3;
    parameter real g2 = 0;                         // A/V^2
    parameter real g3 = 0;                         // A/V^3
    parameter real vlim = 1 from (0:inf);          // where the g2 and g3 terms stop growing

    // TANK
    parameter real ctank = 2.7e-12 from (0:inf);   // code 0
    parameter real dctank = 0.19e-12;              // per code step
    parameter real gtank = 1e-3 from [0:inf);
    parameter real dgtank = 0;

    // SECOND BANK, IN WITH BAND HIGH
    parameter real cband = 0 from [0:inf);         // code 0, in series with the band switch
    parameter real dcband = 0;
    parameter real rband = 1 from (0:inf);         // band switch and unit switches in series, code 0
    parameter real drband = 0;

    // FOLLOWER
    parameter real gmf = 28e-3;
    parameter real g2f = 0;
    parameter real g3f = 0;
    parameter real vlimf = 1 from (0:inf);
    parameter real cgsf = 0;                       // tank to fo, feedforward
    parameter real gfo = 5e-3;                     // fo to ground, M4 and body effect
    parameter real cfo = 0;
    parameter real cout = 7.4e-12 from (0:inf);
    parameter real rterm = 1e-3 from (0:inf);      // back termination ahead of Cout

    // INPUT NOISE
    // n1 and n2 carry 1 V/sqrt(Hz) each, so the current terms are in A/V.
    // One set for each band, each fitted at its own frequency.
    parameter real sv = 0 from [0:inf);            // series voltage PSD, V^2/Hz
    parameter real ire = 0;                        // shunt current in phase with the series voltage
    parameter real iim = 0;                        // its quadrature part at fnoise
    parameter real iun = 0 from [0:inf);           // uncorrelated shunt current
    parameter real fnoise = 1.57542e9 from (0:inf);
    parameter real sv_l2 = 0 from [0:inf);         // band high
    parameter real ire_l2 = 0;
    parameter real iim_l2 = 0;                     // quadrature part at fnoise_l2
    parameter real iun_l2 = 0 from [0:inf);
    parameter real fnoise_l2 = 1.2276e9 from (0:inf);

    // DETECTOR
    parameter real vrest = 0.64;                   // test_out with no RF
    parameter real c2 = 0;                         // V/V^2 on the mean of v^2
    parameter real c4 = 0;                         // V/V^4 on the mean of v^4
    parameter real tau = 15e-9 from (0:inf);
    parameter real tau_ac = 2e-9 from (0:inf);     // tap coupling, Cdet into its bias resistor
    parameter real rtest = 200 from (0:inf);       // test gate, kept low so tau alone sets the settling
    parameter real ven = 0.5 from (0:1);           // logic threshold of en, test_en, band and trim0 to trim2, over vdd

    // SUPPLY
    parameter real idd = 2.9e-3;                   // vdd pin, test mode off
    parameter real iddtest = 0;                    // extra in test mode
    parameter real cdecap = 100e-12 from (0:inf);  // on-chip decoupling, vdd to vss
    parameter real rdecap = 2.6 from (0:inf);      // its return switch, open with en low
    parameter real tau_rail = 1e-6 from (0:inf);   // settling of the supply's DC level, far below any RF

    real vgs, vgs_held, u, u_held, vtap, vswing, enable, powered, code, high, amplitude, inphase, quadrature, uncorrelated;

    // Every charge is written as ddt(C * V). With the constant outside, OpenVAF built an implicit
    // equation that lost the tank current in AC and the noise taken through n3.
    analog begin
        // TRIM AND BAND
        // The pins draw no current, as the CMOS gates of the bank switches draw none.
        code = 1 / (1 + exp(-(V(trim0, vss) - ven * V(vdd, vss)) / 0.02))
            + 2 / (1 + exp(-(V(trim1, vss) - ven * V(vdd, vss)) / 0.02))
            + 4 / (1 + exp(-(V(trim2, vss) - ven * V(vdd, vss)) / 0.02));
        high = 1 / (1 + exp(-(V(band, vss) - ven * V(vdd, vss)) / 0.02));

        // POWER-DOWN
        // en low turns off both devices' currents, the detector and the supply current.
        powered = 1 / (1 + exp(-(V(en, vss) - ven * V(vdd, vss)) / 0.02));

        // INPUT NOISE
        // Two unit noise nodes. The series voltage takes n1, and the shunt current takes n1 in phase,
        // n1 in quadrature (n3, n1 through a 1 ohm differentiator, 1e-3 j at 1 GHz) and n2 alone,
        // which sets the correlation. The quadrature term is scaled to be exact at the band's fnoise.
        amplitude = (1 - high) * sqrt(sv) + high * sqrt(sv_l2);
        inphase = (1 - high) * ire + high * ire_l2;
        quadrature = 1e12 * ((1 - high) * iim / fnoise + high * iim_l2 / fnoise_l2);
        uncorrelated = (1 - high) * iun + high * iun_l2;
        I(n1) <+ V(n1);
        I(n1) <+ white_noise(1.0, "n1");
        I(n1, n3) <+ ddt(1.0e-3 / (2 * `M_PI * 1e9) * V(n1, n3));
        I(n3) <+ V(n3);
        I(n2) <+ V(n2);
        I(n2) <+ white_noise(1.0, "n2");
        V(rf_in, port) <+ amplitude * V(n1);
        I(port, vss) <+ inphase * V(n1) + quadrature * V(n3) + uncorrelated * V(n2);

        // GATE NETWORK
        I(port, g) <+ ddt(cin * V(port, g));
        I(g, vss) <+ V(g, vss) / rb + ddt(cp * V(g, vss));
        I(g, gi) <+ V(g, gi) / rg;
        I(gi, ls) <+ ddt(ct * V(gi, ls));

        // INPUT DEVICE
        // The drain current returns through ls, so Ls degenerates the distortion as in the circuit.
        // The g2 and g3 terms take a swing held under vlim, which leaves them unchanged to fifth order
        // and keeps the fitted cubic from running away at drives above the fit.
        vgs = V(gi, ls);
        vgs_held = vgs / pow(1 + pow(vgs / vlim, 4), 0.25);
        I(tank, ls) <+ powered * (id0 + gm * vgs + g2 * vgs_held * vgs_held + g3 * vgs_held * vgs_held * vgs_held);

        // SUPPLY'S DC LEVEL
        // rail follows vdd to vss at DC alone, so the tank and follower swings below are taken about
        // vss at RF and about vdd at DC, where Ld shorts the tank to vdd. In a package the die's vdd
        // moves against vss at RF by the decap's voltage, which must not enter the swings.
        I(rail, vss) <+ V(rail, vss) - V(vdd, vss);
        I(rail, vss) <+ ddt(tau_rail * V(rail, vss));
        vswing = V(tank, vss) - V(rail, vss);

        // TANK
        // The bank returns to vss on the die, so the tank current does too.
        I(tank, vss) <+ (gtank + code * dgtank) * vswing + ddt((ctank + code * dctank) * vswing);

        // SECOND BANK
        // bank2 solves the bank's C in series with its switches without loading the tank, and the
        // tank draws that current scaled by the band level, as the bank's units follow the trim levels.
        I(bank2, vss) <+ V(bank2, vss) / (rband + code * drband) - ddt((cband + code * dcband) * V(tank, bank2));
        I(tank, vss) <+ high * V(bank2, vss) / (rband + code * drband);

        // FOLLOWER
        u = vswing - V(fo, vss);
        u_held = u / pow(1 + pow(u / vlimf, 4), 0.25);
        I(vss, fo) <+ powered * (gmf * u + g2f * u_held * u_held + g3f * u_held * u_held * u_held);
        I(tank, fo) <+ ddt(cgsf * V(tank, fo));
        I(fo, vss) <+ gfo * V(fo, vss) + ddt(cfo * V(fo, vss));
        I(fo, term) <+ V(fo, term) / rterm;
        I(term, rf_out) <+ ddt(cout * V(term, rf_out));

        // DETECTOR
        // The filtered mean of v^2 and v^4 at the tap, so no envelope is needed. The tap is AC-coupled
        // as in the circuit, so the follower's own rectified shift at fo stays out of the reading.
        I(fo_dc, vss) <+ V(fo_dc, vss) - V(fo, vss);
        I(fo_dc, vss) <+ ddt(tau_ac * V(fo_dc, vss));
        vtap = V(fo, fo_dc);
        I(det, vss) <+ V(det, vss) - (c2 * vtap * vtap + c4 * vtap * vtap * vtap * vtap);
        I(det, vss) <+ ddt(tau * V(det, vss));
        enable = powered / (1 + exp(-(V(test_en, vss) - ven * V(vdd, vss)) / 0.02));
        I(test_out, vss) <+ enable * (V(test_out, vss) - vrest - V(det, vss)) / rtest;

        // SUPPLY
        I(vdd, vss) <+ powered * idd + enable * iddtest;
        I(vdd, decap) <+ ddt(cdecap * V(vdd, decap));
        I(decap, vss) <+ powered * V(decap, vss) / rdecap + 1e-12 * V(decap, vss);
    end
endmodule
