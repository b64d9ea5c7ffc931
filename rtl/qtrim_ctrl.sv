module qtrim_ctrl #(
  parameter logic [5:0] C_NOM     = 6'd22,
  parameter logic [5:0] N_B       = 6'd28,
  parameter logic [5:0] EDGE_LOW  = 6'd28,
  parameter logic [5:0] EDGE_HIGH = 6'd58
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       done_kept,
  input  logic       pd_req,
  input  logic       cal_req,
  input  logic       trip,
  output logic [5:0] trial,
  output logic       busy,
  output logic       store,
  output logic       kick,
  output logic       mute,
  output logic       sleep,
  output logic       err
);

  // C_NOM is the reset code of the retained register in aon; the logic never loads it

  // step phases: quench, a code STAIR below the trial, then the trial code with the kick and
  // its window, armed in the last four
  localparam logic [3:0] TRIAL = 4'd1;
  localparam logic [3:0] ARMED = 4'd5;
  localparam logic [3:0] LAST  = 4'd8;

  // a code step kicks the section through the offset of the feedback cell, and near the edge
  // that ring outlasts the window; most of the step is taken while the section is still well
  // damped, so the step with the kick is small
  localparam logic [5:0] STAIR = 6'd8;

  // finish phases: quench, final code, store, hold
  localparam logic [3:0] STORE = 4'd2;
  localparam logic [3:0] HOLD  = 4'd3;

  // positions 5 to 0 are the bits under trial
  localparam logic [2:0] SETTLE = 3'd6;
  localparam logic [2:0] FINISH = 3'd7;

  // reset synchroniser and cal_req edge, on the free-running clock
  logic reset_meta, ready;
  logic request_meta, request_sync, request_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {ready, reset_meta} <= 2'b00;
    else          {ready, reset_meta} <= {reset_meta, 1'b1};

  // the edge detector resets to ones, so a cal_req held high through a wake
  // counts only after it has been seen low
  always_ff @(posedge clk or negedge ready)
    if (!ready) {request_last, request_sync, request_meta} <= 3'b111;
    else        {request_last, request_sync, request_meta} <= {request_sync, request_meta, cal_req};

  // start: power-on at once, cal_req only while pd_req is low
  logic running;
  logic start;

  assign start = ready && !running && (!done_kept || request_sync && !request_last && !pd_req);

  // search state, clocked only while a search runs or starts
  logic       gated_clk;
  logic       trip_meta, trip_sync;
  logic [3:0] phase;
  logic [2:0] position;
  logic [5:0] result;

  qtrim_clock_gate gate (.clk(clk), .enable(running || start), .gated_clk(gated_clk));

  always_ff @(posedge gated_clk or negedge ready)
    if (!ready) {trip_sync, trip_meta} <= 2'b00;
    else        {trip_sync, trip_meta} <= {trip_meta, trip};

  // the start cycle is the first settle cycle
  always_ff @(posedge gated_clk or negedge ready)
    if (!ready) begin
      running  <= 1'b0;
      phase    <= '0;
      position <= '0;
      result   <= '0;
    end else if (start) begin
      running  <= 1'b1;
      phase    <= '0;
      position <= SETTLE;
      result   <= '0;
    end else if (running) begin
      case (position)
        SETTLE: begin
          position <= 3'd5;
          result   <= 6'b100000;
        end
        FINISH: begin
          phase   <= phase + 4'd1;
          running <= phase != HOLD;
        end
        default: begin
          if (phase >= ARMED && trip_sync)
            result[position] <= 1'b0;

          if (phase != LAST) begin
            phase <= phase + 4'd1;
          end else begin
            phase <= '0;
            if (position == 3'd0) begin
              position <= FINISH;
            end else begin
              position <= position - 3'd1;
              result[position - 3'd1] <= 1'b1;
            end
          end
        end
      endcase
    end

  // outputs
  logic stepping, finished;

  assign stepping = running && position < SETTLE;
  assign finished = position == FINISH && phase != 4'd0 && !start;

  logic [5:0] stair_code;

  assign stair_code = result > STAIR ? result - STAIR : 6'd0;
  assign trial = finished ? result - N_B :
                 stepping && phase == TRIAL ? stair_code :
                 stepping && phase != 4'd0 ? result : 6'd0;
  assign err   = result == 6'd63 || result < EDGE_LOW || result > EDGE_HIGH;
  assign busy  = running || start;
  assign store = running && position == FINISH && phase == STORE;
  assign kick  = stepping && phase > TRIAL;
  assign mute  = busy;

  // pd follows pd_req without a clock edge outside a search
  assign sleep = pd_req && ready && done_kept && !running;

endmodule
