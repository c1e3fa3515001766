// gaybo_cal_fsm: GAYBO's offset-trim controller, a successive-approximation search run once
// at every reset release (architecture.md, "Calibration").
//
// Ports
//   clk      in   ph1 of the product's two-phase clock; every decision is taken on its rising edge
//   rst_n    in   active-low reset, asynchronous in, synchronous out (two flops)
//   test     in   sampled at reset release: 1 loads TRIM_FIXED and skips the search
//   cmp      in   StrongARM decision latched in the trial's last ph2: 1 = outp > outn
//   ota_rst  out  1 for the first cycle of every trial (S4 shorts the OTA outputs) and while waiting
//   cmp_en   out  1 in the last cycle of every trial (the comparator fires once, in its ph2)
//   cal      out  1 from reset until the last bit is decided (S1, S3 open; S2, S2x closed)
//   ready    out  1 one full cycle after cal falls; 0 whenever rst_n is low
//   trim     out  offset-binary trim code, 32 = no trim; a SAR search sets or clears one bit
//                 a trial and never counts, so the code cannot wrap
//
// Search: a higher code moves outp - outn up, so cmp = 1 (outp above outn) clears the trial bit.
// Ready = (2 sync + N_WAIT + 6 * CYC_PER_BIT + 1) cycles after release, 7.5 us at 10 MHz.
`timescale 1ns/10ps
module gaybo_cal_fsm #(
    parameter int N_WAIT      = 24,  // cycles for bias and CMFB to settle (budget 2 us)
    parameter int CYC_PER_BIT = 8,   // 1 reset cycle + ~6.5 cycles of open-loop integration
    parameter logic [5:0] TRIM_FIXED = 6'd32  // exactly zero trim (fixed unit cell)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic       ota_rst,
    output logic       cmp_en,
    output logic       cal,
    output logic       ready,
    output logic [5:0] trim
);
  typedef enum logic [1:0] {WAIT, SEARCH, DONE} state_t;

  logic [1:0] sync;                      // reset synchroniser: asynchronous in, synchronous out
  wire        rst_i = ~sync[1];
  state_t     state;
  logic       fixed;                     // test was 1 at reset release
  logic [4:0] count;                     // cycles in WAIT, or in the current trial
  logic [2:0] bit_i;                     // trial bit, 5 down to 0

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  always_ff @(posedge clk or posedge rst_i)
    if (rst_i) begin
      state   <= WAIT;
      fixed   <= 1'b0;
      count   <= '0;
      bit_i   <= 3'd5;
      trim    <= TRIM_FIXED;
      cal     <= 1'b1;
      ready   <= 1'b0;
      ota_rst <= 1'b1;
      cmp_en  <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (count == 5'd0) begin               // first cycle after release: read test once
            fixed <= test;
            if (test) begin
              cal     <= 1'b0;                   // fixed code: hold stage runs at once
              ota_rst <= 1'b0;
            end
          end
          if (count == 5'(N_WAIT - 1)) begin
            count <= '0;
            if (fixed) begin
              state <= DONE;
              ready <= 1'b1;
            end else begin                       // first trial: MSB set, outputs shorted
              state   <= SEARCH;
              trim    <= 6'b100000;
              bit_i   <= 3'd5;
              ota_rst <= 1'b1;
            end
          end else begin
            count <= count + 5'd1;
          end
        end
        SEARCH: begin
          ota_rst <= 1'b0;
          cmp_en  <= (count == 5'(CYC_PER_BIT - 2));
          if (count == 5'(CYC_PER_BIT - 1)) begin  // decision of the trial bit
            count <= '0;
            if (cmp) trim[bit_i] <= 1'b0;
            if (bit_i == 3'd0) begin
              state <= DONE;
              cal   <= 1'b0;
            end else begin
              bit_i            <= bit_i - 3'd1;
              trim[bit_i - 1]  <= 1'b1;
              ota_rst          <= 1'b1;
            end
          end else begin
            count <= count + 5'd1;
          end
        end
        default: begin                           // DONE: code held, ready one cycle after cal
          ota_rst <= 1'b0;
          cmp_en  <= 1'b0;
          ready   <= 1'b1;
        end
      endcase
    end
endmodule
