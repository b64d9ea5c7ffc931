`timescale 1ns/1ps

// Self-checking bench of qtrim_ctrl around a behavioural section: a trial code above the edge
// oscillates, and trip follows a few microseconds after the kick while the analog is powered.
// It also counts unknown outputs from power-up on (reset_unknowns).
module qtrim_ctrl_tb;

  localparam real PERIOD = 4000.0;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       pd_req = 1'b0;
  logic       cal_req = 1'b0;
  logic       trip = 1'b0;
  logic [5:0] code;
  logic       kick, mute, pd, cal_busy, cal_done, cal_err;

  qtrim_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // behavioural section and detector
  int edge_code = 44;
  bit oscillating;

  always @(code or kick or pd) begin
    oscillating = !pd && kick && code > edge_code;
    if (!oscillating) trip <= #1500 1'b0;
  end

  always @(posedge kick)
    if (!pd && code > edge_code) trip <= #6000 (!pd && kick && code > edge_code);

  int failures = 0;
  int unknowns = 0;

  // reset test: no output may be unknown, from power-up on
  function automatic bit any_unknown();
    logic [11:0] outputs;
    outputs = {code, kick, mute, pd, cal_busy, cal_done, cal_err};
    return $isunknown(outputs);
  endfunction

  always @(negedge clk)
    if (any_unknown()) begin
      unknowns++;
      $display("unknown output at %t: code=%b kick=%b mute=%b pd=%b busy=%b done=%b err=%b", $time, code, kick, mute,
               pd, cal_busy, cal_done, cal_err);
    end

  task automatic check(bit condition, string what);
    if (!condition) begin
      failures++;
      $display("failure at %t: %s (code %0d, done %b, err %b, busy %b, pd %b)", $time, what, code, cal_done,
               cal_err, cal_busy, pd);
    end
  endtask

  task automatic wait_done(int cycles = 70);
    repeat (cycles) begin
      @(negedge clk);
      if (cal_done && !cal_busy) return;
    end
    check(0, "search did not complete");
  endtask

  task automatic power_on(int edge_at);
    edge_code = edge_at;
    por_n = 1'b0;
    repeat (3) @(negedge clk);
    check(code == dut.C_NOM, "reset loads C_NOM");
    check(!mute && !cal_busy && !cal_done, "outputs idle in reset");
    por_n = 1'b1;
  endtask

  task automatic request_search();
    @(negedge clk) cal_req = 1'b1;
    repeat (3) @(negedge clk);
    cal_req = 1'b0;
  endtask

  // search monitors: the analog stays on, and the kick falls only into a quench (code 0)
  always @(negedge clk)
    if (cal_busy) begin
      check(mute, "mute high during a search");
      check(!pd, "pd held low during a search");
    end

  always @(negedge kick) if (por_n) #1 check(code == 0, "kick falls only in a quench");

  int start_cycle, cycles, edges;

  initial begin
    $timeformat(-6, 1, " us", 0);

    // power-on search with the edge inside the accepted range
    power_on(44);
    start_cycle = $rtoi($time / PERIOD);
    wait_done();
    cycles = $rtoi($time / PERIOD) - start_cycle;
    check(code == 44 - dut.N_B && !cal_err, "edge 44 gives its code");
    check(cycles <= 60, $sformatf("search took %0d cycles", cycles));

    // the code is held through power-down, and pd follows pd_req without a clock edge
    @(negedge clk);
    #100 pd_req = 1'b1;
    #10 check(pd, "pd follows pd_req at once");
    repeat (20) @(negedge clk);
    check(code == 44 - dut.N_B, "code held in power-down");

    // the clock is gated while no search runs
    begin
      edges = 0;
      fork
        begin : count
          forever @(posedge dut.gated_clk) edges++;
        end
        repeat (10) @(negedge clk);
      join_any
      disable count;
      check(edges == 0, $sformatf("gated clock ran %0d edges while idle", edges));
    end

    // cal_req while asleep starts nothing
    request_search();
    repeat (5) @(negedge clk);
    check(!cal_busy && cal_done && code == 44 - dut.N_B, "cal_req ignored while pd_req is high");
    pd_req = 1'b0;
    #10 check(!pd, "pd falls with pd_req");

    // a new search clears cal_done, and pd_req raised during it waits for its end
    edge_code = 50;
    request_search();
    repeat (2) @(negedge clk);
    check(cal_busy && !cal_done, "cal_req starts a search and clears cal_done");
    repeat (10) @(negedge clk);
    pd_req = 1'b1;
    wait_done();
    check(code == 50 - dut.N_B && !cal_err, "edge 50 gives its code");
    @(negedge clk);
    check(pd, "pd_req takes effect after the search");
    pd_req = 1'b0;

    // edges outside the accepted range
    power_on(20);
    wait_done();
    check(code == 0 && cal_err, "edge 20 saturates at code 0 with cal_err");

    power_on(61);
    wait_done();
    check(code == 61 - dut.N_B && cal_err, "edge 61 sets cal_err and loads its code");

    // no trip at all keeps the previous code
    power_on(44);
    wait_done();
    edge_code = 63;
    request_search();
    repeat (2) @(negedge clk);
    wait_done();
    check(code == 44 - dut.N_B && cal_err, "no trip keeps the previous code with cal_err");

    // every edge code in range
    for (int trial_edge = dut.EDGE_LOW; trial_edge <= dut.EDGE_HIGH; trial_edge += 5) begin
      power_on(trial_edge);
      wait_done();
      check(code == trial_edge - dut.N_B && !cal_err, $sformatf("edge %0d", trial_edge));
    end

    // a second reset with the clock stopped between edges, then pd_req in reset
    @(negedge clk);
    por_n = 1'b0;
    #1000 check(!any_unknown() && code == dut.C_NOM, "second reset between clock edges");
    pd_req = 1'b1;
    #10 check(pd && !any_unknown(), "pd_req in reset");

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
