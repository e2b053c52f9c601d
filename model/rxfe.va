// rxfe channel at baseband: gain, third- and fifth-order terms, TIA pole and output offset
`include "disciplines.vams"
`include "constants.vams"

module rxfe(rf, lo, outp, outn);
  inout rf, lo, outp, outn;
  electrical rf, lo, outp, outn, mix, ifout;

  // port match
  parameter real rin = 50.0 from (0:inf);

  // conversion gain, matched port to differential output, at low IF
  parameter real gain = 20.0 from (0:inf);

  // third- and fifth-order terms of the RF path, per square and fourth-power volt at the port
  parameter real c3 = 0.0;
  parameter real c5 = 0.0;

  // TIA closed-loop pole
  parameter real fpole = 60e6 from (0:inf);

  // differential output offset
  parameter real offset = 0.0;

  real x, y;

  analog begin
    I(rf) <+ V(rf)/rin;

    // compression ahead of the mixer, so the odd-order products land in band
    x = V(rf);
    y = x + c3*x*x*x + c5*x*x*x*x*x;

    // mixing with a unit cosine LO, which leaves the IF at unit amplitude
    V(mix) <+ 2.0*y*V(lo);

    // TIA pole as a unit-resistance RC
    I(ifout) <+ V(ifout) - V(mix);
    I(ifout) <+ ddt(V(ifout))/(`M_TWO_PI*fpole);

    V(outp) <+ 0.5*(gain*V(ifout) + offset);
    V(outn) <+ -0.5*(gain*V(ifout) + offset);
  end
endmodule
