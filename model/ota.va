// Fully differential transconductor for the MEISA-BAND model section.

`include "disciplines.vams"

module ota_model(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical x;

    parameter real gm = 3.27e-6 from (0:inf);   // output current per volt of input, each side
    parameter real rout = 0.4e9 from (0:inf);   // differential output resistance
    parameter real cout = 0 from [0:inf);       // each output to ground
    parameter real cin = 0 from [0:inf);        // each input to ground
    parameter real tlead = 0 from [0:inf);      // zero of Gm, for a leading excess phase
    parameter real tlag = 0 from [0:inf);       // pole of Gm, for a lagging excess phase
    parameter real kcm = 0;                     // relative change of gm per volt of input CM
    parameter real gcm = 1e-6 from (0:inf);     // CM conductance of each output
    parameter real voff = 0;                    // output CM offset of the CMFB from vcm

    real gmx, vocm;

    analog begin
        // the string's gate drive is set against vcm, so Gm follows the sources and with them
        // the input CM (about -0.3% per mV)
        gmx = gm * (1 + kcm * ((V(inp) + V(inn)) / 2 - V(vcm)));
        vocm = (V(outp) + V(outn)) / 2;

        // EXCESS PHASE
        // x carries the input difference through one zero and one pole, so the phase of Gm
        // at w is atan(w tlead) - atan(w tlag); below 1 deg its magnitude stays within 2e-4 of gm
        I(x) <+ V(x) + tlag * ddt(V(x)) - V(inp, inn) - tlead * ddt(V(inp, inn));

        // TRANSCONDUCTANCE
        I(outp) <+ -gmx * V(x);
        I(outn) <+ gmx * V(x);
        I(outp, outn) <+ V(outp, outn) / rout;

        // COMMON MODE
        // the CMFB as a conductance to its own level, which sets V1 and V2 a few mV off vcm
        // where OTAs share a node
        I(outp) <+ gcm * (vocm - V(vcm) - voff);
        I(outn) <+ gcm * (vocm - V(vcm) - voff);

        // CAPACITANCE
        I(outp) <+ cout * ddt(V(outp));
        I(outn) <+ cout * ddt(V(outn));
        I(inp) <+ cin * ddt(V(inp));
        I(inn) <+ cin * ddt(V(inn));
    end
endmodule
