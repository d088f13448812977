// rungyro VCO, behavioural: a two-state limit cycle fitted to the transistor VCO at one corner

`include "constants.vams"
`include "disciplines.vams"

module rungyro_vco(vdd, vss, en, outp, outn, vcp, vcn, band0, band1, band2, band3,
                   trim0, trim1, trim2, trim3, trim4, ib_vco);
inout vdd, vss, en, outp, outn, vcp, vcn, band0, band1, band2, band3;
inout trim0, trim1, trim2, trim3, trim4, ib_vco;
electrical vdd, vss, en, outp, outn, vcp, vcn, band0, band1, band2, band3;
electrical trim0, trim1, trim2, trim3, trim4, ib_vco;
electrical xs, ys;

// Each band b, fitted at its calibrated trim qc_b:
//   f = fc_b + kv_b v + kc_b v^2 + fq_b (q - qc_b), with v = vcp - vcn (Hz, V)
//   growth rate gr_b (1/s) at q = 31, falling linearly with the trim to zero at qz_b
//   steady differential amplitude ac_b at qc_b and am_b at q = 31 (V, peak)
// The defaults are the plan's geometric bands, 5 GHz in band 8.
parameter real fc_0 = 3.044e+09, kv_0 = 1.765e+09, kc_0 = 0, fq_0 = 0, qc_0 = 13, qz_0 = 10.5, gr_0 = 1e9, ac_0 = 0.075, am_0 = 0.1;
parameter real fc_1 = 3.239e+09, kv_1 = 1.878e+09, kc_1 = 0, fq_1 = 0, qc_1 = 13, qz_1 = 10.5, gr_1 = 1e9, ac_1 = 0.075, am_1 = 0.1;
parameter real fc_2 = 3.446e+09, kv_2 = 1.999e+09, kc_2 = 0, fq_2 = 0, qc_2 = 13, qz_2 = 10.5, gr_2 = 1e9, ac_2 = 0.075, am_2 = 0.1;
parameter real fc_3 = 3.667e+09, kv_3 = 2.127e+09, kc_3 = 0, fq_3 = 0, qc_3 = 13, qz_3 = 10.5, gr_3 = 1e9, ac_3 = 0.075, am_3 = 0.1;
parameter real fc_4 = 3.901e+09, kv_4 = 2.263e+09, kc_4 = 0, fq_4 = 0, qc_4 = 13, qz_4 = 10.5, gr_4 = 1e9, ac_4 = 0.075, am_4 = 0.1;
parameter real fc_5 = 4.151e+09, kv_5 = 2.408e+09, kc_5 = 0, fq_5 = 0, qc_5 = 13, qz_5 = 10.5, gr_5 = 1e9, ac_5 = 0.075, am_5 = 0.1;
parameter real fc_6 = 4.417e+09, kv_6 = 2.562e+09, kc_6 = 0, fq_6 = 0, qc_6 = 13, qz_6 = 10.5, gr_6 = 1e9, ac_6 = 0.075, am_6 = 0.1;
parameter real fc_7 = 4.699e+09, kv_7 = 2.726e+09, kc_7 = 0, fq_7 = 0, qc_7 = 13, qz_7 = 10.5, gr_7 = 1e9, ac_7 = 0.075, am_7 = 0.1;
parameter real fc_8 = 5e+09, kv_8 = 2.9e+09, kc_8 = 0, fq_8 = 0, qc_8 = 13, qz_8 = 10.5, gr_8 = 1e9, ac_8 = 0.075, am_8 = 0.1;
parameter real fc_9 = 5.32e+09, kv_9 = 3.086e+09, kc_9 = 0, fq_9 = 0, qc_9 = 13, qz_9 = 10.5, gr_9 = 1e9, ac_9 = 0.075, am_9 = 0.1;
parameter real fc_10 = 5.66e+09, kv_10 = 3.283e+09, kc_10 = 0, fq_10 = 0, qc_10 = 13, qz_10 = 10.5, gr_10 = 1e9, ac_10 = 0.075, am_10 = 0.1;
parameter real fc_11 = 6.023e+09, kv_11 = 3.493e+09, kc_11 = 0, fq_11 = 0, qc_11 = 13, qz_11 = 10.5, gr_11 = 1e9, ac_11 = 0.075, am_11 = 0.1;
parameter real fc_12 = 6.408e+09, kv_12 = 3.717e+09, kc_12 = 0, fq_12 = 0, qc_12 = 13, qz_12 = 10.5, gr_12 = 1e9, ac_12 = 0.075, am_12 = 0.1;
parameter real fc_13 = 6.818e+09, kv_13 = 3.955e+09, kc_13 = 0, fq_13 = 0, qc_13 = 13, qz_13 = 10.5, gr_13 = 1e9, ac_13 = 0.075, am_13 = 0.1;
parameter real fc_14 = 7.255e+09, kv_14 = 4.208e+09, kc_14 = 0, fq_14 = 0, qc_14 = 13, qz_14 = 10.5, gr_14 = 1e9, ac_14 = 0.075, am_14 = 0.1;
parameter real fc_15 = 7.719e+09, kv_15 = 4.477e+09, kc_15 = 0, fq_15 = 0, qc_15 = 13, qz_15 = 10.5, gr_15 = 1e9, ac_15 = 0.075, am_15 = 0.1;

