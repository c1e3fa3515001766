// The model's SFDR record: the th_sfdr stimulus (4.84375 MHz full scale, 10 MS/s) and 64 held values.
`timescale 1ns/1ps
module gaybo_th_model_tb;
  `include "params.svh"
  parameter real FIN = 4.84375e6;  // Hz
  parameter real AMP = 0.3;        // peak of each side, V
  parameter int  LEAD = 8;         // periods before the record
  parameter int  N = 64;

  logic ph1 = 1'b0, ph2 = 1'b0;
  logic cmp;
  real vinp, vinn, outp, outn;

  gaybo_th_model #(
      .G0P(G0P), .G1P(G1P), .G2P(G2P), .G3P(G3P), .G0N(G0N), .G1N(G1N), .G2N(G2N), .G3N(G3N),
      .K(K), .CL(CL), .CCH(CCH), .CGD(CGD),
      .DT2(DT2), .BETA(BETA), .E0(E0), .E1(E1), .E2(E2), .E3(E3), .E4(E4), .E5(E5), .TAU(TAU),
      .SLEW(SLEW), .VOCM(VOCM), .A1(A1), .VOS(VOS)
  ) dut (
      .vinp, .vinn, .ph1, .ph2, .cal(1'b0), .ota_rst(1'b0), .cmp_en(1'b0), .trim(6'd32),
      .outp, .outn, .cmp
  );

  // CLOCKS
  // ph1 high 0 .. 48 ns, ph2 high 49 .. 98 ns of each 100 ns period
  always begin
    ph1 = 1'b1; #48; ph1 = 1'b0; #1; ph2 = 1'b1; #49; ph2 = 1'b0; #2;
  end

  // SOURCE
  // 200 ohm per side is the model's RS
  always #0.01 begin
    vinp = 0.9 + AMP * $sin(6.283185307179586 * FIN * $realtime * 1e-9);
    vinn = 0.9 - AMP * $sin(6.283185307179586 * FIN * $realtime * 1e-9);
  end

  // ANALYSIS
  // The switch's own kernels at the input frequency: in the product (the top plate sets the
  // instant, so only the track-mode kernels count) and alone onto 2 pF (its opening sets the
  // instant, so the sampling errors count too), and the loads from 0.01 pF to 1 nF for which the
  // latter meets 72 dBc (a bound at an end of that scan is the scan's).
  real hd2, hd3, cl, cl_lo, cl_hi;
  initial begin
    dut.kernels(FIN, AMP, CL, G0P, G1P, G2P, G3P, 1'b0, hd2, hd3);
    $display("volterra_hd2_db = %.2f", hd2);
    $display("volterra_hd3_db = %.2f", hd3);
    dut.kernels(FIN, AMP, 2.0e-12, G0P, G1P, G2P, G3P, 1'b1, hd2, hd3);
    $display("volterra_switch_hd3_db = %.2f", hd3);
    $display("cl_eq23_ff = %.4f", dut.cl_eq23(G1P) * 1e15);
    cl_lo = -1.0; cl_hi = -1.0;
    for (int i = 0; i <= 200; i++) begin
      cl = 0.01e-12 * 10.0 ** (i / 40.0);
      dut.kernels(FIN, AMP, cl, G0P, G1P, G2P, G3P, 1'b1, hd2, hd3);
      if (hd3 <= -72.0 && cl_lo < 0) cl_lo = cl;
      if (hd3 <= -72.0) cl_hi = cl;
    end
    $display("cl_min_pf = %.3f", cl_lo * 1e12);
    $display("cl_max_pf = %.3f", cl_hi * 1e12);
  end

  // RECORD
  // read 1 ns before ph2 falls, written as ngspice's wrdata would (value, track, hold)
  string file;
  int fh;
  initial begin
    if (!$value$plusargs("rec=%s", file)) file = "model.rec";
    fh = $fopen(file, "w");
    #(LEAD * 100 + 97);
    for (int k = 0; k < N; k++) begin
      $fdisplay(fh, "%.9e %.12e %.9e %.1f %.9e %.1f", $realtime * 1e-9, outp - outn,
                $realtime * 1e-9, ph1 ? 1.0 : 0.0, $realtime * 1e-9, ph2 ? 1.0 : 0.0);
      #100;
    end
    $fclose(fh);
    $finish;
  end
endmodule
