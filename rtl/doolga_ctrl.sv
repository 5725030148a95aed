// Doolga control logic

module doolga_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [7:0] gain,
  output logic [7:0] g_core,
  output logic       pd_core,
  output logic       pre_core,
  output logic       ready
);

  logic       release_clear_n;
  logic       awake_meta;
  logic       awake;
  logic       gated_clk;
  (* fsm_encoding = "none" *) logic [2:0] count;

  // release synchroniser, cleared at once by PD or reset
  assign release_clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge release_clear_n)
    if (!release_clear_n) {awake, awake_meta} <= 2'b00;
    else                  {awake, awake_meta} <= {awake_meta, 1'b1};

  assign pd_core = ~awake;

  // stop the register clock in power-down
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(awake));

  // gain word
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) g_core <= 8'd0;
    else        g_core <= gain;

  // wake-up count
  // The count runs in Gray code and stops at 7, so that every clocked step changes
  // one bit and the preset decode cannot glitch onto the analog core.
  always_ff @(posedge gated_clk or negedge awake)
    if (!awake) count <= 3'b000;
    else
      case (count)
        3'b000:  count <= 3'b001;
        3'b001:  count <= 3'b011;
        3'b011:  count <= 3'b010;
        3'b010:  count <= 3'b110;
        3'b110:  count <= 3'b111;
        3'b111:  count <= 3'b101;
        default: count <= 3'b100;
      endcase

  // preset until 4 periods after release
  assign pre_core = ~(awake & count[2]);

  // ready 7 periods after release, from its own flop
  // A decode of the count could pulse high while PD or reset clears the count's
  // flops from 110 or 111 in an uneven order. The flop is cleared with the count
  // and its D input is true in 101 and 100, so it rises at the count's step to 100.
  always_ff @(posedge gated_clk or negedge awake)
    if (!awake) ready <= 1'b0;
    else        ready <= count[2] & ~count[1];

endmodule
