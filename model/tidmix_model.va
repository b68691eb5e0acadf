// tidmix baseband-equivalent model: gain, compression, fifth order, IM2 with memory and trim, one output pole
`include "constants.vams"
`include "disciplines.vams"

module tidmix_model(xi, xq, out_p, out_n);
    input xi, xq;
    output out_p, out_n;
    electrical xi, xq, out_p, out_n;
    electrical envelope, summed;

    parameter real gain = 1.0;
    parameter real a_c = 1.0 from (0:inf);
    parameter real a5 = 0.0;
    parameter real b2_0 = 0.0;
    parameter real b2_m = 0.0;
    parameter real f_m = 1e6 from (0:inf);
    parameter real f_out = 1e9 from (0:inf);
    parameter integer code = 0 from [-31:31];
    parameter real t_p1 = 0.0;
    parameter real t_p2 = 0.0;
    parameter real t_p4 = 0.0;
    parameter real t_p8 = 0.0;
    parameter real t_p16 = 0.0;
    parameter real t_n1 = 0.0;
    parameter real t_n2 = 0.0;
    parameter real t_n4 = 0.0;
    parameter real t_n8 = 0.0;
    parameter real t_n16 = 0.0;

    // Each output is driven with half the differential voltage through 1 ohm, so a 10 kohm
    // bench load on each side costs 0.001 dB.
    localparam real r_out = 1.0;

    real power, trim, wanted, fifth;
    integer size;

    analog begin
        power = V(xi) * V(xi) + V(xq) * V(xq);
        wanted = gain * V(xi) * (1.0 - power / (a_c * a_c));
        fifth = a5 * power * power * V(xi);

        // trim injection
        size = (code < 0) ? -code : code;
        if (code > 0)
            trim = t_p1 * (size % 2) + t_p2 * ((size / 2) % 2) + t_p4 * ((size / 4) % 2)
                 + t_p8 * ((size / 8) % 2) + t_p16 * ((size / 16) % 2);
        else if (code < 0)
            trim = t_n1 * (size % 2) + t_n2 * ((size / 2) % 2) + t_n4 * ((size / 4) % 2)
                 + t_n8 * ((size / 8) % 2) + t_n16 * ((size / 16) % 2);
        else
            trim = 0.0;

        // memory low-pass on |x|^2
        I(envelope) <+ V(envelope) - power;
        I(envelope) <+ ddt(V(envelope)) / (`M_TWO_PI * f_m);

        // output pole
        I(summed) <+ V(summed) - (wanted + fifth + (b2_0 + trim) * power + b2_m * V(envelope));
        I(summed) <+ ddt(V(summed)) / (`M_TWO_PI * f_out);

        // symmetric drive about ground
        I(out_p) <+ (V(out_p) - 0.5 * V(summed)) / r_out;
        I(out_n) <+ (V(out_n) + 0.5 * V(summed)) / r_out;
    end
endmodule
