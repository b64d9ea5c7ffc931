`timescale 1ns/1ps

// behavioural section and detector: a kick rings up while the DAC code lies above the
// edge and the analog is powered, and trip follows the ring after the detector's delay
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

  logic ringing = 1'b0;

  always @(posedge kick) ringing = !pd && code > edge_code;

  always @(code, pd, edge_code)
    if (pd || code <= edge_code) ringing = 1'b0;

  assign #(TRIP_DELAY, TRIP_RELEASE) trip = ringing;

endmodule
