`timescale 1ns / 1ps

module logic_tb;

  localparam int PIXELS = 64;
  localparam int BITS = 7;
  localparam int CHAIN = PIXELS * BITS;
  localparam real PERIOD = 50.0;
  localparam int RANDOM_PATTERNS = 24;
  localparam logic [BITS-1:0] DEFAULTS = 7'b110_1000;  // {mask, rsten, range, trim}

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic sdi = 1'b0;
  logic sdo;
  logic [4*PIXELS-1:0] trim;
  logic [PIXELS-1:0] range;
  logic [PIXELS-1:0] rsten;
  logic [PIXELS-1:0] mask;

  config_matrix dut (.*);

  // REFERENCE MODEL
  logic [CHAIN-1:0] model_chain;              // bit 7p+6 is pixel p's mask
  logic [BITS-1:0] model_shadow [PIXELS];

  integer failures = 0;
  integer unknown_after_reset = 0;
  integer seed = 20240611;
  integer checks = 0;

  function automatic logic [BITS-1:0] pixel_outputs(int pixel);
    return {mask[pixel], rsten[pixel], range[pixel], trim[4*pixel +: 4]};
  endfunction

  task automatic model_reset();
    model_chain = '0;
    for (int pixel = 0; pixel < PIXELS; pixel++) model_shadow[pixel] = DEFAULTS;
  endtask

  task automatic model_load();
    for (int pixel = 0; pixel < PIXELS; pixel++)
      model_shadow[pixel] = model_chain[BITS*pixel +: BITS];
  endtask

  // CHECKS
  task automatic check_outputs(string step);
    logic [BITS-1:0] seen;
    for (int pixel = 0; pixel < PIXELS; pixel++) begin
      seen = pixel_outputs(pixel);
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (seen[bit_index] !== model_shadow[pixel][bit_index]) begin
          if (failures < 20)
            $display("mismatch after %s: pixel %0d bit %0d is %b, expected %b",
                     step, pixel, bit_index, seen[bit_index], model_shadow[pixel][bit_index]);
          failures++;
        end
    end
    checks++;
  endtask

  task automatic count_unknown();
    logic [BITS-1:0] seen;
    for (int pixel = 0; pixel < PIXELS; pixel++) begin
      seen = pixel_outputs(pixel);
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if ($isunknown(seen[bit_index])) unknown_after_reset++;
    end
    if ($isunknown(sdo)) unknown_after_reset++;
  endtask

  // STIMULUS
  // Data changes on the falling edge, half a period clear of the rising edge.
  task automatic shift_pattern(logic [CHAIN-1:0] pattern, string step);
    for (int count = CHAIN - 1; count >= 0; count--) begin
      sdi = pattern[count];
      #(PERIOD / 2);
      if (sdo !== model_chain[CHAIN-1]) begin
        if (failures < 20)
          $display("readback mismatch during %s: sdo is %b, expected %b", step, sdo, model_chain[CHAIN-1]);
        failures++;
      end
      clk = 1'b1;
      model_chain = {model_chain[CHAIN-2:0], sdi};
      #(PERIOD / 2);
      clk = 1'b0;
    end
  endtask

  task automatic pulse_load();
    #(PERIOD / 2);
    load = 1'b1;
    #(PERIOD / 2);
    load = 1'b0;
    model_load();
    #(PERIOD / 2);
  endtask

  task automatic write_pattern(logic [CHAIN-1:0] pattern, string step);
    shift_pattern(pattern, step);
    check_outputs({step, " shift"});
    pulse_load();
    check_outputs({step, " load"});
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    model_reset();
    #(PERIOD);
    count_unknown();
    check_outputs("reset");
    #(PERIOD);
    rst_n = 1'b1;
    #(PERIOD);
    check_outputs("reset release");
  endtask

  function automatic logic [CHAIN-1:0] random_pattern();
    logic [CHAIN-1:0] pattern;
    for (int word = 0; word < CHAIN; word += 32) pattern[word +: 32] = $random(seed);
    return pattern;
  endfunction

  function automatic logic [CHAIN-1:0] every_pixel(logic [BITS-1:0] word);
    logic [CHAIN-1:0] pattern;
    for (int pixel = 0; pixel < PIXELS; pixel++) pattern[BITS*pixel +: BITS] = word;
    return pattern;
  endfunction

  // SEQUENCE
  initial begin
    #(PERIOD);
    assert_reset();

    write_pattern('0, "all zeros");
    write_pattern('1, "all ones");
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      write_pattern(every_pixel(BITS'(1) << bit_index), $sformatf("walking one, bit %0d", bit_index));
    for (int position = 0; position < CHAIN; position++)
      write_pattern(CHAIN'(1) << position, $sformatf("walking one, chain bit %0d", position));
    write_pattern(every_pixel(7'b100_1000), "hot pixels");
    for (int count = 0; count < RANDOM_PATTERNS; count++)
      write_pattern(random_pattern(), $sformatf("random %0d", count));

    // reset while a random pattern sits in both stages
    assert_reset();
    write_pattern(random_pattern(), "after reset");
    shift_pattern('0, "final readback");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #(PERIOD * CHAIN * CHAIN * 2);
    $fatal(1, "watchdog: the sequence did not finish in %0d clock periods", CHAIN * CHAIN * 2);
  end

endmodule
