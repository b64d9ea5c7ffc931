`timescale 1ns/1ps

module qtrim_ctrl_tb;

  localparam realtime PERIOD = 4000.0;

  // IP pins
  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       pd_req = 1'b0;
  logic       cal_req = 1'b0;
  logic [5:0] code;
  logic       kick, mute, pd, cal_busy, cal_done, cal_err;

  // between aon and the logic
  logic       rail_on, logic_reset_n, done_kept, logic_pd_req;
  logic [5:0] trial;
  logic       busy, store, kick_in, mute_in, sleep, err;

  // section
  logic [6:0] edge_code = 7'd44;
  logic       trip;
  real        vin = 0.0;
  real        v1, v2;

  always #(PERIOD / 2) clk = !clk;

  qtrim_aon_model aon (.*);

  qtrim_section section (.*);

  // the model's edge is put 0.4 LSB below edge_code: with the tt parameters a trial 0.4 LSB above
  // the edge grows too slowly to trip inside the window, and one 1.4 LSB above it trips
  always @(edge_code) begin
    section.search_edge = section.alpha_pedestal + section.alpha_lsb * (edge_code - 0.4);
    section.edge_alpha  = section.search_edge;
    section.derive();
  end

  // the logic's pin cells sit behind the header, so its inputs read unknown while the rail is off
  logic pin_clk, pin_reset_n, pin_done_kept, pin_pd_req, pin_cal_req, pin_trip;

  assign {pin_clk, pin_reset_n, pin_done_kept, pin_pd_req, pin_cal_req, pin_trip} =
      rail_on ? {clk, logic_reset_n, done_kept, logic_pd_req, cal_req, trip} : 6'bx;

  qtrim_ctrl dut (
    .clk      (pin_clk),
    .reset_n  (pin_reset_n),
    .done_kept(pin_done_kept),
    .pd_req   (pin_pd_req),
    .cal_req  (pin_cal_req),
    .trip     (pin_trip),
    .trial    (trial),
    .busy     (busy),
    .store    (store),
    .kick     (kick_in),
    .mute     (mute_in),
    .sleep    (sleep),
    .err      (err)
  );

  // failures
  int    failures = 0;
  int    unknowns = 0;
  string case_name = "power-on";

  task automatic check(bit condition, string what);
    if (!condition) begin
      failures++;
      $display("failure at %t, %s: %s (code %0d, busy %b, done %b, err %b, pd %b)", $realtime, case_name, what,
               code, cal_busy, cal_done, cal_err, pd);
    end
  endtask

  // the reduction gives x for any unknown bit; Icarus's $isunknown misreads concatenations
  function automatic bit unknown(logic [31:0] value);
    return ^value === 1'bx;
  endfunction

  // unknowns between clock edges: the IP's outputs from power-up on, the logic's while isolation is open
  initial begin
    #(PERIOD / 8);
    forever begin
      if (unknown({code, kick, mute, pd, cal_busy, cal_done, cal_err}) ||
          logic_reset_n && unknown({trial, busy, store, kick_in, mute_in, sleep, err})) begin
        unknowns++;
        if (unknowns <= 10)
          $display("unknown at %t, %s: code %b kick %b mute %b pd %b busy %b done %b err %b, isolation %b, logic %b",
                   $realtime, case_name, code, kick, mute, pd, cal_busy, cal_done, cal_err, logic_reset_n,
                   {trial, busy, store, kick_in, mute_in, sleep, err});
      end
      #(PERIOD / 4);
    end
  end

  // flops of the logic, lost with the rail and checked when isolation opens
  string flop_names[$];

  `define FLOP(name) \
    if (lose) begin force dut.name = 'x; release dut.name; end \
    else check(!unknown(dut.name), {`"name`", " unknown when isolation opens"}); \
    flop_names.push_back(`"name`");

  task automatic flops(bit lose);
    flop_names.delete();
    `FLOP(reset_meta)
    `FLOP(ready)
    `FLOP(request_meta)
    `FLOP(request_sync)
    `FLOP(request_last)
    `FLOP(trip_meta)
    `FLOP(trip_sync)
    `FLOP(running)
    `FLOP(phase)
    `FLOP(position)
    `FLOP(result)
  endtask

  // the state is dropped 1 ns after the rail, once the pins are unknown, so that no clock
  // edge can write a known value back; the clock gate's latch goes too
  always @(negedge rail_on) begin
    #1 flops(1);
    force dut.gate.enable_latched = 1'bx;
    release dut.gate.enable_latched;
    check(unknown({dut.phase, dut.ready, dut.gate.enable_latched}), "state lost with the rail");
  end

  always @(posedge logic_reset_n) flops(0);

  // the gate's latch has no reset and clears in the low half of the clock
  always @(posedge dut.ready) check(!unknown(dut.gate.enable_latched), "clock gate latch known at reset release");

  // flop list against the RTL's always_ff blocks
  function automatic bit contains(string text, string word);
    for (int i = 0; i + word.len() <= text.len(); i++)
      if (text.substr(i, i + word.len() - 1) == word) return 1;
    return 0;
  endfunction

  function automatic bit is_name(byte letter);
    return letter >= "a" && letter <= "z" || letter >= "A" && letter <= "Z" || letter >= "0" && letter <= "9" ||
           letter == "_";
  endfunction

  // names left of a nonblocking assignment
  string rtl_names[$];

  function automatic void targets(string text);
    int last = text.len() - 1;
    int first, start;

    while (last >= 0 && text[last] == " ") last--;
    if (last >= 0 && text[last] == "]") begin
      while (last >= 0 && text[last] != "[") last--;
      last--;
    end
    while (last >= 0 && text[last] == " ") last--;

    if (last >= 0 && text[last] == "}") begin
      first = last;
      while (first > 0 && text[first] != "{") first--;
      for (int i = first + 1; i < last; i++)
        if (text[i] == "[") begin
          while (i < last && text[i] != "]") i++;
        end else if (is_name(text[i])) begin
          start = i;
          while (i + 1 < last && is_name(text[i + 1])) i++;
          rtl_names.push_back(text.substr(start, i));
        end
    end else begin
      first = last;
      while (first > 0 && is_name(text[first - 1])) first--;
      rtl_names.push_back(text.substr(first, last));
    end
  endfunction

  task automatic check_flop_list(string path);
    int    file;
    string line;
    bit    in_block = 0;

    file = $fopen(path, "r");
    if (file == 0) begin
      check(0, {"cannot read ", path});
      return;
    end

    while ($fgets(line, file)) begin
      for (int i = 0; i + 1 < line.len(); i++)
        if (line[i] == "/" && line[i + 1] == "/") line = line.substr(0, i - 1);
      if (contains(line, "always_ff")) in_block = 1;
      else if (contains(line, "assign") || contains(line, "always_comb") || contains(line, "always_latch") ||
               contains(line, "endmodule"))
        in_block = 0;
      if (in_block)
        for (int i = 1; i < line.len(); i++)
          if (line[i - 1] == "<" && line[i] == "=") targets(line.substr(0, i - 2));
    end
    $fclose(file);

    check(rtl_names.size() > 0, {"no flop found in ", path});
    for (int n = 0; n < rtl_names.size(); n++) begin
      bit listed = 0;
      for (int m = 0; m < flop_names.size(); m++) if (flop_names[m] == rtl_names[n]) listed = 1;
      check(listed, {"flop ", rtl_names[n], " is not set unknown at sleep"});
    end
  endtask

  // search monitors
  always @(negedge clk)
    if (cal_busy) begin
      check(mute, "mute high during a search");
      check(!pd, "pd low during a search");
    end

  // search schedule, cycle by cycle from the rise of busy: quench, the stair code, then the
  // trial code with the kick; a trip clears the bit under trial from the second armed cycle on
  int search_cycle = 0;
  int step, phase;

  always @(negedge clk)
    if (cal_busy) begin
      step  = (search_cycle - 2) / 9;
      phase = (search_cycle - 2) % 9;
      if (search_cycle < 2 || search_cycle == 56)
        check(code == 0 && !kick, $sformatf("code 0 and no kick in search cycle %0d", search_cycle));
      else if (search_cycle < 56)
        check(phase == 0 ? code == 0 && !kick :
              phase == 1 ? code == (dut.result > dut.STAIR ? dut.result - dut.STAIR : 0) && !kick :
              (code[5 - step] || phase > 5) && (code & (1 << 5 - step) - 1) == 0 && kick,
              $sformatf("trial of bit %0d in phase %0d", 5 - step, phase));
      else
        check(!kick && aon.store_isolated == (search_cycle == 58),
              $sformatf("end of search in cycle %0d", search_cycle));
      search_cycle++;
    end else begin
      search_cycle = 0;
    end

  // only the power-on search may start with pd_req high
  always @(posedge busy) if (busy === 1'b1) check(!pd_req || !done_kept, "search started with pd_req high");

  always @(negedge kick) #1 if (logic_reset_n) check(code == 0 && trial == 0, "kick falls only in a quench");

  always @(posedge dut.gated_clk) if (logic_reset_n) check(dut.busy, "gated clock edge outside a search");

  // store and search length
  realtime released, busy_rose, store_rose, store_fell, steady_since;
  int      stores, release_edges, store_edges;

  always @(posedge logic_reset_n) begin
    released = $realtime;
    release_edges = 0;
  end

  always @(posedge clk) release_edges++;

  always @(trial, err) steady_since = $realtime;

  always @(posedge cal_busy) begin
    busy_rose = $realtime;
    stores = 0;
  end

  always @(posedge aon.store_isolated) begin
    store_rose = $realtime;
    stores++;
    check(cal_busy, "store only in a search");
    check(steady_since <= store_rose - PERIOD, "trial and err steady from the cycle before store");
  end

  always @(negedge aon.store_isolated) begin
    store_fell = $realtime;
    store_edges = release_edges;
    check(store_fell - store_rose == PERIOD, $sformatf("store lasts %0.3f cycles", (store_fell - store_rose) / PERIOD));
  end

  always @(negedge cal_busy)
    if (logic_reset_n) begin
      check(stores == 1, $sformatf("%0d stores in a search", stores));
      check($realtime - store_fell == PERIOD, "busy falls one cycle after store");
      check(steady_since <= store_rose - PERIOD || steady_since == $realtime,
            "trial and err steady through the cycle after store");
      check($realtime - busy_rose == 60 * PERIOD,
            $sformatf("search took %0.2f cycles", ($realtime - busy_rose) / PERIOD));
    end

  // sequences
  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic power_on(int edge_at);
    edge_code = edge_at;
    por_n = 1'b0;
    cycles(2);
    check(code == dut.C_NOM && !cal_done && !cal_err && !cal_busy && !pd, "reset state of aon");
    por_n = 1'b1;
  endtask

  task automatic request();
    @(negedge clk) cal_req = 1'b1;
    cycles(3);
    cal_req = 1'b0;
  endtask

  // one whole search
  task automatic search(string what);
    int waited = 0;
    while (!cal_busy && waited < 6) begin
      @(negedge clk);
      waited++;
    end
    check(cal_busy, {what, ": search starts"});
    waited = 0;
    while (cal_busy && waited < 70) begin
      @(negedge clk);
      waited++;
    end
    check(!cal_busy, {what, ": search ends"});
  endtask

  // no search, code kept
  task automatic idle(int count, logic [5:0] kept, string what);
    repeat (count) begin
      @(negedge clk);
      check(!cal_busy && !mute && code == kept, {what, ": no search, code kept"});
    end
  endtask

  task automatic expect_code(int expected, bit error, string what);
    check(code == expected && cal_err == error && cal_done,
          $sformatf("%s gives code %0d, err %b", what, expected, error));
  endtask

  int edges;
  int outside[4] = '{20, 27, 59, 61};

  initial begin
    $timeformat(-6, 1, " us", 0);

    // power-on searches across the accepted edges
    for (int at = dut.EDGE_LOW; at <= dut.EDGE_HIGH; at++) begin
      power_on(at);
      search($sformatf("edge %0d", at));
      expect_code(at - dut.N_B, 0, $sformatf("edge %0d", at));
      check(store_edges == 61 && store_fell - released <= 62 * PERIOD,
            $sformatf("store ends at clock edge %0d after reset release", store_edges));
    end

    // gated clock while idle
    edges = 0;
    fork
      begin : count
        forever @(posedge dut.gated_clk) edges++;
      end
      idle(10, code, "idle after a search");
    join_any
    disable count;
    check(edges == 0, $sformatf("gated clock ran %0d edges while idle", edges));

    // P5: edges outside the accepted range
    case_name = "P5";
    foreach (outside[i]) begin
      power_on(outside[i]);
      search($sformatf("edge %0d", outside[i]));
      expect_code(dut.C_NOM, 1, $sformatf("edge %0d at power-on", outside[i]));
    end
    power_on(44);
    search("edge 44");
    foreach (outside[i]) begin
      edge_code = outside[i];
      request();
      search($sformatf("edge %0d", outside[i]));
      expect_code(44 - dut.N_B, 1, $sformatf("edge %0d after edge 44", outside[i]));
    end

    // P3: no trip at 63 after a good search
    case_name = "P3";
    power_on(50);
    search("edge 50");
    expect_code(50 - dut.N_B, 0, "edge 50");
    edge_code = 7'd63;
    request();
    search("no trip");
    expect_code(50 - dut.N_B, 1, "no trip after edge 50");
    edge_code = 7'd40;
    request();
    search("edge 40");
    expect_code(40 - dut.N_B, 0, "edge 40 after a failed search");

    // R10: pd without a clock edge, and a wake with done kept
    case_name = "R10";
    @(posedge clk) #100 pd_req = 1'b1;
    #10 check(pd, "pd rises with pd_req");
    idle(5, 40 - dut.N_B, "asleep");
    @(posedge clk) #300 pd_req = 1'b0;
    #10 check(!pd && code == 40 - dut.N_B, "pd falls with pd_req, retained code");
    idle(20, 40 - dut.N_B, "wake with done kept");

    // P1: sleep right after a search, and again after a wake
    case_name = "P1";
    edge_code = 7'd36;
    request();
    search("edge 36");
    pd_req = 1'b1;
    #10 check(pd, "sleep after a search");
    cycles(4);
    pd_req = 1'b0;
    idle(10, 36 - dut.N_B, "first wake");
    #1000 pd_req = 1'b1;
    cycles(4);
    #1000 pd_req = 1'b0;
    idle(10, 36 - dut.N_B, "second wake");

    // R9: cal_req with pd_req high, and pd_req during a search
    case_name = "R9";
    pd_req = 1'b1;
    cycles(2);
    request();
    idle(4, 36 - dut.N_B, "cal_req while asleep");
    pd_req = 1'b0;
    idle(6, 36 - dut.N_B, "wake after cal_req");
    @(negedge clk) {pd_req, cal_req} = 2'b11;
    idle(6, 36 - dut.N_B, "cal_req with pd_req");
    check(pd, "pd high with pd_req");
    {pd_req, cal_req} = 2'b00;
    cycles(4);

    edge_code = 7'd48;
    request();
    cycles(12);
    pd_req = 1'b1;
    search("pd_req in a search");
    #10 check(pd, "sleep at the end of the search");
    expect_code(48 - dut.N_B, 0, "edge 48");
    idle(4, 48 - dut.N_B, "asleep after the search");
    pd_req = 1'b0;
    idle(4, 48 - dut.N_B, "wake");

    // a cal_req edge that reaches the logic as the search ends, with pd_req high
    edge_code = 7'd38;
    request();
    cycles(12);
    pd_req = 1'b1;
    @(posedge aon.store_isolated) @(negedge clk) cal_req = 1'b1;
    @(negedge cal_busy) #10 check(pd, "sleep when a cal_req edge meets the end of a search");
    expect_code(38 - dut.N_B, 0, "edge 38");
    idle(6, 38 - dut.N_B, "cal_req edge at the end of a search");
    {pd_req, cal_req} = 2'b00;
    idle(4, 38 - dut.N_B, "wake");

    // P6: cal_req held high through a sleep and a wake
    case_name = "P6";
    edge_code = 7'd52;
    @(negedge clk) cal_req = 1'b1;
    search("cal_req rising");
    expect_code(52 - dut.N_B, 0, "edge 52");
    pd_req = 1'b1;
    cycles(4);
    pd_req = 1'b0;
    idle(10, 52 - dut.N_B, "cal_req held through a wake");
    cal_req = 1'b0;
    pd_req = 1'b1;
    cycles(2);
    cal_req = 1'b1;
    cycles(2);
    pd_req = 1'b0;
    idle(10, 52 - dut.N_B, "cal_req raised while asleep");
    cal_req = 1'b0;
    cycles(3);
    edge_code = 7'd42;
    cal_req = 1'b1;
    search("a later cal_req edge");
    expect_code(42 - dut.N_B, 0, "edge 42");
    cal_req = 1'b0;

    // P2: por_n during a sleep
    case_name = "P2";
    pd_req = 1'b1;
    cycles(4);
    edge_code = 7'd46;
    por_n = 1'b0;
    cycles(2);
    check(!pd && code == dut.C_NOM && !cal_done && !cal_err, "por_n clears the sleep latch and the register");
    por_n = 1'b1;
    search("power-on with pd_req high");
    #10 check(pd, "sleep after the power-on search");
    expect_code(46 - dut.N_B, 0, "edge 46");
    pd_req = 1'b0;
    idle(4, 46 - dut.N_B, "wake");

    case_name = "P1";
    check_flop_list("rtl/qtrim_ctrl.sv");

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
