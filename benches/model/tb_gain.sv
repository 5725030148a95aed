// Doolga model gain sequence

`timescale 1ns/1ps

module tb_gain;

  localparam real PERIOD = 500.0;
  localparam int  MAX_SAMPLES = 1024;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       pre = 1'b1;
  logic [7:0] g = 8'd0;
  real        vcm = 0.6;
  real        vinp, vinn, voutp, voutn;

  int  codes [MAX_SAMPLES];
  real inputs [MAX_SAMPLES];
  int  count = 0;

  doolga_model model (
    .clk(clk), .pd(pd), .pre(pre), .g(g),
    .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn)
  );

  // parameters and sequence written by scripts/model_bench.py
  `include "model_params.svh"

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    int  file, code, status;
    real value;

    // read the sequence: a code and a differential input for each sample
    if ($value$plusargs("vcm=%f", value)) vcm = value;
    file = $fopen("sequence.txt", "r");
    if (file == 0) begin
      $display("ERROR: no sequence.txt");
      $finish;
    end
    while (count < MAX_SAMPLES && $fscanf(file, "%d %f", code, value) == 2) begin
      codes[count] = code;
      inputs[count] = value;
      count++;
    end
    $fclose(file);
    if (count == 0) begin
      $display("ERROR: empty sequence");
      $finish;
    end

    g = codes[0];
    vinp = vcm + inputs[0] / 2;
    vinn = vcm - inputs[0] / 2;

    // Sample n is taken at the CLK falling edge at (n + 3) periods, as in the
    // transistor deck: its input is applied 1 ns after the falling edge before,
    // its word 0.2 ns after the rising edge before, and its output is read 1 ns
    // before the next falling edge.
    for (int step = 0; step < count + 1; step++) begin
      #(PERIOD * (step + 2) + 1.0 - $realtime);
      if (step < count) begin
        vinp = vcm + inputs[step] / 2;
        vinn = vcm - inputs[step] / 2;
      end

      #(PERIOD * (step + 2) + 250.2 - $realtime);
      if (step < count) g = codes[step];
      if (step == 0) begin
        #0.3 pre = 1'b0;
      end

      #(PERIOD * (step + 2) + 499.0 - $realtime);
      if (step >= 1)
        $display("sample %0d code %0d in %.9e out %.9e", step - 1, codes[step - 1],
                 inputs[step - 1], voutp - voutn);
    end
    $finish;
  end

endmodule
