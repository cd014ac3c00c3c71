// -----------------------------------------------------------------------------
// dco.va    behavioural ring DCO fitted per corner
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// one row of the band table
`define BAND_ROW(k, lo, hi) k: begin lo_a = lo; hi_a = hi; end

module dco(vdda, vss, band4, band3, band2, band1, band0,
           fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
           track3, track2, track1, track0, ck_div, ck_out);
    inout vdda, vss;
    input band4, band3, band2, band1, band0;
    input fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    input track3, track2, track1, track0;
    output ck_div, ck_out;
    electrical vdda, vss, band4, band3, band2, band1, band0;
    electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical track3, track2, track1, track0;
    electrical ck_div, ck_out;
    electrical phase;

    // =========================================================================
    // Parameters
    // =========================================================================

    // geometric law, used while use_table = 0
    parameter real f_band     = 6.5e9 from (0:inf);
    parameter real k_fine     = 4e-4  from [0:inf);
    parameter real band_ratio = 1.047 from (0:inf);
    parameter real band_ref   = 16    from [0:31];

    // band table, used while use_table = 1
    parameter integer use_table = 0   from [0:1];
    parameter real curve_0    = 0.0;
    parameter real curve_1    = 0.0;
    parameter real curve_2    = 0.0;
    parameter real bend_0     = 0.0;
    parameter real bend_1     = 0.0;
    parameter real bend_2     = 0.0;
    parameter real f_lo_00 = 1e9, f_lo_01 = 1e9, f_lo_02 = 1e9, f_lo_03 = 1e9;
    parameter real f_lo_04 = 1e9, f_lo_05 = 1e9, f_lo_06 = 1e9, f_lo_07 = 1e9;
    parameter real f_lo_08 = 1e9, f_lo_09 = 1e9, f_lo_10 = 1e9, f_lo_11 = 1e9;
    parameter real f_lo_12 = 1e9, f_lo_13 = 1e9, f_lo_14 = 1e9, f_lo_15 = 1e9;
    parameter real f_lo_16 = 1e9, f_lo_17 = 1e9, f_lo_18 = 1e9, f_lo_19 = 1e9;
    parameter real f_lo_20 = 1e9, f_lo_21 = 1e9, f_lo_22 = 1e9, f_lo_23 = 1e9;
    parameter real f_lo_24 = 1e9, f_lo_25 = 1e9, f_lo_26 = 1e9, f_lo_27 = 1e9;
    parameter real f_lo_28 = 1e9, f_lo_29 = 1e9, f_lo_30 = 1e9, f_lo_31 = 1e9;
    parameter real f_hi_00 = 1e9, f_hi_01 = 1e9, f_hi_02 = 1e9, f_hi_03 = 1e9;
    parameter real f_hi_04 = 1e9, f_hi_05 = 1e9, f_hi_06 = 1e9, f_hi_07 = 1e9;
    parameter real f_hi_08 = 1e9, f_hi_09 = 1e9, f_hi_10 = 1e9, f_hi_11 = 1e9;
    parameter real f_hi_12 = 1e9, f_hi_13 = 1e9, f_hi_14 = 1e9, f_hi_15 = 1e9;
    parameter real f_hi_16 = 1e9, f_hi_17 = 1e9, f_hi_18 = 1e9, f_hi_19 = 1e9;
    parameter real f_hi_20 = 1e9, f_hi_21 = 1e9, f_hi_22 = 1e9, f_hi_23 = 1e9;
    parameter real f_hi_24 = 1e9, f_hi_25 = 1e9, f_hi_26 = 1e9, f_hi_27 = 1e9;
    parameter real f_hi_28 = 1e9, f_hi_29 = 1e9, f_hi_30 = 1e9, f_hi_31 = 1e9;

    // fine bit weights, each relative to its binary weight, and the code
    // offset that keeps the weighted code equal to the plain one at the
    // code where they were measured
    parameter real weight_0    = 1.0 from (0:inf);
    parameter real weight_1    = 1.0 from (0:inf);
    parameter real weight_2    = 1.0 from (0:inf);
    parameter real weight_3    = 1.0 from (0:inf);
    parameter real weight_4    = 1.0 from (0:inf);
    parameter real weight_5    = 1.0 from (0:inf);
    parameter real weight_6    = 1.0 from (0:inf);
    parameter real weight_7    = 1.0 from (0:inf);
    parameter real fine_offset = 0.0;
    // fine codes per tracking code, the tracking code counted from its middle
    parameter real track_weight = 0.25 from [0:inf);
    // tracking bit weights, each relative to its binary weight, for a bank
    // whose bits are not in ratio
    parameter real track_bit_0 = 1.0 from (0:inf);
    parameter real track_bit_1 = 1.0 from (0:inf);
    parameter real track_bit_2 = 1.0 from (0:inf);
    parameter real track_bit_3 = 1.0 from (0:inf);
    // start
    parameter real phase0     = 0.0;
    parameter real t_start    = 0.0   from [0:inf);
    parameter real t_ramp     = 2e-12 from (0:inf);

    // output stage
    parameter real delay      = 0.0   from [0:inf);
    parameter real sharpness  = 6.0   from (0:inf);
    parameter real rout       = 100.0 from (0:inf);
    parameter real cphase     = 1e-12 from (0:inf);
    parameter real edge_step  = 0.0   from [0:inf);

    real swing, level, soft, band, fine, freq, run, arg;
    real lo_a, hi_a, lo_b, hi_b, log_lo, log_hi, x, t, curve, bend, shape, frac, u, remaining;
    integer k0;

    analog function real bit;
        input value, level, soft;
        real value, level, soft;
        bit = 0.5 * (1.0 + tanh((value - level) / soft));
    endfunction

    analog begin
        // =====================================================================
        // Codes
        // =====================================================================
        // Each bit is decoded through a tanh a twentieth of the swing wide, so
        // the frequency moves smoothly during a code edge. A hard threshold
        // steps the phase slope, and the step control then stalled the
        // transient.
        swing = V(vdda, vss);
        level = V(vss) + 0.5 * swing;
        soft = 0.05 * max(swing, 0.1);
        band = 16 * bit(V(band4), level, soft) + 8 * bit(V(band3), level, soft) + 4 * bit(V(band2), level, soft)
             + 2 * bit(V(band1), level, soft) + bit(V(band0), level, soft);
        fine = fine_offset
             + 128 * weight_7 * bit(V(fine7), level, soft) + 64 * weight_6 * bit(V(fine6), level, soft)
             + 32 * weight_5 * bit(V(fine5), level, soft) + 16 * weight_4 * bit(V(fine4), level, soft)
             + 8 * weight_3 * bit(V(fine3), level, soft) + 4 * weight_2 * bit(V(fine2), level, soft)
             + 2 * weight_1 * bit(V(fine1), level, soft) + weight_0 * bit(V(fine0), level, soft)
             + track_weight * (8 * track_bit_3 * bit(V(track3), level, soft)
                               + 4 * track_bit_2 * bit(V(track2), level, soft)
                               + 2 * track_bit_1 * bit(V(track1), level, soft)
                               + track_bit_0 * bit(V(track0), level, soft) - 8);

        // =====================================================================
        // Frequency
        // =====================================================================
        if (use_table == 0) begin
            freq = f_band * pow(band_ratio, band - band_ref) * (1.0 + k_fine * (fine - 128));
        end else begin
            // The band ends are interpolated in log frequency between the two
            // nearest rows, so the frequency stays continuous while the band
            // bits switch.
            k0 = floor(min(max(band, 0.0), 30.999999));
            frac = min(max(band, 0.0), 31.0) - k0;
            case (k0)
                `BAND_ROW(0,  f_lo_00, f_hi_00)
                `BAND_ROW(1,  f_lo_01, f_hi_01)
                `BAND_ROW(2,  f_lo_02, f_hi_02)
                `BAND_ROW(3,  f_lo_03, f_hi_03)
                `BAND_ROW(4,  f_lo_04, f_hi_04)
                `BAND_ROW(5,  f_lo_05, f_hi_05)
                `BAND_ROW(6,  f_lo_06, f_hi_06)
                `BAND_ROW(7,  f_lo_07, f_hi_07)
                `BAND_ROW(8,  f_lo_08, f_hi_08)
                `BAND_ROW(9,  f_lo_09, f_hi_09)
                `BAND_ROW(10, f_lo_10, f_hi_10)
                `BAND_ROW(11, f_lo_11, f_hi_11)
                `BAND_ROW(12, f_lo_12, f_hi_12)
                `BAND_ROW(13, f_lo_13, f_hi_13)
                `BAND_ROW(14, f_lo_14, f_hi_14)
                `BAND_ROW(15, f_lo_15, f_hi_15)
                `BAND_ROW(16, f_lo_16, f_hi_16)
                `BAND_ROW(17, f_lo_17, f_hi_17)
                `BAND_ROW(18, f_lo_18, f_hi_18)
                `BAND_ROW(19, f_lo_19, f_hi_19)
                `BAND_ROW(20, f_lo_20, f_hi_20)
                `BAND_ROW(21, f_lo_21, f_hi_21)
                `BAND_ROW(22, f_lo_22, f_hi_22)
                `BAND_ROW(23, f_lo_23, f_hi_23)
                `BAND_ROW(24, f_lo_24, f_hi_24)
                `BAND_ROW(25, f_lo_25, f_hi_25)
                `BAND_ROW(26, f_lo_26, f_hi_26)
                `BAND_ROW(27, f_lo_27, f_hi_27)
                `BAND_ROW(28, f_lo_28, f_hi_28)
                `BAND_ROW(29, f_lo_29, f_hi_29)
                default: begin lo_a = f_lo_30; hi_a = f_hi_30; end
            endcase
            case (k0 + 1)
                `define BAND_NEXT(k, lo, hi) k: begin lo_b = lo; hi_b = hi; end
                `BAND_NEXT(1,  f_lo_01, f_hi_01)
                `BAND_NEXT(2,  f_lo_02, f_hi_02)
                `BAND_NEXT(3,  f_lo_03, f_hi_03)
                `BAND_NEXT(4,  f_lo_04, f_hi_04)
                `BAND_NEXT(5,  f_lo_05, f_hi_05)
                `BAND_NEXT(6,  f_lo_06, f_hi_06)
                `BAND_NEXT(7,  f_lo_07, f_hi_07)
                `BAND_NEXT(8,  f_lo_08, f_hi_08)
                `BAND_NEXT(9,  f_lo_09, f_hi_09)
                `BAND_NEXT(10, f_lo_10, f_hi_10)
                `BAND_NEXT(11, f_lo_11, f_hi_11)
                `BAND_NEXT(12, f_lo_12, f_hi_12)
                `BAND_NEXT(13, f_lo_13, f_hi_13)
                `BAND_NEXT(14, f_lo_14, f_hi_14)
                `BAND_NEXT(15, f_lo_15, f_hi_15)
                `BAND_NEXT(16, f_lo_16, f_hi_16)
                `BAND_NEXT(17, f_lo_17, f_hi_17)
                `BAND_NEXT(18, f_lo_18, f_hi_18)
                `BAND_NEXT(19, f_lo_19, f_hi_19)
                `BAND_NEXT(20, f_lo_20, f_hi_20)
                `BAND_NEXT(21, f_lo_21, f_hi_21)
                `BAND_NEXT(22, f_lo_22, f_hi_22)
                `BAND_NEXT(23, f_lo_23, f_hi_23)
                `BAND_NEXT(24, f_lo_24, f_hi_24)
                `BAND_NEXT(25, f_lo_25, f_hi_25)
                `BAND_NEXT(26, f_lo_26, f_hi_26)
                `BAND_NEXT(27, f_lo_27, f_hi_27)
                `BAND_NEXT(28, f_lo_28, f_hi_28)
                `BAND_NEXT(29, f_lo_29, f_hi_29)
                `BAND_NEXT(30, f_lo_30, f_hi_30)
                default: begin lo_b = f_lo_31; hi_b = f_hi_31; end
            endcase
            log_lo = (1.0 - frac) * ln(lo_a) + frac * ln(lo_b);
            log_hi = (1.0 - frac) * ln(hi_a) + frac * ln(hi_b);

            // fine code bends the log-frequency line between the band ends
            x = fine / 255.0;
            t = band / 31.0;
            curve = curve_0 + curve_1 * t + curve_2 * t * t;
            bend = bend_0 + bend_1 * t + bend_2 * t * t;
            shape = x + x * (1.0 - x) * (curve + bend * (x - 0.5));
            freq = exp(log_lo + (log_hi - log_lo) * shape);
        end

        // =====================================================================
        // Phase in cycles
        // =====================================================================
        // The operating point pins the phase to phase0 through a conductance
        // that is switched off once time advances, so the transient integrates
        // the frequency with no leak. With t_start set, the phase is held until
        // then and released through a tanh ramp, whose lost and gained phase
        // cancel, so after the ramp the phase is phase0 + f (t - t_start).
        if (t_start > 0)
            run = 0.5 * (1.0 + tanh(($abstime - t_start) / t_ramp));
        else
            run = ($abstime > 0) ? 1.0 : 0.0;
        I(phase) <+ cphase * (ddt(V(phase)) - run * freq) + (($abstime > 0) ? 0.0 : 1e-3 * (V(phase) - phase0));

        // =====================================================================
        // Outputs
        // =====================================================================
        u = V(phase) - delay * freq;
        arg = sin(`M_TWO_PI * u);
        I(ck_div, vss) <+ (V(ck_div, vss) - 0.5 * swing * (1.0 + tanh(sharpness * arg))) / rout;
        I(ck_out, vss) <+ (V(ck_out, vss) - 0.5 * swing * (1.0 + tanh(sharpness * arg))) / rout;

        // A time point is placed just past every output crossing, because the
        // adc_bridge behind this model fires on the first point past it.
        // The start ramp is resolved in steps of a fiftieth of its width.
        // Trap steps of a few ps across it lost up to 0.6 ps of phase. Keep
        // breakpoints and output crossings off the ramp too, because the
        // backward Euler step after them integrates it with the same error.
        if (edge_step > 0) begin
            remaining = (0.5 * (floor(2.0 * u) + 1.0) - u) / max(freq * run, 1e6) + edge_step;
            if (t_start > 0 && abs($abstime - t_start) < 6 * t_ramp)
                remaining = min(remaining, 0.02 * t_ramp);
            $bound_step(remaining);
        end
    end
endmodule
