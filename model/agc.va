// bondedphase-agc behavioural model

// Equation numbers are those of "AM suppression with low AM-PM conversion with the aid of a
// variable-gain amplifier" (Klumperink et al., IEEE JSSC 1996), Sections III to V.

`include "constants.vams"
`include "disciplines.vams"

// Variable-gain amplifier: cross-coupled quad into Ro || Cout
module agc_vga(inp, inn, vcp, vcn, outp, outn);
  inout inp, inn, vcp, vcn, outp, outn;
  electrical inp, inn, vcp, vcn, outp, outn;

  parameter real rin = 1e6 from (0:inf);        // differential input resistance, ohm
  parameter real cin = 0 from [0:inf);          // differential input capacitance, F
  parameter real alpha_m = 30 from (0:inf);     // gain per volt of Vc below the output pole, 1/V
  parameter real a2 = 0;                        // gain law bend, 1/V^2
  parameter real a4 = 0;                        // gain law bend, 1/V^4
  parameter real ro = 20e3 from (0:inf);        // differential output resistance, ohm
  parameter real cout = 150e-15 from [0:inf);   // differential output capacitance, F
  parameter real dc0 = 0;                       // drain-gate inequality, mismatch, F
  parameter real dc2 = 0;                       // drain-gate inequality against Vc, F/V^2
  parameter real dc4 = 0;                       // F/V^4
  parameter real k3 = 0;                        // third-order term g3/gm, 1/V^2

  real vin, vc, gain, dcgd, isig;

  analog begin
    vin = V(inp, inn);
    vc = V(vcp, vcn);

    // input loading
    // The fit leaves cin at 0: with the 200 ohm source it is a pole near 1 GHz that moves no
    // figure, and it rings in a run of 16 steps a carrier cycle.
    I(inp, inn) <+ vin / rin + ddt(cin * vin);

    // gain and drain-gate inequality
    gain = alpha_m * vc * (1 + a2 * vc * vc + a4 * vc * vc * vc * vc);   // eq. (5)
    dcgd = dc0 + dc2 * vc * vc + dc4 * vc * vc * vc * vc;                // Section IV-A

    // output current, gm1 - gm2 = gain / ro
    // The dCgd feedthrough puts the zero at (gm1 - gm2) / (2 pi dCgd).
    isig = gain / ro * (vin + k3 * vin * vin * vin)                      // eq. (8)
         - ddt(dcgd * vin);                                              // eq. (6)

    // output pole, half of Ro || Cout on each side
    I(outp) <+ 2 * V(outp) / ro + ddt(2 * cout * V(outp)) - isig;
    I(outn) <+ 2 * V(outn) / ro + ddt(2 * cout * V(outn)) + isig;
  end
endmodule

// Control path: squarer, current-mode RC filter, inverse square root
module agc_control(inp, inn, vcp, vcn);
  inout inp, inn, vcp, vcn;
  electrical inp, inn, vcp, vcn;
  electrical flt;

  parameter real beta_sq = 1e-3 from (0:inf);   // squarer conversion factor, A/V^2
  parameter real k4 = 0;                        // squarer compression, 1/V^2
  parameter real fc = 190e3 from (0:inf);       // filter corner, Hz
  parameter real ires = 0;                      // pedestal residual after the subtraction, A
  parameter real vc1 = 0.1 from (0:inf);        // Vc at if1, V
  parameter real if1 = 1e-6 from (0:inf);       // filtered current at vc1, A
  parameter real n0 = 0.5 from (0:inf);         // exponent at if1
  parameter real n1 = 0;                        // exponent slope, per neper of IF
  parameter real vc_max = 0.35 from (0:inf);    // Vc with no signal, V
  parameter real sharp = 16 from [2:inf);       // knee of the ceiling
  parameter real if_min = 1e-12 from (0:inf);   // floor of IF in the law, A

  // filter state: 1 V across rf per microampere
  localparam real rf = 1e6;

  real vd, isq, iflt, lnif, vlaw, vc;

  analog begin
    vd = V(inp, inn);

    // squarer, with its compression at large input
    isq = 0.25 * beta_sq * vd * vd                                       // eq. (13), (16)
        * (1 - k4 * vd * vd);

    // current-mode RC filter, first order at fc
    I(flt) <+ V(flt) / rf + ddt(V(flt) / (`M_TWO_PI * fc * rf)) - isq;
    iflt = V(flt) / rf + ires;

    // inverse square root, vc1 sqrt(if1) = Rc Ir^(3/2) with n0 = 1/2 and n1 = 0
    // The MOS loop and the filter's output mirror move the exponent with IF.
    lnif = ln(max(iflt, if_min) / if1);
    vlaw = vc1 * exp(-(n0 + n1 * lnif) * lnif);                          // eq. (14), (17), (18)

    // ceiling at the top of the gain range
    vc = pow(pow(vlaw, -sharp) + pow(vc_max, -sharp), -1 / sharp);

    V(vcp) <+ 0.5 * vc;
    V(vcn) <+ -0.5 * vc;
  end
endmodule

// Slicer: tanh limiter into the gate load
module agc_slicer(inp, inn, out);
  inout inp, inn, out;
  electrical inp, inn, out;

  parameter real gain = 100;                    // gain at the crossing, signed
  parameter real vmid = 0.9;                    // output at the crossing, V
  parameter real vsw = 0.9 from (0:inf);        // half the output swing, V
  parameter real voff = 0;                      // input offset, V

  analog begin
    V(out) <+ vmid + vsw * tanh(gain * (V(inp, inn) - voff) / vsw);
  end
endmodule
