`timescale 1ns/1ps

module qtrim_reset_tb;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       pd_req = 1'b0;
  logic       cal_req = 1'b0;
  logic       trip = 1'b0;
  logic [5:0] code;
  logic       kick, mute, pd, cal_busy, cal_done, cal_err;

  qtrim_ctrl dut (.*);

  always #2000 clk = !clk;

  int unknowns = 0;

  task automatic check(string when);
    logic [11:0] outputs;
    outputs = {code, kick, mute, pd, cal_busy, cal_done, cal_err};
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output %s: code=%b kick=%b mute=%b pd=%b busy=%b done=%b err=%b",
               when, code, kick, mute, pd, cal_busy, cal_done, cal_err);
    end
  endtask

  initial begin
    // reset from power-up with the clock running, then with it stopped
    repeat (3) @(negedge clk) check("in reset");
    por_n = 1'b1;
    repeat (70) @(negedge clk) check("after reset");
    por_n = 1'b0;
    #1000 check("in a second reset");
    pd_req = 1'b1;
    #10 check("with pd_req in reset");
    if (code !== 6'd24) begin
      unknowns++;
      $display("code in reset is %0d, not C_NOM", code);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
