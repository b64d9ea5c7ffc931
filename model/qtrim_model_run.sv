`timescale 1ns/1ps

// the IP from power-on, timed as benches/cal.sp; +code=N runs the section alone at that code
module qtrim_model_run;

  localparam realtime PERIOD = 4000.0;

  real   stop_us = 345.0;
  real   record_ns = 10.0;
  int    fixed_code = -1;
  string record_path = "model.txt";

  // pins
  logic clk = 1'b0;
  logic por_n = 1'b0;
  logic pd_req = 1'b0;
  logic cal_req = 1'b0;
  real  vin = 0.0;

  // between aon, the logic and the section
  logic       rail_on, logic_reset_n, done_kept, logic_pd_req;
  logic [5:0] trial, code, section_code;
  logic       busy, store, kick_in, mute_in, sleep, err;
  logic       kick, mute, pd, cal_busy, cal_done, cal_err, trip;
  real        v1, v2;

  qtrim_aon_model aon (.*);

  qtrim_ctrl ctrl (
    .clk      (clk),
    .reset_n  (logic_reset_n),
    .done_kept(done_kept),
    .pd_req   (logic_pd_req),
    .cal_req  (cal_req),
    .trip     (trip),
    .trial    (trial),
    .busy     (busy),
    .store    (store),
    .kick     (kick_in),
    .mute     (mute_in),
    .sleep    (sleep),
    .err      (err)
  );

  logic fixed;

  assign section_code = fixed ? fixed_code[5:0] : code;

  qtrim_section section (
    .vin (vin),
    .code(section_code),
    .kick(fixed ? 1'b0 : kick),
    .mute(fixed ? 1'b0 : mute),
    .pd  (fixed ? 1'b0 : pd),
    .v1  (v1),
    .v2  (v2),
    .trip(trip)
  );

  initial begin
    void'($value$plusargs("code=%d", fixed_code));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("record_ns=%f", record_ns));
    void'($value$plusargs("record=%s", record_path));
    fixed = fixed_code >= 0;
  end

  // clock from 2 us
  initial begin
    #2000.0;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // stimulus
  initial begin
    #5000.0 vin = 0.04;
    if (!fixed) begin
      #25000.0 por_n = 1'b1;
      #290000.0 vin = 0.0;
    end
  end

  // record: time, bp, cal_done, code, cal_err
  int file;

  initial begin
    #1.0;
    file = $fopen(record_path, "w");
    if (file == 0) begin
      $display("error: cannot write %s", record_path);
      $finish(1);
    end
    while ($realtime < stop_us * 1000.0) begin
      $fwrite(file, "%.6e %.6e %0d %0d %0d\n", 1e-9 * $realtime, v1 - v2, cal_done, section_code, cal_err);
      #(record_ns);
    end
    $fclose(file);
    $display("cal_done = %0d", cal_done);
    $display("cal_err = %0d", cal_err);
    $display("code = %0d", section_code);
    $finish(0);
  end

endmodule
