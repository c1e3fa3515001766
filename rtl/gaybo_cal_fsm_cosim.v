// d_cosim wrapper of gaybo_cal_fsm, one vector each way because vlnggen reorders ports.
`timescale 1ns/10ps
module gaybo_cal_fsm_cosim (
    input  wire [3:0] din,   // {cmp, test, rst_n, clk}
    output wire [9:0] dout   // {ota_rst, cmp_en, cal, ready, trim[5:0]}
);
  wire       ota_rst, cmp_en, cal, ready;
  wire [5:0] trim;
  gaybo_cal_fsm u_fsm (
      .clk(din[0]), .rst_n(din[1]), .test(din[2]), .cmp(din[3]),
      .ota_rst(ota_rst), .cmp_en(cmp_en), .cal(cal), .ready(ready), .trim(trim)
  );
  assign dout = {ota_rst, cmp_en, cal, ready, trim};
endmodule
