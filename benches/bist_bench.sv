`timescale 1ns / 1ps

package bist_cases;
  // CASES
  // The first failure of each is worked out in the bench's expectations below. A coupling fault
  // acts from a write at the aggressor's address on the same bit at the victim's.
  localparam int FAULT_FREE = 0;
  localparam int STUCK_AT = 1;                // bit 13 of address 6 stuck at 0
  localparam int STUCK_AT_ONE = 2;            // bit 2 of address 5 stuck at 1
  localparam int NO_RISE = 3;                 // bit 7 of address 8 cannot rise
  localparam int NO_FALL = 4;                 // bit 10 of address 15 cannot fall
  localparam int COUPLING = 5;                // every bit rising at 3 clears its bit at 9
  localparam int RISE_SETS_FROM_BELOW = 6;    // bit 1 rising at 3 sets it at 10
  localparam int FALL_CLEARS_FROM_BELOW = 7;  // bit 5 falling at 3 clears it at 11
  localparam int FALL_SETS_FROM_BELOW = 8;    // bit 8 falling at 3 sets it at 13
  localparam int RISE_CLEARS_FROM_ABOVE = 9;  // bit 11 rising at 14 clears it at 0
  localparam int RISE_SETS_FROM_ABOVE = 10;   // bit 14 rising at 14 sets it at 1
  localparam int FALL_CLEARS_FROM_ABOVE = 11; // bit 15 falling at 14 clears it at 2
  localparam int FALL_SETS_FROM_ABOVE = 12;   // bit 0 falling at 14 sets it at 4
  localparam int INVERSION = 13;              // bit 6 rising at 7 inverts it at 14
  localparam int DECODER = 14;                // a write at address 11 also writes address 3
  localparam int X_READ = 15;                 // bit 3 of address 12 reads X
  localparam int SHORT = 16;                  // bits 4 and 5 of address 7 both read as their AND
  localparam int SHORT_0_1 = 17;              // bits 0 and 1 of address 10, the same
  localparam int SHORT_0_2 = 18;              // bits 0 and 2 of address 13, the same
  localparam int SHORT_0_4 = 19;              // bits 0 and 4 of address 1, the same
  localparam int SHORT_0_8 = 20;              // bits 0 and 8 of address 14, the same
  localparam int FAULTS = 21;

  // COUPLING FAULTS
  localparam logic [1:0] CLEARS = 2'd0;
  localparam logic [1:0] SETS = 2'd1;
  localparam logic [1:0] INVERTS = 2'd2;

  // The fields come as one vector, since Icarus cannot take a member of a struct parameter.
  // From the top: present, aggressor, victim, the aggressor's bits that act (each on the same
  // bit of the victim), whether a rising write acts (else a falling one), and the effect.
  function automatic logic [27:0] coupling_of(input int fault);
    case (fault)
      COUPLING:               return {1'b1, 4'd3, 4'd9, 16'hFFFF, 1'b1, CLEARS};
      RISE_SETS_FROM_BELOW:   return {1'b1, 4'd3, 4'd10, 16'h0002, 1'b1, SETS};
      FALL_CLEARS_FROM_BELOW: return {1'b1, 4'd3, 4'd11, 16'h0020, 1'b0, CLEARS};
      FALL_SETS_FROM_BELOW:   return {1'b1, 4'd3, 4'd13, 16'h0100, 1'b0, SETS};
      RISE_CLEARS_FROM_ABOVE: return {1'b1, 4'd14, 4'd0, 16'h0800, 1'b1, CLEARS};
      RISE_SETS_FROM_ABOVE:   return {1'b1, 4'd14, 4'd1, 16'h4000, 1'b1, SETS};
      FALL_CLEARS_FROM_ABOVE: return {1'b1, 4'd14, 4'd2, 16'h8000, 1'b0, CLEARS};
      FALL_SETS_FROM_ABOVE:   return {1'b1, 4'd14, 4'd4, 16'h0001, 1'b0, SETS};
      INVERSION:              return {1'b1, 4'd7, 4'd14, 16'h0040, 1'b1, INVERTS};
      default:                return '0;
    endcase
  endfunction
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

  // COUPLING FAULT
  logic        coupled;
  logic [3:0]  aggressor, victim;
  logic [15:0] coupled_bits;
  logic        on_rise;
  logic [1:0]  effect;
  assign {coupled, aggressor, victim, coupled_bits, on_rise, effect} = coupling_of(FAULT);

  // MODEL
  real vdd = 1.8;
  real vref = 1.65;
  logic [15:0] model_q;

  vesta_retain macro (
    .CLK(clock), .CEN(cen), .WEN(wen), .A(address), .D(data), .Q(model_q),
    .STRESS(stress), .VREF(vref), .VDD(vdd)
  );

  // SHADOW ARRAYS
  // The model still reads every word and sets its timing. stored follows the faulty array and
  // clean a good one, and a read inverts the model's Q in the bits where the two differ.
  logic [15:0] stored [16];
  logic [15:0] clean [16];

  // READ IN FLIGHT
  logic        read_valid = 1'b0;
  logic [3:0]  read_address;
  logic [15:0] read_difference;

  // WRITE FAULTS
  function automatic logic [15:0] written_word(input logic [3:0] at, input logic [15:0] old,
                                               input logic [15:0] word);
    logic [15:0] result;
    result = word;
    if (FAULT == NO_RISE && at == 4'd8 && old[7] === 1'b0)
      result[7] = 1'b0;
    if (FAULT == NO_FALL && at == 4'd15 && old[10] === 1'b1)
      result[10] = 1'b1;
    return result;
  endfunction

  // The model samples its pins in the same edge's active region, so this block sees the
  // same values as the model does.
  always @(posedge clock) begin
    logic [15:0] old, word;
    if (cen === 1'b0 && wen === 1'b0 && !$isunknown(address)) begin
      old = stored[address];
      word = faults_on ? written_word(address, old, data) : data;
      stored[address] = word;
      clean[address] = data;

      if (faults_on && coupled && address === aggressor)
        for (int bit_index = 0; bit_index < 16; bit_index++)
          if (coupled_bits[bit_index]
              && old[bit_index] === !on_rise && word[bit_index] === on_rise)
            case (effect)
              CLEARS:  stored[victim][bit_index] = 1'b0;
              SETS:    stored[victim][bit_index] = 1'b1;
              default: stored[victim][bit_index] = !stored[victim][bit_index];
            endcase

      if (faults_on && FAULT == DECODER && address === 4'd11)
        stored[3] = data;
    end

    if (cen === 1'b0 && wen === 1'b1) begin
      read_valid = 1'b1;
      read_address = address;
      read_difference = stored[address] ^ clean[address];
    end
  end

  // READ FAULTS
  always @* begin
    logic [15:0] word;
    word = model_q ^ read_difference;
    q = model_q;
    if (faults_on && read_valid) begin
      q = word;
      case (FAULT)
        STUCK_AT:     if (read_address == 4'd6) q[13] = 1'b0;
        STUCK_AT_ONE: if (read_address == 4'd5) q[2] = 1'b1;
        X_READ:       if (read_address == 4'd12) q[3] = 1'bx;
        SHORT:        if (read_address == 4'd7) {q[4], q[5]} = {2{word[4] & word[5]}};
        SHORT_0_1:    if (read_address == 4'd10) {q[0], q[1]} = {2{word[0] & word[1]}};
        SHORT_0_2:    if (read_address == 4'd13) {q[0], q[2]} = {2{word[0] & word[2]}};
        SHORT_0_4:    if (read_address == 4'd1) {q[0], q[4]} = {2{word[0] & word[4]}};
        SHORT_0_8:    if (read_address == 4'd14) {q[0], q[8]} = {2{word[0] & word[8]}};
        default: ;
      endcase
    end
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

  // STRESS TO FIRST ACCESS
  // STRESS rises at the edge that takes the synchronised start, which also sets the phase to
  // the end of a slot. The wait takes the next STRESS_WAIT edges, the edge after ends the slot at
  // once and drives CEN low, and the macro samples that access one edge later: 256 + 1 + 1 = 258.
  // ACCESS_CLOCKS does not enter.
  localparam int STRESS_TO_ACCESS = STRESS_WAIT + 2;

  // EXPECTED FIRST FAILURES
  // Worked out from the order of the march, which begins with background 0000:
  // element 0 w0, 1 up (r0, w1), 2 up (r1, w0), 3 down (r0, w1), 4 down (r1, w0), 5 up r0.
  // Each case fails at its own address and background, so a wrong order or background shows.
  function automatic int expected_address(int fault);
    case (fault)
      // the first r1 of address 6, in element 2
      STUCK_AT: return 6;
      // the first r0 of address 5, in element 1
      STUCK_AT_ONE: return 5;
      // the w1 of element 1 leaves 0, and element 2 reads it
      NO_RISE: return 8;
      // the w0 of element 2 leaves 1, and element 3 reads it
      NO_FALL: return 15;
      // element 3 writes 1 at address 9 before the rising write at address 3 clears it, and
      // element 4 reads it back as 0. In an ascending element address 9 still holds 0 where the
      // bits of address 3 rise, so nothing is seen there.
      COUPLING: return 9;
      // element 1 raises address 3 while address 10 still holds 0, and then reads it
      RISE_SETS_FROM_BELOW: return 10;
      // element 2 lowers address 3 while address 11 still holds 1, and then reads it
      FALL_CLEARS_FROM_BELOW: return 11;
      // element 4 writes 0 at address 13 before it lowers address 3, and element 5 reads it
      FALL_SETS_FROM_BELOW: return 13;
      // element 1 writes 1 at address 0 before it raises address 14, and element 2 reads it
      RISE_CLEARS_FROM_ABOVE: return 0;
      // element 3 raises address 14 while address 1 still holds 0, and then reads it
      RISE_SETS_FROM_ABOVE: return 1;
      // element 4 lowers address 14 while address 2 still holds 1, and then reads it
      FALL_CLEARS_FROM_ABOVE: return 2;
      // element 2 writes 0 at address 4 before it lowers address 14, and element 3 reads it
      FALL_SETS_FROM_ABOVE: return 4;
      // element 1 raises address 7 while address 14 still holds 0, and then reads it
      INVERSION: return 14;
      // in elements 0 to 2 address 11 writes address 3 after it with the word that it holds,
      // and the descending element 3 writes 1 at address 11 before it reads 0 at address 3
      DECODER: return 3;
      // the first read of address 12, r0 in element 1
      X_READ: return 12;
      // The solid backgrounds keep the shorted bits equal, so their AND reads correctly. Each
      // pair differs in one background alone, where the first r0 of its address, in element 1,
      // reads bit 0 or bit 4 as 0: bits 4 and 5 and bits 0 and 1 in 5555, 0 and 2 in 3333,
      // 0 and 4 in 0F0F, 0 and 8 in 00FF.
      SHORT: return 7;
      SHORT_0_1: return 10;
      SHORT_0_2: return 13;
      SHORT_0_4: return 1;
      SHORT_0_8: return 14;
      default: return 0;
    endcase
  endfunction

  // backgrounds 0000, 5555, 3333, 0F0F, 00FF
  function automatic int expected_background(int fault);
    case (fault)
      SHORT, SHORT_0_1: return 1;
      SHORT_0_2: return 2;
      SHORT_0_4: return 3;
      SHORT_0_8: return 4;
      default: return 0;
    endcase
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
    // This block sees the values from before the edge, as the macro does. STRESS first seen
    // high at an edge rose at the edge before, and CEN seen low is the access the macro takes.
    always @(posedge clock) begin
      if (stress === 1'b1 && stress_last !== 1'b1)
        stress_rise[i] = clock_count - 1;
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
    string names [FAULTS] = '{
      "fault_free", "stuck_at", "stuck_at_one", "no_rise", "no_fall", "coupling",
      "rise_sets_from_below", "fall_clears_from_below", "fall_sets_from_below",
      "rise_clears_from_above", "rise_sets_from_above", "fall_clears_from_above",
      "fall_sets_from_above", "inversion", "decoder", "x_read", "short", "short_0_1",
      "short_0_2", "short_0_4", "short_0_8"};
    return {names[index % FAULTS], index >= FAULTS ? " stress" : " normal"};
  endfunction

  task automatic check(input int index, input string item, input logic [31:0] got,
                       input logic [31:0] expected);
    if (got !== expected) failures++;
    $display("%-29s %-22s got %0d expected %0d %s", case_name(index), item, got, expected,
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
  // All the cases run at once, each with its own self-test and its own model.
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
        check(i, "stress to first access", stress_delay[i], STRESS_TO_ACCESS);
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
