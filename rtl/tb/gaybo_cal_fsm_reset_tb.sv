// Reset test of gaybo_cal_fsm from unknown flops and inputs: prints its counts of unknown and wrong outputs.
`timescale 1ns/10ps
module gaybo_cal_fsm_reset_tb;
  logic       clk = 1'b0;
  logic       rst_n, test, cmp;          // unknown at power-up
  logic       ota_rst, cmp_en, cal, ready;
  logic [5:0] trim;

  int unknown_bits = 0;                  // output bits seen unknown once reset was asserted
  int ready_high = 0;                    // strobes with ready high while rst_n is low
  int reports = 0;
  int target = 45;                       // code at the comparator's null
  bit armed = 1'b0;

  gaybo_cal_fsm dut (
      .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
      .ota_rst(ota_rst), .cmp_en(cmp_en), .cal(cal), .ready(ready), .trim(trim)
  );

  // CLOCK
  // ph1 stands still for the first 200 ns, then rises at 250 ns and every 100 ns after
  initial begin
    #200;
    forever #50 clk = ~clk;
  end

  // COMPARATOR
  // The latch decides 2 ns into ph2 of an enabled cycle. Its output is taken as unknown
  // from 5 ns after the next ph1 edge, so any read outside the decision edge shows.
  always @(negedge clk) if (cmp_en === 1'b1) #2 cmp = (int'(trim) > target);
  always @(posedge clk) #5 cmp = 1'bx;

  // STROBE
  // Reset is asynchronous in, so every output must be known from the first strobe after
  // rst_n first falls, with ph1 still stopped. Every event of the bench falls on a whole
  // nanosecond, every strobe half-way between.
  initial @(negedge rst_n) armed = 1'b1;

  task automatic strobe();
    logic [9:0] outputs;
    outputs = {ota_rst, cmp_en, cal, ready, trim};
    if (!armed) return;
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_bits++;
        if (reports < 10) begin
          reports++;
          $display("MISS %0.1f ns: output bit %0d of {ota_rst, cmp_en, cal, ready, trim} is %b",
                   $realtime, i, outputs[i]);
        end
      end
    if (rst_n === 1'b0 && ready === 1'b1) begin
      ready_high++;
      if (reports < 10) begin
        reports++;
        $display("MISS %0.1f ns: ready high while rst_n is low", $realtime);
      end
    end
  endtask

  initial begin
    #0.5;
    forever begin
      strobe();
      #1;
    end
  end

  // SEQUENCES
  // test is known from before release until the FSM has read it, and unknown elsewhere
  task automatic release_reset(input logic test_value);
    @(posedge clk) #11 test = test_value;
    @(posedge clk) #37 rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #3 test = 1'bx;
  endtask

  task automatic run_to_ready();
    int cycles = 0;
    while (ready !== 1'b1) begin
      @(posedge clk);
      if (++cycles > 150) begin
        $display("MISS ready not reached within 150 cycles of release");
        $finish;
      end
    end
    repeat (10) @(posedge clk);
  endtask

  initial begin
    // reset asserted with ph1 still stopped
    #13 rst_n = 1'b0;
    repeat (4) @(posedge clk);

    // calibration from release to done
    release_reset(1'b0);
    run_to_ready();
    $display("# search ended at code %0d for a null at %0d", trim, target);

    // reset in bit 3's trial, between edges
    target = 9;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset(1'b0);
    repeat (2 + 24 + 2 * 8 - 6 + 3) @(posedge clk);
    #23 rst_n = 1'b0;
    repeat (3) @(posedge clk);

    // fixed code from the test pin
    release_reset(1'b1);
    run_to_ready();
    $display("# test pin gave code %0d", trim);

    // reset shorter than a cycle while ready
    test = 1'b0;
    @(posedge clk) #20 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #3 test = 1'bx;
    run_to_ready();

    // reset on a ph1 edge in bit 1's trial
    target = 30;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_reset(1'b0);
    repeat (2 + 24 + 4 * 8 - 6 + 5) @(posedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);

    // reset early in the wait after release, then a full calibration
    release_reset(1'b1);
    #11 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    release_reset(1'b0);
    run_to_ready();
    $display("# search ended at code %0d for a null at %0d", trim, target);

    // reset held through ph1 edges after done
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #30;

    $display("unknown_bits = %0d", unknown_bits);
    $display("ready_high = %0d", ready_high);
    $finish;
  end
endmodule
