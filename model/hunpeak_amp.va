// hunpeak behavioural model

`include "constants.vams"
`include "disciplines.vams"

module hunpeak_amp(inp, inn, outp, outn, cm);
    inout inp, inn, outp, outn, cm;
    electrical inp, inn, outp, outn, cm;
    electrical first, peaked;

    parameter real gain = 5.0 from (0:inf);
    parameter real f_p1 = 1.5e9 from (0:inf);
    parameter real f_p2 = 3.0e9 from (0:inf);
    parameter real f_z = 2.0e9 from (0:inf);
    parameter real vsat = 0.4 from (0:inf);
    parameter real rin = 1e9 from (0:inf);
    parameter real rout = 1.0 from (0:inf);

    real w_p1, w_p2, w_z, linear, vout;

    analog begin
        w_p1 = `M_TWO_PI * f_p1;
        w_p2 = `M_TWO_PI * f_p2;
        w_z = `M_TWO_PI * f_z;

        // first pole: first + ddt(first) / w_p1 = gain * vin
        I(first) <+ V(first) + ddt(V(first)) / w_p1 - gain * V(inp, inn);

        // second pole and the peaking zero: peaked + ddt(peaked) / w_p2 = first + ddt(first) / w_z
        I(peaked) <+ V(peaked) + ddt(V(peaked)) / w_p2 - V(first) - ddt(V(first)) / w_z;

        // output swing limit
        linear = V(peaked);
        vout = vsat * tanh(linear / vsat);

        I(inp, inn) <+ V(inp, inn) / rin;
        I(outp, cm) <+ (V(outp, cm) - 0.5 * vout) / rout;
        I(outn, cm) <+ (V(outn, cm) + 0.5 * vout) / rout;
    end
endmodule
