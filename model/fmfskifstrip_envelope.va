`include "disciplines.vams"
`include "constants.vams"

// Complex envelopes about the carrier are node pairs (in-phase, quadrature),
// scaled so that the passband signal is Re{(i + jq) exp(j 2 pi carrier t)}.

module fmfsk_gain_cell_env(ini, inq, outi, outq);
    inout ini, inq, outi, outq;
    electrical ini, inq, outi, outq;

    parameter real gain = 15.0 from (0:inf);
    parameter real pole_hz = 7.5e6 from (0:inf);
    parameter real corner_hz = 4e3 from (0:inf);
    parameter real swing = 0.5 from (0:inf);
    parameter real carrier = 455e3 from (0:inf);
    parameter integer points = 16 from [4:inf);

    real real_gain, imag_gain, drive_i, drive_q, amplitude, fundamental, angle, ratio;
    real lead, lag;
    integer index;

    analog begin
        // extractor high-pass and output pole, taken at the carrier
        lead = atan(corner_hz / carrier);
        lag = -atan(carrier / pole_hz);
        amplitude = gain * cos(lead) * cos(lag);
        real_gain = amplitude * cos(lead + lag);
        imag_gain = amplitude * sin(lead + lag);
        drive_i = real_gain * V(ini) - imag_gain * V(inq);
        drive_q = real_gain * V(inq) + imag_gain * V(ini);

        // fundamental of swing tanh(x / swing) for a sine of this amplitude
        amplitude = sqrt(drive_i * drive_i + drive_q * drive_q);
        fundamental = 0.0;
        for (index = 0; index < points; index = index + 1) begin
            angle = `M_PI_2 * (index + 0.5) / points;
            fundamental = fundamental + swing * tanh(amplitude * cos(angle) / swing) * cos(angle);
        end
        fundamental = 2.0 * fundamental / points;
        if (amplitude > 1e-15)
            ratio = fundamental / amplitude;
        else
            ratio = 1.0;

        V(outi) <+ ratio * drive_i;
        V(outq) <+ ratio * drive_q;
    end
endmodule

module fmfsk_driver_env(ini, inq, outi, outq);
    inout ini, inq, outi, outq;
    electrical ini, inq, outi, outq;

    parameter real supply = 1.2 from (0:inf);
    parameter real delay = 100e-9 from (0:inf);
    parameter real carrier = 455e3 from (0:inf);

    real lag, amplitude, scale;

    analog begin
        // lop - lon is a square of +-supply, delayed by the lag at the carrier
        lag = -atan(`M_TWO_PI * carrier * delay / ln(2.0));
        amplitude = sqrt(V(ini) * V(ini) + V(inq) * V(inq) + 1e-24);
        scale = 4.0 / `M_PI * supply / amplitude;
        V(outi) <+ scale * (cos(lag) * V(ini) - sin(lag) * V(inq));
        V(outq) <+ scale * (cos(lag) * V(inq) + sin(lag) * V(ini));
    end
endmodule

// The loaded tank (L, R and the whole capacitance C across it) driven
// through Cq, as a first-order low-pass of bandwidth f0/2Q about its own
// centre, with the gain j 2 pi f0 Cq R at that centre.
module fmfsk_tank_env(ini, inq, outi, outq);
    inout ini, inq, outi, outq;
    electrical ini, inq, outi, outq;

    parameter real resistance = 57.2e3 from (0:inf);
    parameter real inductance = 1e-3 from (0:inf);
    parameter real capacitance = 122.3e-12 from (0:inf);
    parameter real coupling = 2e-12 from (0:inf);
    parameter real carrier = 455e3 from (0:inf);

    real half_band, centre, detune, drive;

    analog begin
        half_band = 1.0 / (2.0 * resistance * capacitance);
        centre = 1.0 / sqrt(inductance * capacitance);
        detune = (`M_TWO_PI * carrier - centre) / half_band;
        drive = centre * coupling * resistance;
        I(outi) <+ ddt(V(outi)) / half_band + V(outi) - detune * V(outq) + drive * V(inq);
        I(outq) <+ ddt(V(outq)) / half_band + V(outq) + detune * V(outi) - drive * V(ini);
    end
endmodule

