module qtrim_cosim (
  input  logic [4:0]  in,
  output logic [11:0] out
);

  // one vector each way, because vlnggen reorders the ports of the top module
  qtrim_ctrl ctrl (
    .clk     (in[0]),
    .por_n   (in[1]),
    .pd_req  (in[2]),
    .cal_req (in[3]),
    .trip    (in[4]),
    .code    (out[5:0]),
    .kick    (out[6]),
    .mute    (out[7]),
    .pd      (out[8]),
    .cal_busy(out[9]),
    .cal_done(out[10]),
    .cal_err (out[11])
  );

endmodule
