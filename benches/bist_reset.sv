`timescale 1ns / 1ps

module bist_reset;
  localparam int CLOCK_NS = 20;

  logic clock = 1'b0;
  logic reset = 1'b0;

  // The macro's Q is unknown until its first read, so it is left unknown here.
  logic [15:0] macro_q = 'x;

  logic        done, pass, fail;
  logic [3:0]  fail_address;
  logic [2:0]  fail_background;
  logic        macro_cen, macro_wen, macro_stress;
  logic [3:0]  macro_address;
  logic [15:0] macro_data;

  always #(CLOCK_NS / 2) clock = ~clock;

  bist self_test (
    .clock(clock), .reset(reset), .start(1'b0), .stress_mode(1'b0),
    .done(done), .pass(pass), .fail(fail),
    .fail_address(fail_address), .fail_background(fail_background),
    .macro_cen(macro_cen), .macro_wen(macro_wen), .macro_address(macro_address),
    .macro_data(macro_data), .macro_stress(macro_stress), .macro_q(macro_q)
  );

  int unknown_outputs = 0;

  // Every output bit, 33 in all
  function automatic int unknown_bits();
    logic [32:0] outputs;
    int count;
    outputs = {done, pass, fail, fail_address, fail_background, macro_cen, macro_wen,
               macro_address, macro_data, macro_stress};
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string moment);
    int count;
    count = unknown_bits();
    unknown_outputs += count;
    $display("%-28s unknown output bits %0d", moment, count);
  endtask

  // SAMPLES
  // Reset rises away from a clock edge, so only the asynchronous reset can clear the flops.
  initial begin
    #3 reset = 1'b1;
    #1 sample("reset held, before an edge");
    repeat (2) @(negedge clock);
    sample("reset held, two clocks");
    reset = 1'b0;
    #1 sample("released");
    for (int clocks = 1; clocks <= 10; clocks++) begin
      @(negedge clock);
      if (clocks == 1 || clocks == 2 || clocks == 5 || clocks == 10)
        sample($sformatf("released, %0d clocks", clocks));
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end
endmodule
