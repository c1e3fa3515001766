// Self-checking bench of gaybo_cal_fsm from random initial states: prints failures and wraps.
`timescale 1ns/10ps
module gaybo_cal_fsm_tb;
  localparam int N_WAIT = 24, CPB = 8;
  logic clk = 0, rst_n = 0, test = 0, cmp = 0;
  logic ota_rst, cmp_en, cal, ready;
  logic [5:0] trim;
  int failures = 0, wraps = 0;
  int thr;                 // comparator: cmp = (trim > thr) unless stuck
  int stuck = -1;          // -1 none, 0 or 1 stuck level
  gaybo_cal_fsm dut (.*);

  always #50 clk = ~clk;   // 10 MHz
  // The comparator decides in the trial's last cycle (cmp_en) and holds its decision.
  always @(negedge clk) if (cmp_en) cmp <= (stuck >= 0) ? (stuck != 0) : (int'(trim) > thr);

  // every trim change during the search must set or clear exactly one bit, from MSB down
  logic [5:0] last;
  always @(posedge clk) begin
    #1;
    if (rst_n && cal && trim != last && last != 6'd32 && $countones(trim ^ last) > 2) begin
      wraps++; $display("MISS step %0d -> %0d", last, trim);
    end
    last = trim;
  end

  task automatic fail(string what); failures++; $display("MISS %s", what); endtask

  // One calibration from reset release; returns the final code and the cycles to ready.
  task automatic calibrate(output int code, output int cycles);
    rst_n = 0; repeat (3) @(posedge clk); #7;
    if (ready) fail("ready high during reset");
    rst_n = 1; cycles = 0;
    while (!ready && cycles < 200) begin
      @(posedge clk); #2; cycles++;
      if (ready && cal) fail("ready while cal");
    end
    code = int'(trim);
  endtask

  int code, cycles, want;
  int far[4] = '{-40, -1, 64, 200};
  initial begin
    last = 6'd32;
    // in-range comparators, every threshold: code ends at thr (largest code not above it)
    for (int k = 0; k <= 63; k++) begin
      thr = k; stuck = -1;
      calibrate(code, cycles);
      if (code != k) fail($sformatf("thr %0d gave %0d", k, code));
      if (cycles != 2 + N_WAIT + 6 * CPB + 1 && cycles != 1 + N_WAIT + 6 * CPB + 1)
        fail($sformatf("ready after %0d cycles", cycles));
    end
    // stuck and out-of-range comparators: the code ends at the end it is pushed to
    for (int i = 0; i <= 1; i++) begin
      stuck = i; calibrate(code, cycles);
      want = i ? 0 : 63;
      if (code != want) begin
        fail($sformatf("stuck %0d gave %0d", i, code));
        if (code == 63 - want) wraps++;
      end
    end
    stuck = -1;
    for (int i = 0; i < 4; i++) begin
      thr = far[i]; calibrate(code, cycles);
      want = thr < 0 ? 0 : 63;
      if (code != want) begin
        fail($sformatf("thr %0d gave %0d", thr, code));
        if (code == 63 - want) wraps++;
      end
    end
    // reset mid-search: ready and the search restart cleanly
    thr = 17; rst_n = 0; repeat (2) @(posedge clk); rst_n = 1;
    repeat (40) @(posedge clk);
    #13 rst_n = 0; #1;
    if (ready) fail("ready high right after reset mid-search");
    calibrate(code, cycles);
    if (code != 17) fail($sformatf("after reset mid-search gave %0d", code));
    // test pin: code 32, no search, cal low after the synchroniser, ready after N_WAIT
    test = 1; thr = 5;
    rst_n = 0; repeat (2) @(posedge clk); #7 rst_n = 1;
    repeat (3) @(posedge clk); #2;
    if (cal || trim != 6'd32) fail("test: cal still high or code not 32");
    calibrate(code, cycles);
    if (code != 32 || cycles > N_WAIT + 3) fail($sformatf("test: code %0d after %0d cycles", code, cycles));
    test = 0;
    $display("failures = %0d", failures);
    $display("wraps = %0d", wraps);
    $finish;
  end
endmodule
