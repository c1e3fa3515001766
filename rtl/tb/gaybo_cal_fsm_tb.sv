// Self-checking bench of gaybo_cal_fsm closed around the real-number model of the track-and-hold.
`timescale 1ns/1ps
module gaybo_cal_fsm_tb;
  localparam int N_WAIT = 24, CPB = 8;
  localparam int EDGES_SEARCH = 3 + N_WAIT + 6 * CPB;  // ph1 rises from release to ready
  localparam int EDGES_FIXED  = 2 + N_WAIT;
  localparam int FIRST_TRIAL  = 2 + N_WAIT;            // edge that starts the MSB trial

  // CLOCK AND PINS
  // ph1 (track) high 0..48 ns, ph2 (hold) high 49..98 ns of each 100 ns period, as in the decks
  logic ph1 = 0, ph2 = 0, rst_n = 0, test = 0;
  logic ota_rst, cmp_en, cal, ready, cmp;
  logic [5:0] trim;
  real  vin = 0.9;                                     // inputs shorted at the common mode
  real  outp, outn;

  always begin
    ph1 = 1; #48; ph1 = 0; #1; ph2 = 1; #49; ph2 = 0; #2;
  end

  // DUT AND PLANT
  gaybo_cal_fsm #(.N_WAIT(N_WAIT), .CYC_PER_BIT(CPB)) fsm (
      .clk(ph1), .rst_n, .test, .cmp, .ota_rst, .cmp_en, .cal, .ready, .trim);

  // The bench only calibrates and holds a constant, so the model's step is 0.1 ns, not 0.01 ns.
  gaybo_th_model #(.DT(0.1)) plant (
      .vinp(vin), .vinn(vin), .ph1, .ph2, .cal, .ota_rst, .cmp_en, .trim, .outp, .outn, .cmp);

  // DECISION ERROR OF THE PLANT
  // A trial integrates from ota_rst's fall to ph2's rise in its last cycle, (CPB - 2) periods
  // plus 49 ns, so the comparator sees vo = e (1 - exp(-A1 w t)) / A1 for an input-referred
  // error e. Its offset and noise count divided by that gain. The model's Gaussian comes from
  // two uniforms no smaller than 0.5e-6, so |noise| <= sqrt(2 ln 2e6) = 5.39 sigma.
  localparam real T_INT = (CPB - 2) * 100.0 + 49.0;    // ns
  real gain, lsb;
  function automatic real decision_error(real sigma);
    return ((plant.CMP_OS < 0.0 ? -plant.CMP_OS : plant.CMP_OS) + 5.39 * sigma) / gain;
  endfunction

  // RESULTS
  int    failures = 0, wraps = 0, ready_cycles_max = 0;
  string label;                                        // the case being run

  task automatic miss(string what);
    failures++;
    $display("MISS %s: %s", label, what);
  endtask

  // REFERENCE SEQUENCE
  // Each ph1 rise is counted from the release; 1 ns later the FSM's outputs must be those of
  // the search, built from the decision the plant's comparator handed over at that edge.
  int         edges = -1;                              // -1 while rst_n is low
  int         decisions;
  logic       fixed_ref, test_seen, cmp_seen;
  logic [5:0] code_ref, trim_last;
  logic       seq_missed, armed = 0;
  int         ready_edge;

  always @(negedge ph2) begin
    cmp_seen  = cmp;
    test_seen = test;
  end

  always @(posedge rst_n) if (armed) begin
    edges = 0; decisions = 0; seq_missed = 0; code_ref = 6'd32; ready_edge = -1;
  end

  task automatic check_outputs(logic want_cal, logic want_rst, logic want_en, logic want_ready,
                               logic [5:0] want_trim);
    if (seq_missed) return;
    if (cal !== want_cal || ota_rst !== want_rst || cmp_en !== want_en || ready !== want_ready
        || trim !== want_trim) begin
      seq_missed = 1;
      miss($sformatf({"edge %0d: cal, ota_rst, cmp_en, ready, trim %b %b %b %b %0d,",
                      " want %b %b %b %b %0d"}, edges, cal, ota_rst, cmp_en, ready, trim,
                     want_cal, want_rst, want_en, want_ready, want_trim));
    end
  endtask

  always @(posedge ph1) if (edges >= 0) begin
    int t, k;
    edges++;
    t = edges - FIRST_TRIAL;
    if (edges == 3) fixed_ref = test_seen;
    if (!fixed_ref && t > 0 && t % CPB == 0 && t <= 6 * CPB) begin   // a decision
      k = 5 - decisions;
      if (cmp_seen) code_ref[k] = 1'b0;
      if (k > 0) code_ref[k - 1] = 1'b1;
      decisions++;
    end

    #1;
    if (edges > 0) begin
      if (edges < 3 || (!fixed_ref && t < 0)) check_outputs(1, 1, 0, 0, 6'd32);
      else if (fixed_ref)                     check_outputs(0, 0, 0, edges >= EDGES_FIXED, 6'd32);
      else if (t < 6 * CPB)                   check_outputs(1, t % CPB == 0, t % CPB == CPB - 1, 0,
                                                            code_ref);
      else                                    check_outputs(0, 0, 0, t > 6 * CPB, code_ref);

      // a SAR step sets or clears at most two bits; a carry or a borrow flips more
      if (edges > 3 && $countones(trim ^ trim_last) > 2) begin
        wraps++;
        miss($sformatf("code stepped %0d -> %0d", trim_last, trim));
      end
      trim_last = trim;
      if (ready && ready_edge < 0) ready_edge = edges;
    end
  end

  // READY
  // ready never rises with cal high, before the sixth decision of a search, or within a
  // period of cal's fall
  realtime cal_fell;
  always @(negedge cal) cal_fell = $realtime;
  always @(posedge ready) if (armed) begin
    #0.001;
    if (cal) miss("ready rose with cal high");
    else if ($realtime - cal_fell < 95.0)
      miss($sformatf("ready rose %.1f ns after cal fell", $realtime - cal_fell));
    if (rst_n && !fixed_ref && decisions < 6)
      miss($sformatf("ready rose after %0d decisions", decisions));
  end
  always @(posedge cal) if (armed) begin
    #0.001;
    if (ready) miss("cal rose with ready high");
  end

  // RESET
  // rst_n clears the synchroniser asynchronously, so every output is at its reset value 1 ps
  // after rst_n falls, with no clock edge
  task automatic assert_reset();
    rst_n = 0;
    edges = -1;
    armed = 1;
    #0.001;
    if (ready !== 1'b0 || cal !== 1'b1 || ota_rst !== 1'b1 || cmp_en !== 1'b0 || trim !== 6'd32)
      miss($sformatf("1 ps into reset: ready, cal, ota_rst, cmp_en, trim %b %b %b %b %0d",
                     ready, cal, ota_rst, cmp_en, trim));
  endtask

  // The release comes 13 ns after ph1 falls, between edges, so the edge counts are exact.
  task automatic release_reset();
    @(negedge ph1); #13;
    rst_n = 1;
  endtask

  task automatic wait_ready(output int code, output int cycles);
    while (!ready && edges < EDGES_SEARCH + 10) @(posedge ph1) #2;
    cycles = ready_edge;
    code   = int'(trim);
    if (!ready) miss($sformatf("ready low %0d cycles after release", edges));
    else if (cycles > ready_cycles_max) ready_cycles_max = cycles;
  endtask

  task automatic calibrate(real offset, real noise, logic test_pin,
                           output int code, output int cycles);
    plant.vos = offset;
    plant.cmp_noise = noise;
    plant.seed = int'($urandom % 100000);
    test = test_pin;
    @(negedge ph2); #0.7;
    assert_reset();
    repeat (3) @(posedge ph1);
    release_reset();
    wait_ready(code, cycles);
    if (ready && cycles != (test_pin ? EDGES_FIXED : EDGES_SEARCH))
      miss($sformatf("ready after %0d cycles", cycles));
  endtask

  // FINAL CODE
  // The search keeps the largest code whose trial left vo at or below the threshold. A kept
  // trial c means vos + LSB (c - 32.5) <= d and a cleared trial c + 1 means vos + LSB (c + 0.5)
  // > -d, where d is the decision error, so the held residual r = vos + LSB (c - 32) lies in
  // (-LSB/2 - d, LSB/2 + d]; the lower bound is void at code 63 and the upper at code 0.
  // 1 nV more covers rounding in the plant's integration.
  task automatic check_code(real offset, int code, real noise);
    real r, bound;
    bound = lsb / 2 + decision_error(noise) + 1e-9;
    r = offset + lsb * (code - 32);
    if ((code > 0 && r > bound) || (code < 63 && r <= -bound))
      miss($sformatf("vos %.4f mV: code %0d leaves %.4f mV, beyond %.4f mV",
                     offset * 1e3, code, r * 1e3, bound * 1e3));
  endtask

  // a search pushed to one end must stay there; the other end is a wrap
  task automatic check_end(int code, int want);
    if (code != want) begin
      miss($sformatf("code %0d, want %0d", code, want));
      if (code == 63 - want) wraps++;
    end
  endtask

  // CASES
  int   code, cycles;
  real  x, offset;
  real  far[6] = '{-1.0, -0.2, -40.0e-3, 40.0e-3, 0.2, 1.0};
  real  sigmas[2] = '{1.0e-3, 50.0e-3};

  initial begin
    lsb  = plant.LSB;
    gain = (1.0 - $exp(-plant.A1 * 6.283185307179586 * plant.GBW * 1e-9 * T_INT)) / plant.A1;

    // offsets across the span: each code's centre and 0.01 LSB either side of each decision
    // boundary (vos / LSB at half-integers); the span is -31.5 < vos / LSB <= 32.5
    for (int n = -31; n <= 32; n++) begin
      for (int f = 0; f < 3; f++) begin
        x = (f == 0) ? n : (f == 1) ? n + 0.49 : n + 0.51;
        if (x > 32.5) continue;
        offset = x * lsb;
        label = $sformatf("span %.2f LSB", x);
        calibrate(offset, 0.0, 0, code, cycles);
        check_code(offset, code, 0.0);
      end
    end

    // beyond the span: the code ends at 0 above it and at 63 below it
    for (int i = 0; i < 8; i++) begin
      offset = (i < 6) ? far[i] : (i == 6) ? -31.51 * lsb : 32.51 * lsb;
      label = $sformatf("beyond %.4f mV", offset * 1e3);
      calibrate(offset, 0.0, 0, code, cycles);
      check_end(code, offset > 0 ? 0 : 63);
    end

    // comparator stuck: at 0 every trial bit stays, at 1 every one clears
    for (int s = 0; s <= 1; s++) begin
      label = $sformatf("comparator stuck at %0d", s);
      force cmp = s[0];
      calibrate(2.0e-3, 0.0, 0, code, cycles);
      release cmp;
      check_end(code, s ? 0 : 63);
    end

    // noisy comparator: random offsets in the span, and 2 LSB plus the decision error beyond
    // either end
    foreach (sigmas[s]) begin
      for (int i = 0; i < 18; i++) begin
        if (i < 16)       x = -31.4 + 63.8 * ($urandom % 10000) / 10000.0;
        else if (i == 16) x = -33.5 - decision_error(sigmas[s]) / lsb;
        else              x = 34.5 + decision_error(sigmas[s]) / lsb;
        offset = x * lsb;
        label = $sformatf("noise %.0f mV rms, vos %.3f LSB", sigmas[s] * 1e3, x);
        calibrate(offset, sigmas[s], 0, code, cycles);
        check_code(offset, code, sigmas[s]);
        if (i >= 16) check_end(code, offset > 0 ? 0 : 63);
      end
    end

    // test pin: code 32, no search, ready after N_WAIT; test is read once at release
    label = "test pin";
    calibrate(10.0e-3, 0.0, 1, code, cycles);
    if (code != 32) miss($sformatf("code %0d", code));

    label = "test pin dropped after release";
    calibrate(-10.0e-3, 0.0, 1, code, cycles);
    @(negedge ph2); assert_reset();
    repeat (2) @(posedge ph1);
    release_reset();
    repeat (5) @(posedge ph1);
    test = 0;
    wait_ready(code, cycles);
    if (code != 32 || cycles != EDGES_FIXED)
      miss($sformatf("code %0d after %0d cycles", code, cycles));

    label = "test pin raised in the search";
    plant.vos = 5.3e-3;
    @(negedge ph2); assert_reset();
    repeat (2) @(posedge ph1);
    release_reset();
    repeat (40) @(posedge ph1);
    test = 1;
    wait_ready(code, cycles);
    test = 0;
    check_code(5.3e-3, code, 0.0);
    if (cycles != EDGES_SEARCH) miss($sformatf("ready after %0d cycles", cycles));

    // reset in sampling, in track and as a 20 ns pulse in hold: ready falls at once, and the
    // search runs again on a new offset
    label = "reset in track after ready";
    calibrate(7.1e-3, 0.0, 0, code, cycles);
    repeat (5) @(posedge ph1);
    #37.3;
    assert_reset();
    plant.vos = -9.3e-3;
    repeat (2) @(posedge ph1);
    release_reset();
    wait_ready(code, cycles);
    check_code(-9.3e-3, code, 0.0);
    if (cycles != EDGES_SEARCH) miss($sformatf("ready after %0d cycles", cycles));

    label = "reset pulse of 20 ns in hold after ready";
    repeat (3) @(posedge ph1);
    #60;
    assert_reset();
    plant.vos = 12.9e-3;
    #20 rst_n = 1;
    wait_ready(code, cycles);
    check_code(12.9e-3, code, 0.0);
    if (cycles != EDGES_SEARCH) miss($sformatf("ready after %0d cycles", cycles));

    // reset in the search: in the wait, mid-trial, just after the comparator fires, and 1 ps
    // after a decision edge
    for (int i = 0; i < 4; i++) begin
      label = $sformatf("reset in the search, case %0d", i);
      plant.vos = -3.7e-3;
      @(negedge ph2); assert_reset();
      repeat (2) @(posedge ph1);
      release_reset();
      case (i)
        0:       begin repeat (10) @(posedge ph1); #30; end
        1:       begin repeat (FIRST_TRIAL + 2 * CPB + 3) @(posedge ph1); #70; end
        2:       begin repeat (FIRST_TRIAL + 4 * CPB - 1) @(posedge ph1); @(posedge ph2); #0.5; end
        default: begin repeat (FIRST_TRIAL + 3 * CPB) @(posedge ph1); #0.001; end
      endcase
      assert_reset();
      plant.vos = 16.2e-3;
      repeat (2) @(posedge ph1);
      release_reset();
      wait_ready(code, cycles);
      check_code(16.2e-3, code, 0.0);
      if (cycles != EDGES_SEARCH) miss($sformatf("ready after %0d cycles", cycles));
    end

    $display("ready_cycles = %0d", ready_cycles_max);
    $display("failures = %0d", failures);
    $display("wraps = %0d", wraps);
    $finish;
  end
endmodule