// The mean over a carrier period of the commutated detector output, with
// the switch on the phase of the drive and the tank voltage into the
// detector's own tanh.
module fmfsk_detector_env(lopi, lopq, tki, tkq, pdp);
    inout lopi, lopq, tki, tkq, pdp;
    electrical lopi, lopq, tki, tkq, pdp;

    parameter real current = 10e-6 from (0:inf);
    parameter real centre = 0.3 from (0:inf);
    parameter real slope = 3.0 from (0:inf);
    parameter real swing = 0.3 from (0:inf);
    parameter integer points = 64 from [4:inf);

    real drive, in_phase, quadrature, angle, mean, load;
    integer index;

    analog begin
        drive = sqrt(V(lopi) * V(lopi) + V(lopq) * V(lopq) + 1e-24);
        in_phase = (V(tki) * V(lopi) + V(tkq) * V(lopq)) / drive;
        quadrature = (V(tkq) * V(lopi) - V(tki) * V(lopq)) / drive;

        // half period in which the switch conducts, midpoint rule
        mean = 0.0;
        for (index = 0; index < points; index = index + 1) begin
            angle = `M_PI * ((index + 0.5) / points - 0.5);
            mean = mean + swing * tanh(slope * (in_phase * cos(angle) - quadrature * sin(angle)) / swing);
        end
        mean = mean / points;

        load = 2.0 * centre / current;
        I(pdp) <+ (V(pdp) - centre - mean) / load;
    end
endmodule

// Two Butterworth sections of the ceramic filter's half bandwidth, for one
// rail of the envelope.
module fmfsk_if_filter_env(in, out);
    inout in, out;
    electrical in, out;
    electrical rate1, middle, rate2;

    parameter real bandwidth = 15e3 from (0:inf);

    real omega;

    analog begin
        omega = `M_PI * bandwidth;
        I(middle) <+ ddt(V(middle)) / omega - V(rate1);
        I(rate1) <+ ddt(V(rate1)) / omega + V(rate1) / 0.5411961 + V(middle) - V(in);
        I(out) <+ ddt(V(out)) / omega - V(rate2);
        I(rate2) <+ ddt(V(rate2)) / omega + V(rate2) / 1.3065630 + V(out) - V(middle);
    end
endmodule

// Gaussian samples every sample seconds from a counter hash of the seed,
// joined by raised-cosine steps. The waveform is a fixed function of time,
// so a run repeats exactly for a seed whatever steps the simulator takes.
module fmfsk_noise_env(out);
    inout out;
    electrical out;

    parameter integer seed = 1 from [0:65535];
    parameter real sample = 1e-6 from (0:inf);
    parameter real rms = 1e-6 from [0:inf);

    integer count;
    real salt, fraction, left, right, weight;

    // A 32-bit hash (x ^= x >> 16, x *= 0x45d9f3b, twice, then x ^= x >> 16)
    // carried as two 16-bit halves in reals, because integer products
    // overflow.
    analog function real mix;
        input value;
        real value, high, low, product;
        integer round, upper, lower;
        begin
            high = floor(value / 65536.0);
            low = value - 65536.0 * high;
            for (round = 0; round < 2; round = round + 1) begin
                upper = high;
                lower = low;
                low = lower ^ upper;
                product = low * 40763.0;
                high = high * 40763.0 + low * 1117.0 + floor(product / 65536.0);
                high = high - 65536.0 * floor(high / 65536.0);
                low = product - 65536.0 * floor(product / 65536.0);
            end
            upper = high;
            lower = low;
            low = lower ^ upper;
            mix = 65536.0 * high + low;
        end
    endfunction

    analog function real gaussian;
        input index, salt;
        real index, salt, uniform1, uniform2, word;
        begin
            word = salt + 2.0 * index;
            uniform1 = (mix(word - 4294967296.0 * floor(word / 4294967296.0)) + 0.5) / 4294967296.0;
            word = word + 1.0;
            uniform2 = (mix(word - 4294967296.0 * floor(word / 4294967296.0)) + 0.5) / 4294967296.0;
            gaussian = sqrt(-2.0 * ln(uniform1)) * cos(`M_TWO_PI * uniform2);
        end
    endfunction

    analog begin
        salt = mix(mix(seed));
        count = floor($abstime / sample);
        fraction = $abstime / sample - count;
        left = gaussian(count, salt);
        right = gaussian(count + 1, salt);
        weight = 0.5 * (1.0 - cos(`M_PI * fraction));
        V(out) <+ rms * (left + (right - left) * weight);
    end
endmodule
