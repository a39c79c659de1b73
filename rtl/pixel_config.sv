// Configuration register of one pixel, a shift stage and a shadow stage of latches.
module pixel_config (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       shift_in,
  output logic       shift_out,
  output logic [3:0] trim,
  output logic       range,
  output logic       rsten,
  output logic       mask
);

  // {mask, rsten, range, trim}: masked, reset on, range 1, mid trim
  localparam logic [6:0] DEFAULTS = 7'b110_1000;

  logic [6:0] shift_q;
  logic [6:0] shadow_q;

  // SHIFT STAGE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) shift_q <= '0;
    else        shift_q <= {shift_q[5:0], shift_in};

  assign shift_out = shift_q[6];

  // SHADOW STAGE
  always_latch
    if (!rst_n)    shadow_q <= DEFAULTS;
    else if (load) shadow_q <= shift_q;

  assign {mask, rsten, range, trim} = shadow_q;

endmodule