parameter real cm = 0.42 from (0:inf);          // output common mode (V)
parameter real rout = 50 from (0:inf);          // output resistance of each side (ohm)
parameter real kick = 1e-4 from [0:inf);        // state step on a rising en (V)
parameter real decay = 5e9 from (0:inf);        // decay rate with en low (1/s)
parameter real fmin = 1e8 from (0:inf);         // floor of the fitted frequency (Hz)
parameter real isup = 0 from [0:inf);           // supply current while enabled (A)
parameter real tstep = 0 from [0:inf);          // the deck's largest time step, for the prewarp (s)

real half, v, f, w, q, g, a, m, r2, on;
real fc, kv, kc, fq, qc, qz, gr, ac, am;
integer band;

analog begin
  // codes and enable, read against half the supply
  half = 0.5 * V(vdd, vss);
  band = (V(band0, vss) > half) + 2 * (V(band1, vss) > half) + 4 * (V(band2, vss) > half)
         + 8 * (V(band3, vss) > half);
  q = (V(trim0, vss) > half) + 2 * (V(trim1, vss) > half) + 4 * (V(trim2, vss) > half)
      + 8 * (V(trim3, vss) > half) + 16 * (V(trim4, vss) > half);
  on = V(en, vss) > half;

  case (band)
      0: begin fc = fc_0; kv = kv_0; kc = kc_0; fq = fq_0; qc = qc_0; qz = qz_0; gr = gr_0; ac = ac_0; am = am_0; end
      1: begin fc = fc_1; kv = kv_1; kc = kc_1; fq = fq_1; qc = qc_1; qz = qz_1; gr = gr_1; ac = ac_1; am = am_1; end
      2: begin fc = fc_2; kv = kv_2; kc = kc_2; fq = fq_2; qc = qc_2; qz = qz_2; gr = gr_2; ac = ac_2; am = am_2; end
      3: begin fc = fc_3; kv = kv_3; kc = kc_3; fq = fq_3; qc = qc_3; qz = qz_3; gr = gr_3; ac = ac_3; am = am_3; end
      4: begin fc = fc_4; kv = kv_4; kc = kc_4; fq = fq_4; qc = qc_4; qz = qz_4; gr = gr_4; ac = ac_4; am = am_4; end
      5: begin fc = fc_5; kv = kv_5; kc = kc_5; fq = fq_5; qc = qc_5; qz = qz_5; gr = gr_5; ac = ac_5; am = am_5; end
      6: begin fc = fc_6; kv = kv_6; kc = kc_6; fq = fq_6; qc = qc_6; qz = qz_6; gr = gr_6; ac = ac_6; am = am_6; end
      7: begin fc = fc_7; kv = kv_7; kc = kc_7; fq = fq_7; qc = qc_7; qz = qz_7; gr = gr_7; ac = ac_7; am = am_7; end
      8: begin fc = fc_8; kv = kv_8; kc = kc_8; fq = fq_8; qc = qc_8; qz = qz_8; gr = gr_8; ac = ac_8; am = am_8; end
      9: begin fc = fc_9; kv = kv_9; kc = kc_9; fq = fq_9; qc = qc_9; qz = qz_9; gr = gr_9; ac = ac_9; am = am_9; end
      10: begin fc = fc_10; kv = kv_10; kc = kc_10; fq = fq_10; qc = qc_10; qz = qz_10; gr = gr_10; ac = ac_10; am = am_10; end
      11: begin fc = fc_11; kv = kv_11; kc = kc_11; fq = fq_11; qc = qc_11; qz = qz_11; gr = gr_11; ac = ac_11; am = am_11; end
      12: begin fc = fc_12; kv = kv_12; kc = kc_12; fq = fq_12; qc = qc_12; qz = qz_12; gr = gr_12; ac = ac_12; am = am_12; end
      13: begin fc = fc_13; kv = kv_13; kc = kc_13; fq = fq_13; qc = qc_13; qz = qz_13; gr = gr_13; ac = ac_13; am = am_13; end
      14: begin fc = fc_14; kv = kv_14; kc = kc_14; fq = fq_14; qc = qc_14; qz = qz_14; gr = gr_14; ac = ac_14; am = am_14; end
      15: begin fc = fc_15; kv = kv_15; kc = kc_15; fq = fq_15; qc = qc_15; qz = qz_15; gr = gr_15; ac = ac_15; am = am_15; end
  endcase

  // frequency
  v = V(vcp, vcn);
  f = fc + kv * v + kc * v * v + fq * (q - qc);
  if (f < fmin)
    f = fmin;
  w = `M_TWO_PI * f;

  // Trapezoidal integration of the loop at a fixed step h runs slow by about
  // (w h)^2 / 12, 1e-4 at 5 GHz and 1 ps, so w is prewarped for the deck's step.
  if (tstep > 0)
    w = 2 / tstep * tan(w * tstep / 2);

  // growth and steady amplitude against the trim
  g = gr * (q - qz) / max(31 - qz, 0.5);
  if (q >= qc && qc < 31)
    a = ac + (am - ac) * (q - qc) / (31 - qc);
  else if (q > qz && qc > qz)
    a = ac * sqrt((q - qz) / (qc - qz));
  else
    a = ac;
  if (!on)
    g = -decay;

  // Two-state limit cycle: the radius settles at a while g > 0. Below the zero
  // the compression at qc carries on, so a large swing decays faster than a small one.
  r2 = V(xs) * V(xs) + V(ys) * V(ys);
  if (g > 0)
    m = g * (1 - r2 / (a * a));
  else if (qc > qz)
    m = g - gr * (qc - qz) / max(31 - qz, 0.5) * r2 / (ac * ac);
  else
    m = g;
  I(xs) <+ 1e-12 * (ddt(V(xs)) - m * V(xs) + w * V(ys))
           - 1e-12 * kick * ddt(V(en, vss)) / max(V(vdd, vss), 0.1);
  I(ys) <+ 1e-12 * (ddt(V(ys)) - w * V(xs) - m * V(ys));

  // outputs, supply and bias input
  I(outp, vss) <+ (V(outp, vss) - cm - 0.5 * V(xs)) / rout;
  I(outn, vss) <+ (V(outn, vss) - cm + 0.5 * V(xs)) / rout;
  I(vdd, vss) <+ isup * on;
  I(ib_vco, vss) <+ 1e-9 * V(ib_vco, vss);
end

endmodule
