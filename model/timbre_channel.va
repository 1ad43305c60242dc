//------------------------------------------------------------------------------
// timbre_channel.va  behavioural model of the differential channel
//------------------------------------------------------------------------------
// Each section is an internal node held by a unit conductance to ground, so
// its contribution reads as the section's equation with every term moved to
// one side. The white and 1/f sources sit in series with the input, so .noise
// referred to the input gives them directly. The high-pass section carries
// the pseudo-resistors' noise: flat at the output below f_hp, it is
// s_hp * (f_hp / f)^2 referred to the input.

`include "constants.vams"
`include "disciplines.vams"

module timbre_channel(INP, INN, VCM, OUTP, OUTN);
    inout INP, INN, VCM, OUTP, OUTN;
    electrical INP, INN, VCM, OUTP, OUTN;
    electrical vin, vlow, vlp1, vlp2;

    parameter real gain      = 100.0 from (0:inf);    // midband, V/V
    parameter real f_hp      = 0.01  from (0:inf);    // Hz
    parameter real f_lp1     = 30e3  from (0:inf);    // Hz
    parameter real f_lp2     = 1e6   from (0:inf);    // Hz
    parameter real s_white   = 4e-16 from [0:inf);    // V^2/Hz at the input
    parameter real k_flicker = 1e-14 from [0:inf);    // V^2, S(f) = k_flicker / f
    parameter real s_hp      = 0.0   from [0:inf);    // V^2/Hz, high-pass section

    real tau_hp, tau_lp1, tau_lp2;

    analog begin
        tau_hp  = 1.0 / (`M_TWO_PI * f_hp);
        tau_lp1 = 1.0 / (`M_TWO_PI * f_lp1);
        tau_lp2 = 1.0 / (`M_TWO_PI * f_lp2);

        // input difference and input noise
        I(vin) <+ V(vin) - V(INP, INN);
        I(vin) <+ white_noise(s_white, "white");
        I(vin) <+ flicker_noise(k_flicker, 1.0, "flicker");

        // high-pass: the input less its own low-pass part
        I(vlow) <+ V(vlow) - V(vin) + ddt(tau_hp * V(vlow));
        I(vlow) <+ white_noise(s_hp, "highpass");

        // two low-pass poles
        I(vlp1) <+ V(vlp1) - (V(vin) - V(vlow)) + ddt(tau_lp1 * V(vlp1));
        I(vlp2) <+ V(vlp2) - V(vlp1) + ddt(tau_lp2 * V(vlp2));

        // outputs split about VCM, inverting as the capacitive feedback is
        V(OUTP, VCM) <+ -0.5 * gain * V(vlp2);
        V(OUTN, VCM) <+  0.5 * gain * V(vlp2);
    end
endmodule
