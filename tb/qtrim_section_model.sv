`timescale 1ns/1ps

// behavioural section and detector
module qtrim_section_model #(
  parameter realtime TRIP_DELAY   = 6000.0,
  parameter realtime TRIP_RELEASE = 1500.0
) (
  input  logic [6:0] edge_code,
  input  logic [5:0] code,
  input  logic       kick,
  input  logic       pd,
  output logic       trip
);

  // a kick rings up above the edge while powered, and the quench or pd stops it
  logic ringing = 1'b0;

  always @(posedge kick) ringing = !pd && code > edge_code;

  always @(code, pd, edge_code)
    if (pd || code <= edge_code) ringing = 1'b0;

  // inertial, so a ring shorter than the detector's delay never trips
  assign #(TRIP_DELAY, TRIP_RELEASE) trip = ringing;

endmodule
