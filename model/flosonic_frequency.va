`include "disciplines.vams"
`include "constants.vams"

// freq carries the frequency in MHz as a voltage, for the supply at vdd and the simulator's temperature
module flosonic_frequency(vdd, freq);
  inout vdd, freq;
  electrical vdd, freq;

  // resonator, Butterworth-Van Dyke
  parameter real c0 = 8e-12;
  parameter real lm = 1.031916276632e-06;
  parameter real cm = 1.505300888302e-13;
  parameter real rm = 0.8875412697225;
  parameter real tc1 = 148e-6;
  parameter real tc2 = 1.6428e-8;
  parameter real tnom = 25;

  // sustaining circuit across the resonator, Y_pass = gl + j w cl and Gm at phase phi
  parameter real vnom = 1.2;
  parameter real cl = 0.3e-12;
  parameter real cl_t = 0, cl_tt = 0, cl_ttt = 0, cl_v = 0, cl_vv = 0, cl_tv = 0;
  parameter real gl = 100e-6;
  parameter real gl_t = 0, gl_tt = 0, gl_ttt = 0, gl_v = 0, gl_vv = 0, gl_tv = 0;
  parameter real phi = 0;
  parameter real phi_t = 0, phi_tt = 0, phi_ttt = 0, phi_v = 0, phi_vv = 0, phi_tv = 0;

  real dt, dv, c, g, p, lmt, k, x, w;
  integer i;

  analog begin
    dt = $temperature - `P_CELSIUS0 - tnom;
    dv = V(vdd) - vnom;
    c = cl + dt * (cl_t + dt * (cl_tt + dt * cl_ttt)) + dv * (cl_v + dv * cl_vv + dt * cl_tv);
    g = gl + dt * (gl_t + dt * (gl_tt + dt * gl_ttt)) + dv * (gl_v + dv * gl_vv + dt * gl_tv);
    p = phi + dt * (phi_t + dt * (phi_tt + dt * phi_ttt)) + dv * (phi_v + dv * phi_vv + dt * phi_tv);
    lmt = lm * (1 + tc1 * dt + tc2 * dt * dt);

    // start at the loaded parallel resonance
    w = sqrt((1 + cm / (c0 + c)) / (lmt * cm));

    // zero phase, Im[(Y_pass + Y_res) exp(-j phi)] = 0, is solved for the motional reactance x and then
    // for w from lm w^2 - x w - 1/cm = 0. Each pass shrinks the error about a hundredfold.
    for (i = 0; i < 4; i = i + 1) begin
      k = w * (c0 + c) * cos(p) - g * sin(p);
      x = (cos(p) + sqrt(cos(p) * cos(p) - 4 * k * (k * rm * rm - rm * sin(p)))) / (2 * k);
      w = (x + sqrt(x * x + 4 * lmt / cm)) / (2 * lmt);
    end

    V(freq) <+ w / (2 * `M_PI) / 1e6;
  end
endmodule
