// Doolga control logic around the model

`timescale 1ns/1ps

module tb_doolga;

  localparam real PERIOD = 500.0;
  localparam real VCM = 0.6;
  localparam real VIN = 0.02;
  localparam real SETTLED = 1e-3;
  localparam real GAIN_TOLERANCE_DB = 0.02;
  localparam int  MAX_SAMPLES = 64;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pd = 1'b0;
  logic [7:0] gain = 8'd0;
  logic [7:0] g_core;
  logic       pd_core;
  logic       pre_core;
  logic       ready;
  real        vinp = VCM + VIN / 2;
  real        vinn = VCM - VIN / 2;
  real        vcm = VCM;
  real        voutp;
  real        voutn;

  int  failures = 0;
  int  compares = 0;
  real calibrated [256];
  bit  have_gain [256];

  doolga_ctrl dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .gain(gain),
    .g_core(g_core), .pd_core(pd_core), .pre_core(pre_core), .ready(ready)
  );

  doolga_model model (
    .clk(clk), .pd(pd_core), .pre(pre_core), .g(g_core),
    .vinp(vinp), .vinn(vinn), .vcm(vcm), .voutp(voutp), .voutn(voutn)
  );

  // clock, rising at 250 ns and every period after
  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %t: %s", $realtime, text);
  endtask

  function automatic real to_db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // reference behaviour, written from the port table
  logic       ref_meta = 1'b0;
  logic       ref_awake = 1'b0;
  int         ref_count = 0;
  logic [7:0] ref_g = 8'd0;
  bit         expect_gated = 1'b0;
  int         gated_edges = 0;

  always @(negedge rst_n) ref_g = 8'd0;

  always @(negedge rst_n or posedge pd) begin
    ref_meta = 1'b0;
    ref_awake = 1'b0;
    ref_count = 0;
  end

  always @(posedge clk) begin
    expect_gated = ref_awake;
    if (rst_n && !pd) begin
      if (ref_awake) begin
        ref_g = gain;
        if (ref_count < 7) ref_count++;
      end
      ref_awake = ref_meta;
      ref_meta = 1'b1;
    end
  end

  // compare every output with the reference
  task automatic compare(input string where);
    logic ref_pd_core, ref_pre_core, ref_ready;
    ref_pd_core = !ref_awake;
    ref_pre_core = !ref_awake || ref_count < 4;
    ref_ready = ref_awake && ref_count == 7;
    compares++;
    if (g_core !== ref_g)
      fail($sformatf("%s: g_core %0d, expected %0d", where, g_core, ref_g));
    if (pd_core !== ref_pd_core)
      fail($sformatf("%s: pd_core %b, expected %b", where, pd_core, ref_pd_core));
    if (pre_core !== ref_pre_core)
      fail($sformatf("%s: pre_core %b, expected %b", where, pre_core, ref_pre_core));
    if (ready !== ref_ready)
      fail($sformatf("%s: ready %b, expected %b", where, ready, ref_ready));
  endtask

  always @(posedge clk) begin
    #1 compare("after a rising edge");
  end

  always @(negedge clk) begin
    #1 compare("after a falling edge");
    if ((gated_edges > 0) != expect_gated)
      fail($sformatf("gated clock gave %0d edges, expected %0d", gated_edges, expect_gated));
    if (gated_edges > 1)
      fail("gated clock gave more than one edge in a period");
    gated_edges = 0;
  end

  always @(pd or rst_n) begin
    #0.01 compare("at once after PD or RST_N");
  end

  // gated registers see no clock in power-down
  always @(posedge dut.gated_clk) begin
    gated_edges++;
    if (pd_core !== 1'b0) fail("gated clock ran while pd_core was high");
  end

  // release, preset and ready counted in periods
  realtime t_request = 0;
  realtime t_release = 0;
  int      edges_since_request = 0;
  int      releases = 0;

  always @(negedge pd or posedge rst_n) begin
    if (rst_n && !pd) begin
      t_request = $realtime;
      edges_since_request = 0;
    end
  end

  always @(posedge clk) edges_since_request++;

  always @(negedge pd_core) begin
    t_release = $realtime;
    releases++;
    if (edges_since_request != 2)
      fail($sformatf("pd_core released at rising edge %0d after the request, expected 2",
                     edges_since_request));
  end

  task automatic check_periods(input string what, input real expected);
    real periods;
    periods = ($realtime - t_release) / PERIOD;
    if (periods < expected - 1e-6 || periods > expected + 1e-3)
      fail($sformatf("%s %.4f periods after release, expected %.0f", what, periods, expected));
  endtask

  always @(negedge pre_core) check_periods("pre_core fell", 4.0);
  always @(posedge ready) check_periods("ready rose", 7.0);

  // output at the end of p1, 1 ns before the falling edge
  task automatic read_output(output real vout);
    @(posedge clk);
    #(PERIOD / 2 - 1.0);
    vout = voutp - voutn;
  endtask

  // put a word on GAIN just after a falling edge
  task automatic present(input logic [7:0] word);
    @(negedge clk);
    #1 gain = word;
  endtask

  task wait_ready();
    int periods;
    periods = 0;
    while (ready !== 1'b1 && periods < 12) begin
      @(posedge clk);
      #1 periods++;
    end
    if (ready !== 1'b1) fail("ready did not rise within 12 periods");
  endtask

  // settled gain of each code, held for four samples
  task calibrate(input logic [7:0] word);
    real vout, last;
    present(word);
    last = 0.0;
    for (int sample = 0; sample < 5; sample++) begin
      read_output(vout);
      if (sample == 4 && abs_db(vout, last) > 1e-3)
        fail($sformatf("code %0d: output not steady, %g then %g V", word, last, vout));
      last = vout;
    end
    if (last / VIN <= 0.0) begin
      fail($sformatf("code %0d: gain %g is not positive", word, last / VIN));
    end else begin
      calibrated[word] = last / VIN;
      have_gain[word] = 1'b1;
    end
  endtask

  function automatic real abs_db(input real a, input real b);
    if (a == 0.0 || b == 0.0 || (a > 0.0) != (b > 0.0)) return 1e9;
    return (a > b) ? to_db(a / b) : to_db(b / a);
  endfunction

  // a new word on every sample, each checked against its own code's gain
  // The word put on GAIN after falling edge j is registered at the next rising
  // edge, sampled at falling edge j+1 and read just before falling edge j+2.
  int codes [MAX_SAMPLES];

  task word_sequence(input int count);
    real vout, error_db;
    for (int j = 0; j < count + 2; j++) begin
      read_output(vout);
      if (j >= 2) begin
        if (!have_gain[codes[j - 2]]) begin
          fail($sformatf("code %0d was not calibrated", codes[j - 2]));
        end else begin
          error_db = abs_db(vout / VIN, calibrated[codes[j - 2]]);
          if (error_db > GAIN_TOLERANCE_DB)
            fail($sformatf("sample %0d, code %0d: gain %.4f, settled %.4f (%.3f dB off)",
                           j - 2, codes[j - 2], vout / VIN, calibrated[codes[j - 2]], error_db));
        end
      end
      #2;
      if (j < count) gain = codes[j];
    end
  endtask

  // power-down request at an offset after a rising edge, with a new word halfway
  task automatic request_pd(input real offset, input real length, input logic [7:0] word);
    @(posedge clk);
    #(offset) pd = 1'b1;
    #(length / 2) gain = word;
    #(length / 2) pd = 1'b0;
  endtask

  // wake with a steady word and input; ready only once the output has settled
  task wake_settling(input logic [7:0] word, input real offset, input int sleep_periods);
    real samples [MAX_SAMPLES];
    int  count, ready_index, after;
    present(word);
    repeat (3) @(posedge clk);
    #(offset) pd = 1'b1;
    repeat (sleep_periods) @(posedge clk);
    #20 pd = 1'b0;
    count = 0;
    ready_index = -1;
    after = 0;
    while (after < 8 && count < MAX_SAMPLES) begin
      read_output(samples[count]);
      if (ready === 1'b1 && ready_index < 0) ready_index = count > 0 ? count - 1 : 0;
      if (ready_index >= 0) after++;
      count++;
    end
    if (ready_index < 0) begin
      fail($sformatf("code %0d: ready never rose after wake-up", word));
    end else begin
      for (int i = ready_index; i < count; i++)
        if (abs_db(samples[i], samples[count - 1]) > to_db(1.0 + SETTLED))
          fail($sformatf("code %0d: ready high while sample %0d was %g V, final %g V",
                         word, i, samples[i], samples[count - 1]));
      if (!have_gain[word] || abs_db(samples[count - 1] / VIN, calibrated[word]) > GAIN_TOLERANCE_DB)
        fail($sformatf("code %0d: output %g V after wake-up, not its settled gain", word,
                       samples[count - 1]));
    end
  endtask

  localparam int BOUNDARY_COUNT = 16;
  int step;
  int boundary_codes [BOUNDARY_COUNT] = '{191, 192, 191, 255, 192, 255, 63, 64, 63, 127, 128, 127,
                                          0, 255, 0, 160};

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset from 1 ns to the end of the first period, then wake
    #1 rst_n = 1'b0;
    #(PERIOD - 1) rst_n = 1'b1;
    wait_ready();
    if (releases != 1) fail("no release after reset");
    $display("reset and first wake-up done at %t", $realtime);

    // settled gain of each code in the sequences
    for (step = 0; step < BOUNDARY_COUNT; step++)
      if (!have_gain[boundary_codes[step]]) calibrate(boundary_codes[step]);
    $display("calibrated the gain of each code");

    // word changed on every sample across the coarse boundaries
    for (step = 0; step < BOUNDARY_COUNT; step++) codes[step] = boundary_codes[step];
    word_sequence(BOUNDARY_COUNT);
    $display("word sequence done at %t", $realtime);

    // ready against the output at the slowest and the fastest gain
    wake_settling(8'd255, 100.0, 20);
    wake_settling(8'd0, 300.0, 4);
    $display("wake-up settling done at %t", $realtime);

    // power-down at every phase, short and long, with the word moving underneath
    for (step = 0; step < BOUNDARY_COUNT; step++) begin
      request_pd(0.5 + 31.0 * step, (step % 3 == 0) ? 1.0 : (step % 3 == 1) ? 180.0 : 3 * PERIOD + 7.0,
                 boundary_codes[(step + 5) % BOUNDARY_COUNT]);
      wait_ready();
    end
    $display("power-down phases done at %t", $realtime);

    // power-down again during the release and during the count
    request_pd(120.0, 40.0, 8'd33);
    @(posedge clk);
    #60 pd = 1'b1;
    #30 pd = 1'b0;
    repeat (5) @(posedge clk);
    #90 pd = 1'b1;
    repeat (2) @(negedge clk);
    present(8'd77);
    #45 pd = 1'b0;
    wait_ready();
    $display("power-down during wake-up done at %t", $realtime);

    // reset in the middle of the count, of normal running and of power-down
    present(8'd200);
    repeat (3) @(posedge clk);
    #70 pd = 1'b1;
    #600 pd = 1'b0;
    repeat (4) @(posedge clk);
    #140 rst_n = 1'b0;
    #(1.3 * PERIOD) rst_n = 1'b1;
    wait_ready();
    repeat (2) @(posedge clk);
    #210 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    wait_ready();
    #100 pd = 1'b1;
    #400 rst_n = 1'b0;
    #400 pd = 1'b0;
    #400 rst_n = 1'b1;
    wait_ready();
    $display("resets done at %t", $realtime);

    // the word runs again after the resets
    word_sequence(BOUNDARY_COUNT);
    repeat (2) @(posedge clk);

    if (compares < 500) fail($sformatf("only %0d comparisons made", compares));
    if (releases < 20) fail($sformatf("only %0d releases seen", releases));
    $display("%0d comparisons, %0d releases", compares, releases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
