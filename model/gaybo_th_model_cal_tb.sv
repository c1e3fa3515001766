// The trim calibration over many drawn OTA offsets and trim steps, the FSM with the model as its plant.
`timescale 1ns/1ps
module gaybo_th_model_cal_tb;
  `include "params.svh"
  `include "trim.svh"
  localparam int N_WAIT = 24, CPB = 8;
  localparam int EDGES_SEARCH = 3 + N_WAIT + 6 * CPB;  // ph1 rises from release to ready

  // SETTINGS
  // +draws=N +seed=S +pre_worst_mv=X +cmp_noise_mv=Y +out=FILE
  int     draws = 1000;
  longint seed = 1;
  real    pre_worst = 4.5e-3;    // worst |held offset| at code 32 over 16 mismatch samples, V
  real    cmp_noise = 1.0e-3;    // comparator input noise, V rms
  string  file = "cal.txt";

  // CLOCK AND PINS
  // ph1 (track) high 0..48 ns, ph2 (hold) high 49..98 ns of each 100 ns period
  logic ph1 = 0, ph2 = 0, rst_n = 0;
  logic ota_rst, cmp_en, cal, ready, cmp;
  logic [5:0] trim;
  real  vin = 0.9;               // inputs shorted at the common mode
  real  outp, outn;

  always begin
    ph1 = 1; #48; ph1 = 0; #1; ph2 = 1; #49; ph2 = 0; #2;
  end

  // DUT AND PLANT
  gaybo_cal_fsm #(.N_WAIT(N_WAIT), .CYC_PER_BIT(CPB)) fsm (
      .clk(ph1), .rst_n, .test(1'b0), .cmp, .ota_rst, .cmp_en, .cal, .ready, .trim);

  // Calibration and a constant held value only, so the step is 0.1 ns, as in the FSM's bench.
  gaybo_th_model #(
      .G0P(G0P), .G1P(G1P), .G2P(G2P), .G3P(G3P), .G0N(G0N), .G1N(G1N), .G2N(G2N), .G3N(G3N),
      .K(K), .CL(CL), .CCH(CCH), .CGD(CGD),
      .DT2(DT2), .BETA(BETA), .E0(E0), .E1(E1), .E2(E2), .E3(E3), .E4(E4), .E5(E5), .TAU(TAU),
      .SLEW(SLEW), .VOCM(VOCM), .A1(A1), .VOS(VOS), .LSB(TRIM_LSB), .DT(0.1)
  ) plant (
      .vinp(vin), .vinn(vin), .ph1, .ph2, .cal, .ota_rst, .cmp_en, .trim, .outp, .outn, .cmp);

  // DRAWS
  // 64-bit linear congruential generator (Knuth's MMIX constants), the same in every simulator
  longint unsigned state;
  function automatic real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction
  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // SEARCH
  // A SAR step sets or clears at most two bits; a carry or a borrow flips more.
  int         wraps;
  logic [5:0] trim_last;
  logic       searching = 0;
  function automatic int flips(logic [5:0] a, logic [5:0] b);
    int f = 0;
    for (int k = 0; k < 6; k++) if (a[k] != b[k]) f++;
    return f;
  endfunction
  always @(posedge ph1) if (searching) begin
    #1;
    if (flips(trim, trim_last) > 2) wraps++;
    trim_last = trim;
  end

  // ONE DRAW
  // The model's trim step is a parameter, so a step drawn as TRIM_LSB (1 + d) runs as the
  // nominal step with the offset and the comparator noise divided by 1 + d: the plant's
  // output is then 1 / (1 + d) of the drawn one, with the same sign, so the code is the same.
  // The held value is scaled back about h0, the held value with no offset at code 32.
  localparam real H0 = -E0 - VOS / BETA;
  int  fh, code, cycles, missed = 0;
  real d, vos, lsb, held, residual;

  task automatic calibrate(int i);
    d   = TRIM_LSB_SIGMA * gauss();
    vos = VOS + BETA * pre_worst / 2.03 * gauss();  // 2.03: median largest |x| of 16 normal draws
    lsb = TRIM_LSB * (1.0 + d);
    plant.vos = vos / (1.0 + d);
    plant.cmp_noise = cmp_noise / (1.0 + d);
    plant.seed = int'(seed % 10000) * 100000 + i;

    @(negedge ph2); #0.7;
    rst_n = 0;
    repeat (3) @(posedge ph1);
    @(negedge ph1); #13;
    rst_n = 1;
    wraps = 0;
    trim_last = 6'd32;
    searching = 1;
    cycles = 0;
    while (!ready && cycles < EDGES_SEARCH + 10) begin
      @(posedge ph1);
      cycles++;
    end
    #2;
    searching = 0;
    code = int'(trim);

    // held value 1 ns before the second hold after ready ends
    @(posedge ph2);
    @(posedge ph2);
    #48;
    held = H0 + (1.0 + d) * (outp - outn - H0);
    residual = (vos + lsb * (code - 32)) / lsb;
    if (!ready) missed++;
    $fdisplay(fh, "%0d %.6f %.6f %0d %.4f %.6f %0d %0d", i, vos * 1e3, lsb * 1e3, code, residual,
              held * 1e3, wraps, ready ? cycles : -1);
  endtask

  initial begin
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("pre_worst_mv=%f", pre_worst)) pre_worst *= 1e-3;
    if ($value$plusargs("cmp_noise_mv=%f", cmp_noise)) cmp_noise *= 1e-3;
    void'($value$plusargs("out=%s", file));
    state = 64'(seed);
    fh = $fopen(file, "w");
    if (fh == 0) $fatal(1, "cannot write %s", file);
    $fdisplay(fh, "# draw vos_mv lsb_mv code residual_lsb held_mv wraps ready_cycles");
    for (int i = 1; i <= draws; i++) calibrate(i);
    $fclose(fh);
    $display("vos_sigma_mv = %.4f", BETA * pre_worst / 2.03 * 1e3);
    $display("lsb_mv = %.4f", TRIM_LSB * 1e3);
    $display("draws = %0d", draws);
    $display("ready_missed = %0d", missed);
    $finish;
  end
endmodule
