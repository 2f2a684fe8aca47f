// Real-number model of the second-order loop, one update for each falling edge of clk.
//
// clk stands for p2, so each falling edge ends a cycle, as the comparator's strobe does: the input sampled in p1 and the bit decided at the end of the last p2 move charge into
// the first integrator, the second integrator takes y1 as it stood at the end of p1, and the comparator then decides
// on the new y2. Both transfers settle with the OTAs' measured gain, bandwidth and slew, the first OTA's gain falls
// with its output swing, the trim moves the input-referred offset by its five measured bit steps, and the noise that
// .noise estimates is added at the input from seeded draws.
`timescale 1ns / 1ps

module modulator_model #(
    // capacitors, F
    parameter real CIN1  = 2.4e-12,
    parameter real CDAC1 = 0.6e-12,
    parameter real CI1   = 12.0e-12,
    parameter real CG    = 8.3e-15,
    parameter real CP1   = 1.15e-12,
    parameter real CS2   = 0.25e-12,
    parameter real CDAC2 = 0.125e-12,
    parameter real CI2   = 0.5e-12,
    parameter real CP2   = 0.1e-12,

    // first OTA
    parameter real GAIN1_DB       = 74.8,
    parameter real GAIN1_SWING_DB = 64.3,
    parameter real SWING1         = 0.5,      // differential output at which GAIN1_SWING_DB holds, V
    parameter real UGBW1          = 36.0e6,   // Hz, with the integrator load
    parameter real SLEW1          = 150.0e6,  // differential, V/s

    // offset at the modulator input with the trim at 5'b10000, and the five trim bit steps, V
    parameter real OFFSET = 0.0,
    parameter real STEP0  = 1.2e-3,
    parameter real STEP1  = 2.4e-3,
    parameter real STEP2  = 4.8e-3,
    parameter real STEP3  = 9.6e-3,
    parameter real STEP4  = 19.2e-3,

    // second OTA
    parameter real GAIN2_DB       = 56.9,
    parameter real GAIN2_SWING_DB = 56.1,
    parameter real SWING2         = 0.5,
    parameter real UGBW2          = 52.0e6,

    // comparator offset at y2, V
    parameter real COMPARATOR_OFFSET = 0.0,

    // noise at the modulator input: the first OTA's flicker and white parts in 20 Hz to 25 kHz and its
    // sampled wideband term, all in-band V^2 and estimates from .noise, plus kT/C of CIN1 and CDAC1
    parameter real FLICKER_V2 = 0.0,
    parameter real WHITE_V2   = 0.0,
    parameter real SAMPLED_V2 = 0.0,
    parameter real TEMP_C     = 27.0,
    parameter bit  NOISE      = 1'b1,
    parameter int  SEED       = 1,

    // references, each fed through R_REF into C_REF of decoupling
    parameter real VREFP = 0.9,
    parameter real VREFN = 0.3,
    parameter real R_REF = 20.0,
    parameter real C_REF = 1.0e-9,

    // timing
    parameter real F_CLK   = 5.0e6,
    parameter real T_PHASE = 95.0e-9,
    parameter real F_BAND  = 25.0e3,
    parameter real F_LOW   = 20.0
) (
    input  logic       clk,
    input  real        vin,      // differential, V
    input  logic       short,
    input  logic [4:0] trim,
    output logic       q,
    output real        y1,       // differential, V, at the end of p1
    output real        y2        // differential, V, at the end of p2
);

    localparam real PI        = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real VCM       = (VREFP + VREFN) / 2.0;
    localparam real OSR       = F_CLK / (2.0 * F_BAND);
    localparam int  POLES     = 10;

    // feedback factors and closed-loop time constants of the first OTA in p2 and p1
    localparam real C_SUM2 = CI1 + CP1 + CIN1 + CDAC1 + CG;
    localparam real C_SUM1 = CI1 + CP1;
    localparam real TAU1_P2 = C_SUM2 / (2.0 * PI * UGBW1 * CI1);
    localparam real TAU1_P1 = C_SUM1 / (2.0 * PI * UGBW1 * CI1);
    localparam real C_SUM2B = CI2 + CP2 + CS2 + CDAC2;
    localparam real TAU2    = C_SUM2B / (2.0 * PI * UGBW2 * CI2);

    real a1_0, a1_swing, a2_0, a2_swing;
    real sigma_ktc, sigma_white, sigma_sampled, sigma_pole;
    real pole_a [POLES];
    real pole_x [POLES];
    real refp, refn;
    int  seed;

    // gain at output y, falling from its centre value to the measured one at the swing
    function automatic real gain_at(input real a0, input real a_swing, input real swing, input real y);
        return a0 / (1.0 + (a0 / a_swing - 1.0) * (y / swing) * (y / swing));
    endfunction

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // input-referred offset at this trim code
    function automatic real offset_at(input logic [4:0] code);
        return OFFSET + code[0] * STEP0 + code[1] * STEP1 + code[2] * STEP2 + code[3] * STEP3
               - (1 - code[4]) * STEP4;
    endfunction

    // Slew, then one pole. Returns what is left of a step of size delta after time t.
    function automatic real settling_error(input real delta, input real tau, input real slew, input real t);
        real magnitude, t_slew;
        magnitude = (delta < 0.0) ? -delta : delta;
        if (magnitude <= slew * tau)
            return delta * $exp(-t / tau);
        t_slew = magnitude / slew - tau;
        if (t_slew >= t)
            return delta - ((delta < 0.0) ? -1.0 : 1.0) * slew * t;
        return ((delta < 0.0) ? -1.0 : 1.0) * slew * tau * $exp(-(t - t_slew) / tau);
    endfunction

    // A reference node at the end of p2: charge shared with the plates that it takes, then recovery through
    // R_REF with the plates on. The plates end at this voltage.
    function automatic real reference_end_of_p2(input real node, input real nominal, input real plates_c,
                                                input real plates_q);
        real shared;
        if (R_REF <= 0.0)
            return nominal;
        shared = (C_REF * node + plates_q) / (C_REF + plates_c);
        return nominal + (shared - nominal) * $exp(-T_PHASE / (R_REF * (C_REF + plates_c)));
    endfunction

    // and its further recovery through p1, with the plates off
    function automatic real reference_end_of_p1(input real node, input real nominal);
        if (R_REF <= 0.0)
            return nominal;
        return nominal + (node - nominal) * $exp(-(1.0 / F_CLK - T_PHASE) / (R_REF * C_REF));
    endfunction

    initial begin
        real kelvin, band_share;
        seed     = SEED;
        a1_0     = 10.0 ** (GAIN1_DB / 20.0);
        a1_swing = 10.0 ** (GAIN1_SWING_DB / 20.0);
        a2_0     = 10.0 ** (GAIN2_DB / 20.0);
        a2_swing = 10.0 ** (GAIN2_SWING_DB / 20.0);

        // white terms per sample: an in-band share of 1/OSR
        kelvin        = TEMP_C + 273.15;
        sigma_ktc     = $sqrt(4.0 * BOLTZMANN * kelvin * (1.0 + CDAC1 / CIN1) / CIN1);
        sigma_white   = $sqrt(WHITE_V2 * OSR);
        sigma_sampled = $sqrt(SAMPLED_V2 * OSR);

        // Flicker from ten one-pole processes of equal variance, poles a factor 4 apart from 2 Hz, which sum
        // to 1/f within about 1 dB. Their variance is set so that the 20 Hz to 25 kHz band holds FLICKER_V2.
        band_share = 0.0;
        for (int k = 0; k < POLES; k++) begin
            real corner;
            corner     = 2.0 * (4.0 ** k);
            pole_a[k]  = $exp(-2.0 * PI * corner / F_CLK);
            pole_x[k]  = 0.0;
            band_share = band_share + 2.0 / PI * ($atan(F_BAND / corner) - $atan(F_LOW / corner));
        end
        sigma_pole = $sqrt(FLICKER_V2 / band_share);

        y1   = 0.0;
        y2   = 0.0;
        q    = 1'b0;
        refp = VREFP;
        refn = VREFN;
    end

    always @(negedge clk) begin
        real x, flicker, v, vdac;
        real plates_c, p_plates_q, n_plates_q;
        real a1, a2, y1_ideal, y1_final, y2_final, y2_next, error_p2;
        real vinp_plate, vinn_plate;

        // input as sampled at the end of p1, with the offset of this trim code and the noise
        x = (short ? 0.0 : vin) + offset_at(trim);
        if (NOISE) begin
            flicker = 0.0;
            for (int k = 0; k < POLES; k++) begin
                pole_x[k] = pole_a[k] * pole_x[k] + $sqrt(1.0 - pole_a[k] * pole_a[k]) * sigma_pole * gauss();
                flicker   = flicker + pole_x[k];
            end
            x = x + flicker + sigma_white * gauss() + sigma_sampled * gauss() + sigma_ktc * gauss();
        end

        // The bit selects which input plate goes to vrefp. Each reference takes the charge of the plates
        // that it drives from their p1 voltages, so it droops with the input.
        v          = q ? 1.0 : -1.0;
        vinp_plate = short ? VCM : VCM + vin / 2.0;
        vinn_plate = short ? VCM : VCM - vin / 2.0;
        plates_c   = CIN1 + CDAC1 + CDAC2;
        p_plates_q = CIN1 * (q ? vinp_plate : vinn_plate) + (CDAC1 + CDAC2) * VCM;
        n_plates_q = CIN1 * (q ? vinn_plate : vinp_plate) + (CDAC1 + CDAC2) * VCM;
        refp       = reference_end_of_p2(refp, VREFP, plates_c, p_plates_q);
        refn       = reference_end_of_p2(refn, VREFN, plates_c, n_plates_q);
        vdac       = v * (refp - refn);
        refp       = reference_end_of_p1(refp, VREFP);
        refn       = reference_end_of_p1(refn, VREFN);

        // First integrator. With finite gain the summing node holds -y1/A, so the charge that it keeps from
        // p1 to p2 leaks a little of y1 at each transfer.
        y1_ideal = y1 + (CIN1 * x - (CIN1 + CDAC1) * vdac - CG * y2) / CI1;
        a1       = gain_at(a1_0, a1_swing, SWING1, y1_ideal);
        y1_final = (y1 * (CI1 + C_SUM1 / a1) + CIN1 * x - (CIN1 + CDAC1) * vdac - CG * y2)
                   / (CI1 + C_SUM2 / a1);

        // settling in p2, and what is left settles on in p1 with the summing node's charge kept
        error_p2 = settling_error(y1_final - y1, TAU1_P2, SLEW1, T_PHASE);

        // Second integrator, sampling y1 at the end of p1 and deciding at the end of p2
        a2       = gain_at(a2_0, a2_swing, SWING2, y2);
        y2_final = (y2 * (CI2 + (CI2 + CP2) / a2) + CS2 * y1 - CDAC2 * vdac) / (CI2 + C_SUM2B / a2);
        y2_next  = y2_final - (y2_final - y2) * $exp(-T_PHASE / TAU2);

        // outputs change after the edge, so logic clocked on the other edge reads a settled bit
        y2 <= y2_next;
        q  <= (y2_next > COMPARATOR_OFFSET);
        y1 <= y1_final - error_p2 * $exp(-(1.0 / F_CLK - T_PHASE) / TAU1_P1);
    end

endmodule
