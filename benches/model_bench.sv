// Reads the model as the model bench's transistor run reads the macro, then again in stress mode,
// then checks what an unknown enable and a rail below retention leave behind.
`timescale 1ns / 1ps

module model_bench;

  localparam real PERIOD = 50.0;
  localparam real STRESS_WAIT = 256 * 20.0;

  real supply = `SUPPLY;
  real reference;
  logic clock = 0;
  logic enable = 1;
  logic write = 1;
  logic stress = 0;
  logic [3:0] address = 0;
  logic [15:0] data = 0;
  wire [15:0] q;
  int errors = 0;

  vesta_retain #(
`include "figures.svh"
  ) macro (
    .CLK(clock), .CEN(enable), .WEN(write), .A(address), .D(data), .Q(q),
    .STRESS(stress), .VREF(reference), .VDD(supply)
  );

  always #(PERIOD / 2) clock = ~clock;

  // BUS CYCLES
  // Inputs change at the falling edge, half a period ahead of the edge that samples them.
  task automatic cycle(input logic chip_enable, input logic write_enable, input logic [3:0] row,
                       input logic [15:0] word);
    @(negedge clock);
    enable = chip_enable;
    write = write_enable;
    address = row;
    data = word;
  endtask

  // A read, checked half a nanosecond before the next edge as the pattern bench checks the macro
  task automatic checked_read(input logic [3:0] row, input logic [15:0] expected);
    cycle(0, 1, row, 0);
    @(posedge clock);
    #(PERIOD - 0.5);
    if (q !== expected) errors++;
  endtask

  // CHECKS
  // Each check prints one line that scripts/model.py requires, pass or fail.
  task automatic check_read(input string name, input logic [3:0] row, input logic [15:0] expected);
    cycle(0, 1, row, 0);
    @(posedge clock);
    #(PERIOD - 0.5);
    $display("model_check %s %s", name, q === expected ? "pass" : "fail");
  endtask

  real access;
  real split;
  real stress_access;
  real stress_split;

  initial begin
    reference = supply - 0.15;
    // WORDS OF ROWS 6 AND 7
    cycle(0, 0, 6, 16'hAAAA);
    cycle(0, 0, 7, 16'h5555);
    cycle(1, 1, 0, 0);
    // NORMAL MODE
    checked_read(6, 16'hAAAA);
    checked_read(7, 16'h5555);
    access = macro.last_access_ns;
    split = macro.last_split_mv;
    // STRESS MODE
    // Every read expects a word other than the one before it, so a read that never completes
    // cannot pass on the word left on Q.
    stress = 1;
    #(STRESS_WAIT);
    cycle(0, 0, 6, 16'h0F0F);
    cycle(0, 0, 7, 16'hF0F0);
    checked_read(6, 16'h0F0F);
    checked_read(7, 16'hF0F0);
    stress_access = macro.last_access_ns;
    stress_split = macro.last_split_mv;
    stress = 0;
    cycle(1, 1, 0, 0);
    // WRITE WITH AN UNKNOWN ENABLE
    cycle(1'bx, 0, 6, 16'h1234);
    check_read("unknown_enable_word", 6, 16'hxxxx);
    check_read("unknown_enable_other_word", 7, 16'hF0F0);
    cycle(1'bx, 0, 4'bxxxx, 16'h1234);
    check_read("unknown_enable_and_address", 7, 16'hxxxx);
    // RAIL BELOW RETENTION IN STRESS MODE
    // The rail falls towards VREF between pin events, while the clock runs with the chip disabled,
    // and comes back to VDD as STRESS falls.
    cycle(0, 0, 7, 16'h3C3C);
    check_read("retention_before", 7, 16'h3C3C);
    cycle(1, 1, 0, 0);
    reference = 0.5;
    stress = 1;
    #(STRESS_WAIT);
    stress = 0;
    cycle(1, 1, 0, 0);
    check_read("stress_rail_retention", 7, 16'hxxxx);
    $display("model_access_ns = %.4f", access);
    $display("model_split_mv = %.2f", split);
    $display("model_stress_access_ns = %.4f", stress_access);
    $display("model_stress_split_mv = %.2f", stress_split);
    $display("model_errors = %0d", errors);
    $finish;
  end

endmodule
