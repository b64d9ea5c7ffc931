`timescale 1ns/1ps

// behavioural model of aon
module qtrim_aon_model #(
  parameter logic [5:0] C_NOM     = 6'd22,
  parameter realtime    RAIL_RISE = 1000.0
) (
  input  logic       por_n,
  input  logic       pd_req,
  output logic       rail_on,
  output logic       logic_reset_n,
  output logic       done_kept,
  output logic       logic_pd_req,
  input  logic [5:0] trial,
  input  logic       busy,
  input  logic       store,
  input  logic       kick_in,
  input  logic       mute_in,
  input  logic       sleep,
  input  logic       err,
  output logic [5:0] code,
  output logic       kick,
  output logic       mute,
  output logic       pd,
  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_err
);

  // isolation
  logic busy_isolated, store_isolated, sleep_isolated;

  assign busy_isolated  = logic_reset_n && busy;
  assign store_isolated = logic_reset_n && store;
  assign sleep_isolated = logic_reset_n && sleep;
  assign kick           = logic_reset_n && kick_in;
  assign mute           = logic_reset_n && mute_in;

  // sleep latch, reset dominant
  always_latch
    if (!por_n || !pd_req) pd = 1'b0;
    else if (sleep_isolated) pd = 1'b1;

  // header and rail detector: the rail is good RAIL_RISE after the header turns on,
  // and fails at once when it turns off
  logic rail_good;

  assign rail_on = !pd;
  assign #(RAIL_RISE, 0) rail_good = rail_on;

  assign logic_reset_n = por_n && !pd && rail_good;
  assign logic_pd_req  = pd_req;

  // retained register, code only without err
  logic [5:0] code_kept;
  logic       err_kept;

  always_latch
    if (!por_n) begin
      code_kept = C_NOM;
      done_kept = 1'b0;
      err_kept  = 1'b0;
    end else if (store_isolated) begin
      done_kept = 1'b1;
      err_kept  = err;
      if (!err) code_kept = trial;
    end

  assign code     = busy_isolated ? trial : code_kept;
  assign cal_busy = busy_isolated;
  assign cal_done = done_kept;
  assign cal_err  = err_kept;

endmodule
