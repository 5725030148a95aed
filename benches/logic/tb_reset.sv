// Doolga control logic reset test

`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 500.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       pd;
  logic [7:0] gain;
  logic [7:0] g_core;
  logic       pd_core;
  logic       pre_core;
  logic       ready;

  int unknowns = 0;
  int checks = 0;

  doolga_ctrl dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .gain(gain),
    .g_core(g_core), .pd_core(pd_core), .pre_core(pre_core), .ready(ready)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // count every output bit that is unknown or floating
  task automatic check(input string where);
    logic [10:0] outputs;
    outputs = {g_core, pd_core, pre_core, ready};
    checks++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknowns++;
        $display("UNKNOWN %t: %s: g_core %b pd_core %b pre_core %b ready %b",
                 $realtime, where, g_core, pd_core, pre_core, ready);
        break;
      end
  endtask

  // reset values while RST_N is low
  task automatic check_reset(input string where);
    check(where);
    if (g_core !== 8'd0 || pd_core !== 1'b1 || pre_core !== 1'b1 || ready !== 1'b0) begin
      unknowns++;
      $display("WRONG %t: %s: g_core %b pd_core %b pre_core %b ready %b, expected the reset state",
               $realtime, where, g_core, pd_core, pre_core, ready);
    end
  endtask

  // check after each clock edge while a phase runs
  task automatic run_checked(input int periods, input string where, input bit in_reset);
    repeat (2 * periods) begin
      @(clk);
      #1;
      if (in_reset) check_reset(where);
      else check(where);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset with the clock stopped and every other input unknown
    #1 rst_n = 1'b0;
    #1 check_reset("reset, clock stopped, PD unknown");
    pd = 1'b0;
    #1 check_reset("reset, clock stopped, PD low");
    pd = 1'b1;
    #1 check_reset("reset, clock stopped, PD high");
    pd = 1'bx;

    // clock running in reset, inputs still unknown
    #10 clock_on = 1'b1;
    run_checked(3, "reset, clock running, inputs unknown", 1'b1);

    // release with PD low and a known word, through the wake-up count
    gain = 8'd165;
    pd = 1'b0;
    #7 rst_n = 1'b1;
    run_checked(10, "running after reset", 1'b0);
    if (ready !== 1'b1 || g_core !== 8'd165) begin
      unknowns++;
      $display("WRONG %t: not awake after reset: ready %b g_core %0d", $realtime, ready, g_core);
    end

    // reset in the middle of the count, with the clock high and the word unknown
    pd = 1'b1;
    #(PERIOD) pd = 1'b0;
    repeat (3) @(posedge clk);
    #20 gain = 8'bx;
    rst_n = 1'b0;
    #1 check_reset("reset during the wake-up count");
    run_checked(2, "reset during the wake-up count", 1'b1);
    gain = 8'd64;
    rst_n = 1'b1;
    run_checked(10, "running after the second reset", 1'b0);

    // reset in power-down with the clock stopped low
    pd = 1'b1;
    #(PERIOD) clock_on = 1'b0;
    #(PERIOD) rst_n = 1'b0;
    #1 check_reset("reset in power-down, clock stopped");
    pd = 1'b0;
    #1 check_reset("reset in power-down, clock stopped, PD released");
    #(PERIOD) rst_n = 1'b1;
    clock_on = 1'b1;
    run_checked(10, "running after the third reset", 1'b0);

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
