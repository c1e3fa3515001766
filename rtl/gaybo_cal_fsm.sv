// Offset-trim controller: a successive-approximation search of the trim code at every reset release.
`timescale 1ns/10ps
module gaybo_cal_fsm #(
    parameter int N_WAIT      = 24,  // cycles for bias and CMFB to settle (budget 2 us)
    parameter int CYC_PER_BIT = 8,   // 1 reset cycle + ~6.5 cycles of open-loop integration
    parameter logic [5:0] TRIM_FIXED = 6'd32  // exactly zero trim (fixed unit cell)
) (
    input  logic       clk,      // ph1; decisions on its rising edge
    input  logic       rst_n,    // asynchronous in, synchronous out
    input  logic       test,     // at release: load TRIM_FIXED, no search
    input  logic       cmp,      // 1 = outp above outn, latched in ph2
    output logic       ota_rst,  // S4 closed: first cycle of a trial
    output logic       cmp_en,   // comparator fires: last cycle of a trial
    output logic       cal,      // S1, S3 open; S2, S2x closed
    output logic       ready,    // samples valid
    output logic [5:0] trim      // offset binary, 32 = no trim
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
            // A higher code moves outp - outn up, so outp above outn clears the bit.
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
