// Real-number model of the track-and-hold: switch Volterra kernels, one-pole-plus-slew hold, trim and calibration.
`timescale 1ns/1ps
module gaybo_th_model #(
    // SWITCH, per side: g(v) = G0 + G1 v + G2 v^2 = k (beta1 Vdd - Vth0 - (beta2 + beta3) v + beta4 v^2)
    parameter real G0P = 25.0e-3,  // on-conductance at the input common mode, S
    parameter real G1P = 0.0,      // -k (beta2 + beta3), S/V
    parameter real G2P = 0.0,      // k beta4, S/V^2
    parameter real G0N = 25.0e-3,
    parameter real G1N = 0.0,
    parameter real G2N = 0.0,
    parameter real G3P = 0.0,      // -k beta5, S/V^3 (kernel analysis only)
    parameter real G3N = 0.0,
    parameter real K   = 20.0e-3,  // mu Cox W/L of the main switch, A/V^2
    parameter real RS  = 200.0,    // source resistance in series with each switch, ohm
    parameter real CL  = 2.1e-12,  // sampling capacitance seen from B, F
    parameter real VCM_IN = 0.9,   // input common mode, the kernels' origin
    parameter real CCH = 13.0e-15, // channel charge per volt of overdrive, W L Cox, F
    parameter real CGD = 5.0e-15,  // gate-drain overlap, F
    // SAMPLING INSTANT: S2 opens DT0 after ph1 falls, earlier by DT2 per V/ns of input slope
    parameter real DT0 = 0.0,      // ns
    parameter real DT2 = 0.0,      // ns per V/ns
    // S1 PEDESTAL, per side: B's step as S1 opens onto a load alone, against the input level,
    // p(v) = PS0 + PS1 v + PS2 v^2 + PS3 v^3, taken with CBS on B of which CLS is the load
    parameter real PS0P = 0.0, PS1P = 0.0, PS2P = 0.0, PS3P = 0.0,  // V, V/V, V/V^2, V/V^3
    parameter real PS0N = 0.0, PS1N = 0.0, PS2N = 0.0, PS3N = 0.0,
    parameter real CBS = 2.02e-12, // F
    parameter real CLS = 2.0e-12,  // F
    // TOP-PLATE PEDESTAL, per side: the held error of T's charge step as S2 opens, the pair
    // driving B, through an ideal flip-around stage; the curve below is the hold stage's own
    parameter real PT0P = 0.0, PT1P = 0.0, PT2P = 0.0, PT3P = 0.0,
    parameter real PT0N = 0.0, PT1N = 0.0, PT2N = 0.0, PT3N = 0.0,
    // HOLD STAGE: closed-loop static curve, held error e(vs) = E0 + E1 vs + ... + E5 vs^5 at code 32
    parameter real BETA = 0.72,    // Cs / (Cs + Cin), flip-around feedback factor
    parameter real E0 = 0.0,
    parameter real E1 = 4.0e-4,
    parameter real E2 = 0.0,
    parameter real E3 = 0.0,
    parameter real E4 = 0.0,
    parameter real E5 = 0.0,
    parameter real TAU  = 2.5,     // closed-loop time constant in hold, ns
    parameter real SLEW = 0.05,    // differential slew rate, V/ns
    parameter real VOCM = 0.9,     // output common mode, V
    // CALIBRATION: open loop, inputs shorted
    parameter real A1   = 2.9e-4,  // 1 / open-loop gain
    parameter real VOS  = 0.0,     // OTA input-referred offset at code 32, V
    parameter real LSB  = 0.77e-3, // trim step, input-referred, V
    parameter real GBW  = 65.0e6,  // open-loop unity-gain frequency with the calibration load, Hz
    parameter real VCLIP = 1.5,    // differential output limit, V
    parameter real CMP_OS = 0.0,   // comparator offset, V
    parameter real CMP_NOISE = 0.0,// comparator input noise, V rms
    parameter int  SEED = 1,
    parameter real DT = 0.01       // integration step, ns
) (
    input  real        vinp,       // at the pins, V
    input  real        vinn,
    input  logic       ph1,        // track
    input  logic       ph2,        // hold
    input  logic       cal,        // S1, S3 open; S2, S2x closed
    input  logic       ota_rst,    // outputs shorted
    input  logic       cmp_en,     // comparator fires in ph2
    input  logic [5:0] trim,       // offset binary, 32 = no trim
    output real        outp,
    output real        outn,
    output logic       cmp         // 1 = outp above outn
);
  // A bench may overwrite these to sweep the plant, or to take the switch alone onto another
  // load (cb: B's capacitance in track; c_load: the load of the switch alone).
  real vos = VOS;
  real cmp_noise = CMP_NOISE;
  int  seed = SEED;
  real cb = CL;
  real c_load = CLS;
  real s1_pedestal = 1.0;

  // EFFECTIVE SWITCH WITH ITS SOURCE RESISTANCE
  // Seen from the source, Rs in series with g(v) is G(v) = 1/(Rs + 1/g(v)); to second order
  // G0 = g0/(1 + Rs g0), G1 = g1/(1 + Rs g0)^2, G2 = g2/(1 + Rs g0)^2 - Rs g1^2/(1 + Rs g0)^3,
  // and the square-law term k/2 Vds^2 becomes k/(1 + Rs g0)^3 / 2 of the whole drop.
  function automatic real geff0(real g0);         return g0 / (1.0 + RS * g0); endfunction
  function automatic real geff1(real g0, real g1); return g1 / ((1.0 + RS * g0) ** 2); endfunction
  function automatic real geff2(real g0, real g1, real g2);
    return g2 / ((1.0 + RS * g0) ** 2) - RS * g1 * g1 / ((1.0 + RS * g0) ** 3);
  endfunction
  function automatic real keff(real g0);           return K / ((1.0 + RS * g0) ** 3); endfunction

  // TRACK: Volterra kernels in the time domain, eq. (13); v is the input about VCM_IN
  // side 0 is S1+, side 1 is S1-
  real v1[2] = '{0.0, 0.0};  // V1 at B
  real v2[2] = '{0.0, 0.0};  // V2
  real v3[2] = '{0.0, 0.0};  // V3
  real dvb[2] = '{0.0, 0.0}; // dV/dt, V/ns

  task automatic track_step(int i, real v, real g0, real g1, real g2);
    real c, gg0, gg1, gg2, kk, d1, d2, d3;
    c   = cb * 1e9;                                  // F -> A ns / V
    gg0 = geff0(g0); gg1 = geff1(g0, g1); gg2 = geff2(g0, g1, g2); kk = keff(g0);
    d1 = (gg0 * (v - v1[i])) / c;                                       // (13) first order
    d2 = (-gg0 * v2[i] - gg1 * v * (v1[i] - v)                          // (13) second order
          + kk / 2.0 * (v1[i] - v) * (v1[i] - v)) / c;
    d3 = (-gg0 * v3[i] - gg1 * v * v2[i]                                // (13) third order
          + gg2 * (v * v * v - v * v * v1[i])
          + kk * (v1[i] - v) * v2[i]) / c;
    v1[i] += d1 * DT; v2[i] += d2 * DT; v3[i] += d3 * DT;
    dvb[i] = d1 + d2 + d3;
  endtask

  real vs_p, vs_n;     // sampled on the top plates, about VCM_IN
  real vb_p, vb_n;     // held on B by the switch alone, about VCM_IN
  real vo = 0.0;       // differential output
  real vt = 0.0;       // hold target

  function automatic real cubic(real c0, real c1, real c2, real c3, real v);
    return c0 + v * (c1 + v * (c2 + v * c3));
  endfunction

  // HOLD: static curve, closed loop
  // A trim step or an offset other than the extracted one moves the held value by 1/beta of it.
  function automatic real hold_target(real vsd);
    real e;
    e = E0 + E1 * vsd + E2 * vsd ** 2 + E3 * vsd ** 3 + E4 * vsd ** 4 + E5 * vsd ** 5;
    return vsd - e + (vos - VOS + LSB * (real'(trim) - 32.0)) / BETA;
  endfunction

  // SAMPLING, TWO PATHS
  // Switch alone: S1 opens onto its load and leaves its pedestal on B. The pedestal is charge,
  // so it scales with B's capacitance.
  // Whole circuit: S2 opens first, on phi1e, DT0 after ph1 falls, and the top plates' charge is
  // kept from then on, so S1's pedestal never reaches the output differentially (its common-mode
  // step is in the hold curve); T's own pedestal does. The top plate rises with the input slope,
  // so S2 opens DT2 per V/ns earlier, and each side's sample moves by -DT2 (dV/dt)^2, even order.
  real kq, vtr_p, vtr_n;
  always @(negedge ph1) if (!cal) begin
    vtr_p = v1[0] + v2[0] + v3[0];
    vtr_n = v1[1] + v2[1] + v3[1];
    kq = s1_pedestal * CBS / (c_load + CBS - CLS);
    vb_p = vtr_p + kq * cubic(PS0P, PS1P, PS2P, PS3P, vtr_p);
    vb_n = vtr_n + kq * cubic(PS0N, PS1N, PS2N, PS3N, vtr_n);
    #(DT0);
    vs_p = vtr_p - DT2 * dvb[0] * dvb[0] + cubic(PT0P, PT1P, PT2P, PT3P, vtr_p);
    vs_n = vtr_n - DT2 * dvb[1] * dvb[1] + cubic(PT0N, PT1N, PT2N, PT3N, vtr_n);
  end

  always @(posedge ph2) if (!cal) vt = hold_target(vs_p - vs_n);

  // KERNELS AT ONE FREQUENCY
  // The same switch in the frequency domain, for the analysis figures: H1, H2, H3 at (w),
  // (w, w), (w, w, w), with and without the sampling errors of a switch that opens onto its
  // load. Complex numbers are {re, im} pairs.
  function automatic real cmag(real re, real im); return $sqrt(re * re + im * im); endfunction

  task automatic cmul(input real ar, ai, br, bi, output real r, i);
    r = ar * br - ai * bi; i = ar * bi + ai * br;
  endtask
  task automatic cdiv(input real ar, ai, br, bi, output real r, i);
    real d; d = br * br + bi * bi;
    r = (ar * br + ai * bi) / d; i = (ai * br - ar * bi) / d;
  endtask

  // amp: peak input, V; cl: load, F; returns 20 log10 of |HD2| and |HD3| by (5)
  task automatic kernels(input real f, amp, cl, g0, g1, g2, g3, input bit sampling,
                         output real hd2_db, hd3_db);
    real w, gg, kb, kb4, kk, b23, b1, b4, b5;
    real h1r, h1i, h2r, h2i, h3r, h3i, tr, ti, ur, ui, nr, ni;
    w   = 6.283185307179586 * f;
    gg  = geff0(g0);                 // k (beta1 Vdd - Vth0), with the source resistance
    kb  = -geff1(g0, g1);            // k (beta2 + beta3)
    kb4 = geff2(g0, g1, g2);         // k beta4
    kk  = keff(g0);                  // k
    cdiv(gg, 0.0, gg, w * cl, h1r, h1i);                                    // (14)
    cmul(h1r, h1i, h1r, h1i, tr, ti);                                       // (15)
    nr = kk / 2.0 * tr + (kb - kk) * h1r - (kb - kk / 2.0);
    ni = kk / 2.0 * ti + (kb - kk) * h1i;
    cdiv(nr, ni, gg, 2.0 * w * cl, h2r, h2i);
    cmul(h1r, h1i, h2r, h2i, ur, ui);                                       // (16)
    nr = (kb - kk) * h2r + kb4 * (1.0 - h1r) + kk * ur;
    ni = (kb - kk) * h2i - kb4 * h1i + kk * ui;
    cdiv(nr, ni, gg, 3.0 * w * cl, h3r, h3i);
    if (sampling) begin
      // The body is tied to the source, so beta3 is taken as nil: beta1 = 1 - beta2.
      b23 = -g1 / K; b1 = 1.0 - b23; b4 = g2 / K; b5 = -g3 / K;
      h1r = h1r - (CGD / (CGD + cl) * b1 - CCH / cl * b23);                 // (20)
      h2r = h2r + CCH / cl * b4;                                            // (21)
      h3r = h3r - CCH / cl * b5;                                            // (22)
    end
    hd2_db = 20.0 * $log10(amp * cmag(h2r, h2i) / (2.0 * cmag(h1r, h1i)) + 1e-30);  // (5)
    hd3_db = 20.0 * $log10(amp * amp * cmag(h3r, h3i) / (4.0 * cmag(h1r, h1i)) + 1e-30);
  endtask

  // Load that cancels the sampling errors' first-order term, eq. (23)
  function automatic real cl_eq23(real g1);
    real b23, b1;
    b23 = -g1 / K; b1 = 1.0 - b23;
    return CGD * CCH * b23 / (CGD * b1 - CCH * b23);
  endfunction

  // COMPARATOR
  // latched at the rising edge of ph2 in the trial's last cycle, held until the next decision
  function automatic real gauss();
    real u1, u2;
    u1 = ($urandom(seed) % 1000000 + 0.5) / 1.0e6; seed = seed + 7919;
    u2 = ($urandom(seed) % 1000000 + 0.5) / 1.0e6; seed = seed + 7919;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction
  initial cmp = 1'b0;
  always @(posedge ph2) if (cmp_en) cmp <= (vo + cmp_noise * gauss() > CMP_OS);

  // TIME STEP
  real dvo;
  always #(DT) begin
    if (ph1 && !cal) begin
      track_step(0, vinp - VCM_IN, G0P, G1P, G2P);
      track_step(1, vinn - VCM_IN, G0N, G1N, G2N);
    end

    if (cal) begin
      // open-loop integration of the offset, with half an LSB down in calibration
      if (ota_rst) vo = 0.0;
      else begin
        dvo = 6.283185307179586 * GBW * 1e-9 * (vos + LSB * (real'(trim) - 32.5) - A1 * vo);
        vo = vo + dvo * DT;
      end
      if (vo > VCLIP) vo = VCLIP;
      if (vo < -VCLIP) vo = -VCLIP;
    end else if (ph2) begin
      // one pole plus slew toward the static target
      dvo = (vt - vo) / TAU;
      if (dvo > SLEW) dvo = SLEW;
      if (dvo < -SLEW) dvo = -SLEW;
      vo = vo + dvo * DT;
    end else if (ph1) begin
      vo = 0.0;  // S4 shorts the outputs in track
    end

    outp = VOCM + vo / 2.0;
    outn = VOCM - vo / 2.0;
  end
endmodule
