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
      .G0P(G0P), .G1P(G1P), .G2P(G2P), .G0N(G0N), .G1N(G1N), .G2N(G2N), .K(K), .CL(CL),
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
