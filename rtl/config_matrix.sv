// Configuration chain of the 8x8 pixel matrix.
module config_matrix #(
  parameter int PIXELS = 64
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic                sdi,
  output logic                sdo,
  output logic [4*PIXELS-1:0] trim,   // pixel p in bits 4p+3 to 4p
  output logic [PIXELS-1:0]   range,
  output logic [PIXELS-1:0]   rsten,
  output logic [PIXELS-1:0]   mask
);

  logic [PIXELS:0] chain;

  assign chain[0] = sdi;

  for (genvar pixel = 0; pixel < PIXELS; pixel++) begin : g_pixel
    pixel_config u_config (
      .clk      (clk),
      .rst_n    (rst_n),
      .load     (load),
      .shift_in (chain[pixel]),
      .shift_out(chain[pixel+1]),
      .trim     (trim[4*pixel +: 4]),
      .range    (range[pixel]),
      .rsten    (rsten[pixel]),
      .mask     (mask[pixel])
    );
  end

  assign sdo = chain[PIXELS];

endmodule
