module qtrim_ctrl #(
  parameter logic [5:0] C_NOM     = 6'd22,
  parameter logic [5:0] N_B       = 6'd28,
  parameter logic [5:0] EDGE_LOW  = 6'd28,
  parameter logic [5:0] EDGE_HIGH = 6'd58
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       pd_req,
  input  logic       cal_req,
  input  logic       trip,
  output logic [5:0] code,
  output logic       kick,
  output logic       mute,
  output logic       pd,
  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_err
);

  // step phases: quench, trial code, then a kick and the window
  localparam logic [3:0] QUENCH     = 4'd0;
  localparam logic [3:0] TRIAL      = 4'd1;
  localparam logic [3:0] ARMED      = 4'd5;
  localparam logic [3:0] LAST_PHASE = 4'd8;
  localparam logic [3:0] LAST_SETTLE = 4'd1;

  // bit index 6 is the settle step and 7 the load cycle
  localparam logic [2:0] SETTLE = 3'd6;
  localparam logic [2:0] LOAD   = 3'd7;

  // reset synchroniser and cal_req edge, on the free-running clock
  logic reset_meta, reset_n;
  logic request_meta, request_sync, request_last;

  always_ff @(posedge clk or negedge por_n)
    if (!por_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {request_last, request_sync, request_meta} <= 3'b000;
    else          {request_last, request_sync, request_meta} <= {request_sync, request_meta, cal_req};

  logic busy;
  logic start;

  assign start = request_sync && !request_last && !pd_req && !busy;

  // search state, clocked only while a search runs or starts
  logic       gated_clk;
  logic [3:0] phase;
  logic [2:0] position;
  logic [5:0] result;
  logic [5:0] held_code;
  logic       done;
  logic       error;
  logic       trip_meta, trip_sync;

  // the clock also runs in reset, so the search state is reset by a clock
  // edge when por_n is low from the start
  qtrim_clock_gate gate (.clk(clk), .enable(busy || start || !reset_n), .gated_clk(gated_clk));

  logic       last_phase;
  logic       quench;
  logic [5:0] edge_code;
  logic [6:0] backed_off;

  assign last_phase = position == SETTLE ? phase == LAST_SETTLE : phase == LAST_PHASE;
  assign quench     = position == LOAD || phase == QUENCH;
  assign edge_code  = result;
  assign backed_off = {1'b0, edge_code} - {1'b0, N_B};

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) {trip_sync, trip_meta} <= 2'b00;
    else          {trip_sync, trip_meta} <= {trip_meta, trip};

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      busy      <= 1'b1;
      phase     <= '0;
      position  <= SETTLE;
      result    <= '0;
      held_code <= C_NOM;
      done      <= 1'b0;
      error     <= 1'b0;
    end else if (start) begin
      busy     <= 1'b1;
      phase    <= '0;
      position <= SETTLE;
      result   <= '0;
      done     <= 1'b0;
      error    <= 1'b0;
    end else if (busy) begin
      if (position == LOAD) begin
        busy <= 1'b0;
        done <= 1'b1;
        if (edge_code == 6'd63) begin
          error <= 1'b1;
        end else begin
          error     <= edge_code < EDGE_LOW || edge_code > EDGE_HIGH;
          held_code <= backed_off[6] ? 6'd0 : backed_off[5:0];
        end
      end else begin
        if (position != SETTLE && phase >= ARMED && trip_sync)
          result[position] <= 1'b0;

        if (!last_phase) begin
          phase <= phase + 4'd1;
        end else begin
          phase <= '0;
          if (position == SETTLE) begin
            position <= 3'd5;
            result   <= 6'b100000;
          end else if (position == 3'd0) begin
            position <= LOAD;
          end else begin
            position <= position - 3'd1;
            result[position - 3'd1] <= 1'b1;
          end
        end
      end
    end

  // outputs; pd follows pd_req without a clock edge outside a search
  logic searching;

  assign searching = busy && reset_n && position != SETTLE;
  assign code      = !busy || !reset_n ? held_code : position == SETTLE ? held_code : quench ? 6'd0 : result;
  assign kick      = searching && position != LOAD && phase > TRIAL;
  assign mute      = busy && reset_n;
  assign pd        = busy && reset_n ? 1'b0 : pd_req;
  assign cal_busy  = busy && reset_n;
  assign cal_done  = done;
  assign cal_err   = error;

endmodule
