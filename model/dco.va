// -----------------------------------------------------------------------------
// dco.va    behavioural ring DCO fitted per corner
// -----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module dco(vdda, vss, band4, band3, band2, band1, band0,
           fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
           ck_div, ck_out);
    inout vdda, vss;
    input band4, band3, band2, band1, band0;
    input fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    output ck_div, ck_out;
    electrical vdda, vss, band4, band3, band2, band1, band0;
    electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical ck_div, ck_out;
    electrical phase;

    // fitted at the corner
    parameter real f_band     = 6.5e9 from (0:inf);
    parameter real k_fine     = 4e-4  from [0:inf);
    parameter real band_ratio = 1.047 from (0:inf);
    parameter real band_ref   = 16    from [0:31];
    parameter real phase0     = 0.0;
    parameter real delay      = 0.0   from [0:inf);

    // output stage
    parameter real sharpness  = 6.0   from (0:inf);
    parameter real rout       = 100.0 from (0:inf);
    parameter real cphase     = 1e-12 from (0:inf);

    real swing, level, soft, band, fine, freq, run, arg;

    analog function real bit;
        input value, level, soft;
        real value, level, soft;
        bit = 0.5 * (1.0 + tanh((value - level) / soft));
    endfunction

    analog begin
        // codes
        // Each bit is decoded through a tanh a twentieth of the swing wide, so
        // the frequency moves smoothly during a code edge. A hard threshold
        // steps the phase slope, and the step control then stalled the
        // transient.
        swing = V(vdda, vss);
        level = V(vss) + 0.5 * swing;
        soft = 0.05 * max(swing, 0.1);
        band = 16 * bit(V(band4), level, soft) + 8 * bit(V(band3), level, soft) + 4 * bit(V(band2), level, soft)
             + 2 * bit(V(band1), level, soft) + bit(V(band0), level, soft);
        fine = 128 * bit(V(fine7), level, soft) + 64 * bit(V(fine6), level, soft) + 32 * bit(V(fine5), level, soft)
             + 16 * bit(V(fine4), level, soft) + 8 * bit(V(fine3), level, soft) + 4 * bit(V(fine2), level, soft)
             + 2 * bit(V(fine1), level, soft) + bit(V(fine0), level, soft);
        freq = f_band * pow(band_ratio, band - band_ref) * (1.0 + k_fine * (fine - 128));

        // phase in cycles
        // The operating point pins the phase to phase0 through a conductance
        // that is switched off once time advances, so the transient integrates
        // the frequency with no leak.
        run = ($abstime > 0) ? 1.0 : 0.0;
        I(phase) <+ cphase * (ddt(V(phase)) - run * freq) + (1.0 - run) * 1e-3 * (V(phase) - phase0);

        // outputs
        arg = sin(`M_TWO_PI * (V(phase) - delay * freq));
        I(ck_div, vss) <+ (V(ck_div, vss) - 0.5 * swing * (1.0 + tanh(sharpness * arg))) / rout;
        I(ck_out, vss) <+ (V(ck_out, vss) - 0.5 * swing * (1.0 + tanh(sharpness * arg))) / rout;
    end
endmodule
