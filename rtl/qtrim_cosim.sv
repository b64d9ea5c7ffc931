module qtrim_cosim (
  input  logic [5:0]  in,
  output logic [11:0] out
);

  // one vector each way, because vlnggen reorders the ports of the top module
  qtrim_ctrl ctrl (
    .clk      (in[0]),
    .reset_n  (in[1]),
    .done_kept(in[2]),
    .pd_req   (in[3]),
    .cal_req  (in[4]),
    .trip     (in[5]),
    .trial    (out[5:0]),
    .busy     (out[6]),
    .store    (out[7]),
    .kick     (out[8]),
    .mute     (out[9]),
    .sleep    (out[10]),
    .err      (out[11])
  );

endmodule
