// The model's coherent held-value records at any input frequency, amplitude and length, and its kernel figures.
`timescale 1ns/1ps
module gaybo_th_model_tb;
  `include "params.svh"
  localparam real FS = 10.0e6;     // Hz
  localparam int  LEAD = 8;        // periods before the record

  // RECORD SETTINGS
  // +n=N +bin=K +amp=A +rec=FILE: N held values of a K/N x 10 MS/s sine, A peak on each side;
  // the defaults are th_sfdr's stimulus. +fin=F puts the input at F Hz instead (an odd multiple
  // of the bin's frequency or one undersampled onto it). +path=switch records the switch alone
  // onto +cl=C per side, not the held output: a MIM drawn as the 2 pF load scaled to C, so C
  // stands for C / 2 pF of the extraction's load at the corner.
  // +no_s1_pedestal zeroes S1's pedestal. +analysis also prints the kernel figures.
  int    n = 64, bin = 31;
  real   amp = 0.3;                // V, full scale
  real   fin;
  real   cl_switch = 2.0e-12;      // F, nominal
  string path = "th";
  string file = "model.rec";

  logic ph1 = 1'b0, ph2 = 1'b0;
  logic cmp;
  real vinp = 0.9, vinn = 0.9, outp, outn;

  gaybo_th_model #(
      .G0P(G0P), .G1P(G1P), .G2P(G2P), .G3P(G3P), .G0N(G0N), .G1N(G1N), .G2N(G2N), .G3N(G3N),
      .K(K), .CL(CL), .CCH(CCH), .CGD(CGD),
      .PS0P(PS0P), .PS1P(PS1P), .PS2P(PS2P), .PS3P(PS3P),
      .PS0N(PS0N), .PS1N(PS1N), .PS2N(PS2N), .PS3N(PS3N), .CBS(CBS), .CLS(CLS),
      .PT0P(PT0P), .PT1P(PT1P), .PT2P(PT2P), .PT3P(PT3P),
      .PT0N(PT0N), .PT1N(PT1N), .PT2N(PT2N), .PT3N(PT3N),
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

  // ANALYSIS
  // The switch's own kernels at the input frequency: in the product (the top plate sets the
  // instant, so only the track-mode kernels count) and alone onto 2 pF with the sampling errors
  // of eqs. (20)-(22); the load of eq. (23), at which the first-order sampling errors cancel;
  // and the HD3 of the extracted S1 pedestal alone onto the extraction's load.
  real hd2, hd3;
  task automatic analysis();
    dut.kernels(fin, amp, CL, G0P, G1P, G2P, G3P, 1'b0, hd2, hd3);
    $display("volterra_hd2_db = %.2f", hd2);
    $display("volterra_hd3_db = %.2f", hd3);
    dut.kernels(fin, amp, 2.0e-12, G0P, G1P, G2P, G3P, 1'b1, hd2, hd3);
    $display("volterra_switch_hd3_db = %.2f", hd3);
    $display("cl_eq23_ff = %.4f", dut.cl_eq23(G1P) * 1e15);
    $display("pedestal_hd3_db = %.2f",
             20.0 * $log10($abs(PS3P + PS3N) * amp ** 3 / 4.0 / (2.0 * amp) + 1e-30));
  endtask

  // SOURCE AND RECORD
  // 200 ohm per side is the model's RS. Each value is read 1 ns before ph2 falls and written as
  // ngspice's wrdata would (value, track, hold).
  int fh;
  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("rec=%s", file));
    void'($value$plusargs("path=%s", path));
    void'($value$plusargs("cl=%f", cl_switch));
    if (path != "th" && path != "switch") $fatal(1, "+path=%s: th or switch", path);
    fin = FS * bin / n;
    void'($value$plusargs("fin=%f", fin));
    if (path == "switch") begin
      dut.c_load = cl_switch / 2.0e-12 * CLS;
      dut.cb = dut.c_load + CBS - CLS;
    end
    if ($test$plusargs("no_s1_pedestal")) dut.s1_pedestal = 0.0;
    if ($test$plusargs("analysis")) analysis();
    fh = $fopen(file, "w");
    if (fh == 0) $fatal(1, "cannot write %s", file);
    $display("fin_hz = %.6f", fin);
    fork
      forever begin
        #0.01;
        vinp = 0.9 + amp * $sin(6.283185307179586 * fin * $realtime * 1e-9);
        vinn = 0.9 - amp * $sin(6.283185307179586 * fin * $realtime * 1e-9);
      end
      begin
        #(LEAD * 100 + 97);
        for (int k = 0; k < n; k++) begin
          $fdisplay(fh, "%.9e %.12e %.9e %.1f %.9e %.1f", $realtime * 1e-9,
                    path == "switch" ? dut.vb_p - dut.vb_n : outp - outn,
                    $realtime * 1e-9, ph1 ? 1.0 : 0.0, $realtime * 1e-9, ph2 ? 1.0 : 0.0);
          #100;
        end
        $fclose(fh);
        $finish;
      end
    join
  end
endmodule
