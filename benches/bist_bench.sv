`timescale 1ns / 1ps

package bist_cases;
  localparam int FAULT_FREE = 0;
  localparam int STUCK_AT = 1;  // bit 13 of address 6 stuck at 0
  localparam int COUPLING = 2;  // a rising bit written at address 3 clears that bit of address 9
  localparam int X_READ = 3;    // bit 3 of address 12 reads X
  localparam int SHORT = 4;     // bits 4 and 5 of address 7 both read as their AND
  localparam int FAULTS = 5;
endpackage

module faulty_memory #(
  parameter int FAULT = 0
) (
  input  logic        clock,
  input  logic        faults_on,
  input  logic        cen,
  input  logic        wen,
  input  logic [3:0]  address,
  input  logic [15:0] data,
  input  logic        stress,
  output logic [15:0] q
);
  import bist_cases::*;

  // MODEL
  real vdd = 1.8;
  real vref = 1.65;
  logic [15:0] model_q;

  vesta_retain macro (
    .CLK(clock), .CEN(cen), .WEN(wen), .A(address), .D(data), .Q(model_q),
    .STRESS(stress), .VREF(vref), .VDD(vdd)
  );

  // COUPLING STATE
  logic [15:0] aggressor = 'x;  // last word written at address 3
  logic [15:0] victim_cleared = '0;

  // READ IN FLIGHT
  logic        read_valid = 1'b0;
  logic [3:0]  read_address;
  logic [15:0] read_cleared;

  // The model samples its pins in the same edge's active region, so this block sees the
  // same values as the model does.
  always @(posedge clock) begin
    if (cen === 1'b0 && wen === 1'b0) begin
      if (address === 4'd3) begin
        if (FAULT == COUPLING && faults_on)
          for (int bit_index = 0; bit_index < 16; bit_index++)
            if (aggressor[bit_index] === 1'b0 && data[bit_index] === 1'b1)
              victim_cleared[bit_index] = 1'b1;
        aggressor = data;
      end
      if (address === 4'd9)
        victim_cleared = '0;
    end

    if (cen === 1'b0 && wen === 1'b1) begin
      read_valid = 1'b1;
      read_address = address;
      read_cleared = victim_cleared;
    end
  end

  // READ FAULTS
  always @* begin
    q = model_q;
    if (faults_on && read_valid)
      case (FAULT)
        STUCK_AT: if (read_address == 4'd6) q[13] = 1'b0;
        COUPLING: if (read_address == 4'd9) q = model_q & ~read_cleared;
        X_READ:   if (read_address == 4'd12) q[3] = 1'bx;
        SHORT: begin
          if (read_address == 4'd7) begin
            q[4] = model_q[4] & model_q[5];
            q[5] = model_q[4] & model_q[5];
          end
        end
        default: ;
      endcase
  end
endmodule

module bist_bench;
  import bist_cases::*;

  localparam int CLOCK_NS = 20;
  // The self-test keeps its default parameters, as the flow builds it, and these are the
  // values that the checks expect of it.
  localparam int ACCESS_CLOCKS = 5;
  localparam int STRESS_WAIT = 256;
  localparam int CASES = 2 * FAULTS;  // every fault in normal, then in stress mode
  localparam int ACCESSES = 5 * 16 * 10;  // five backgrounds of a 10N march
  localparam int RUN_LIMIT = ACCESSES * ACCESS_CLOCKS + STRESS_WAIT + 1000;

  // EXPECTED FIRST FAILURES
  // Worked out by hand from the order of the march, which begins with background 0000.
  // Stuck-at 0: the first r1 of address 6, in element 2, reads bit 13 as 0.
  // Coupling: the descending element 3 writes 1 at address 9 before the rising write at address 3
  //   clears it, and the descending element 4 reads it back as 0. In an ascending element
  //   address 9 still holds 0 where the bits of address 3 rise, so nothing is seen there.
  // X read: the first read of address 12 is r0 in element 1.
  // Short: the solid backgrounds keep bits 4 and 5 equal, so their AND reads correctly. With 5555
  //   bit 4 is 1 and bit 5 is 0, and the first r0 of address 7, in element 1, reads bit 4 as 0.
  function automatic int expected_address(int fault);
    case (fault)
      STUCK_AT: return 6;
      COUPLING: return 9;
      X_READ:   return 12;
      SHORT:    return 7;
      default:  return 0;
    endcase
  endfunction

  function automatic int expected_background(int fault);
    return fault == SHORT ? 1 : 0;
  endfunction

  logic clock = 1'b0;
  logic reset = 1'b0;
  logic start = 1'b0;
  logic faults_on = 1'b1;

  always #(CLOCK_NS / 2) clock = ~clock;

  // CASE RESULTS
  logic       done [CASES];
  logic       pass [CASES];
  logic       fail [CASES];
  logic [3:0] fail_address [CASES];
  logic [2:0] fail_background [CASES];

  int clock_count = 0;
  int accesses [CASES];
  int least_spacing [CASES];
  int stress_errors [CASES];  // accesses with CEN unknown or STRESS not at the case's mode
  int stress_delay [CASES];   // STRESS rising to the first access, clocks
  int stress_rise [CASES];
  logic stress_at_done [CASES];

  always @(posedge clock) clock_count <= clock_count + 1;

  for (genvar i = 0; i < CASES; i++) begin : cases
    localparam int FAULT = i % FAULTS;
    localparam logic STRESS_MODE = (i >= FAULTS);

    logic        cen, wen, stress, stress_last;
    logic [3:0]  address;
    logic [15:0] data, q;
    int          last_access;

    bist self_test (
      .clock(clock), .reset(reset), .start(start), .stress_mode(STRESS_MODE),
      .done(done[i]), .pass(pass[i]), .fail(fail[i]),
      .fail_address(fail_address[i]), .fail_background(fail_background[i]),
      .macro_cen(cen), .macro_wen(wen), .macro_address(address), .macro_data(data),
      .macro_stress(stress), .macro_q(q)
    );

    faulty_memory #(.FAULT(FAULT)) memory (
      .clock(clock), .faults_on(faults_on), .cen(cen), .wen(wen), .address(address),
      .data(data), .stress(stress), .q(q)
    );

    // ACCESS MONITOR
    always @(posedge clock) begin
      if (stress === 1'b1 && stress_last !== 1'b1)
        stress_rise[i] = clock_count;
      stress_last = stress;

      if (cen !== 1'b1) begin
        if (accesses[i] == 0)
          stress_delay[i] = clock_count - stress_rise[i];
        else if (clock_count - last_access < least_spacing[i])
          least_spacing[i] = clock_count - last_access;
        if (cen !== 1'b0 || stress !== STRESS_MODE)
          stress_errors[i]++;
        accesses[i]++;
        last_access = clock_count;
      end

      if (done[i] === 1'b1)
        stress_at_done[i] = stress;
    end
  end

  // CHECKS
  int failures = 0;

  function automatic string case_name(int index);
    string names [FAULTS] = '{"fault_free", "stuck_at", "coupling", "x_read", "short"};
    return {names[index % FAULTS], index >= FAULTS ? " stress" : " normal"};
  endfunction

  task automatic check(input int index, input string item, input logic [31:0] got,
                       input logic [31:0] expected);
    if (got !== expected) failures++;
    $display("%-18s %-22s got %0d expected %0d %s", case_name(index), item, got, expected,
             got === expected ? "ok" : "FAILED");
  endtask

  function automatic bit all_done();
    for (int i = 0; i < CASES; i++)
      if (done[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  task automatic run_all();
    for (int i = 0; i < CASES; i++) begin
      accesses[i] = 0;
      least_spacing[i] = RUN_LIMIT;
      stress_errors[i] = 0;
      stress_delay[i] = 0;
      stress_rise[i] = 0;
      stress_at_done[i] = 1'bx;
    end

    // Held for three clocks, since the self-test passes start through a synchroniser
    @(negedge clock) start = 1'b1;
    repeat (3) @(negedge clock);
    start = 1'b0;

    repeat (4) @(negedge clock);
    for (int i = 0; i < CASES; i++)
      check(i, "done cleared by start", done[i], 0);

    for (int n = 0; n < RUN_LIMIT && !all_done(); n++)
      @(negedge clock);
  endtask

  // RUNS
  // All ten cases run at once, each with its own self-test and its own model.
  initial begin
    #1 reset = 1'b1;
    repeat (3) @(negedge clock);
    reset = 1'b0;

    // faults on
    run_all();
    repeat (100) @(negedge clock);
    for (int i = 0; i < CASES; i++) begin
      int fault;
      fault = i % FAULTS;
      check(i, "done", done[i], 1);
      check(i, "pass", pass[i], fault == FAULT_FREE);
      check(i, "fail", fail[i], fault != FAULT_FREE);
      check(i, "fail_address", fail_address[i], expected_address(fault));
      check(i, "fail_background", fail_background[i], expected_background(fault));
      check(i, "accesses", accesses[i], ACCESSES);
      check(i, "least access spacing", least_spacing[i], ACCESS_CLOCKS);
      check(i, "stress errors", stress_errors[i], 0);
      check(i, "stress at done", stress_at_done[i], 0);
      if (i >= FAULTS)
        check(i, "stress wait in range", stress_delay[i] >= STRESS_WAIT
              && stress_delay[i] <= STRESS_WAIT + 2 * ACCESS_CLOCKS, 1);
    end

    // The same self-tests run again with the faults off, so that a failure kept from the
    // first run shows.
    faults_on = 1'b0;
    run_all();
    for (int i = 0; i < CASES; i++) begin
      check(i, "rerun done", done[i], 1);
      check(i, "rerun pass", pass[i], 1);
      check(i, "rerun fail", fail[i], 0);
    end

    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
