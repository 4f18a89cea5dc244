`include "disciplines.vams"
`include "constants.vams"

module fmfsk_gain_cell_va(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical extracted, pole;

    parameter real gain = 15.0 from (0:inf);
    parameter real pole_hz = 7.5e6 from (0:inf);
    parameter real corner_hz = 4e3 from (0:inf);
    parameter real swing = 0.5 from (0:inf);
    parameter real level = 0.7;

    real drive, limited;

    analog begin
        drive = V(inp, inn);

        // offset extractor
        I(extracted) <+ V(extracted) - drive;
        I(extracted) <+ ddt(V(extracted)) / (`M_TWO_PI * corner_hz);

        // limiting gain and output pole
        limited = swing * tanh(gain * (drive - V(extracted)) / swing);
        I(pole) <+ V(pole) - limited;
        I(pole) <+ ddt(V(pole)) / (`M_TWO_PI * pole_hz);

        V(outp) <+ level + 0.5 * V(pole);
        V(outn) <+ level - 0.5 * V(pole);
    end
endmodule

module fmfsk_driver_va(inp, inn, lop, lon);
    inout inp, inn, lop, lon;
    electrical inp, inn, lop, lon;
    electrical lag;

    parameter real supply = 1.2 from (0:inf);
    parameter real delay = 100e-9 from (0:inf);
    parameter real knee = 5e-3 from (0:inf);
    parameter real sharpness = 20.0 from (1:inf);

    real state;

    analog begin
        // a first-order lag crosses its midpoint ln 2 time constants after a step
        I(lag) <+ V(lag) - tanh(V(inp, inn) / knee);
        I(lag) <+ ddt(V(lag)) * delay / ln(2.0);

        state = tanh(sharpness * V(lag));
        V(lop) <+ 0.5 * supply * (1.0 + state);
        V(lon) <+ 0.5 * supply * (1.0 - state);
    end
endmodule

module fmfsk_detector_va(lop, lon, tkp, tkn, pdp);
    inout lop, lon, tkp, tkn, pdp;
    electrical lop, lon, tkp, tkn, pdp;

    parameter real supply = 1.2 from (0:inf);
    parameter real current = 10e-6 from (0:inf);
    parameter real centre = 0.3 from (0:inf);
    parameter real slope = 3.0 from (0:inf);
    parameter real swing = 0.3 from (0:inf);

    real commutate, load;

    analog begin
        // the top switch follows lop, which swings rail to rail
        commutate = tanh(20.0 * V(lop, lon) / supply);
        load = 2.0 * centre / current;
        I(pdp) <+ (V(pdp) - centre - commutate * swing * tanh(slope * V(tkp, tkn) / swing)) / load;
    end
endmodule

module fmfsk_filter_va(in, out);
    inout in, out;
    electrical in, out;
    electrical lowpass;

    parameter real resistance = 1e6 from (0:inf);
    parameter real capacitance = 19e-12 from (0:inf);
    parameter real gain = 0.93 from (0:inf);
    parameter real offset = 0.0;

    analog begin
        I(in, lowpass) <+ V(in, lowpass) / resistance;
        I(lowpass) <+ capacitance * ddt(V(lowpass));
        V(out) <+ offset + gain * V(lowpass);
    end
endmodule
