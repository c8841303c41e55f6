// March C- self-test of the VESTA-RETAIN macro, started from the tester in normal or stress mode.

module bist #(
  parameter int ACCESS_CLOCKS = 5,  // clocks from one macro access to the next, at least 2
  parameter int STRESS_WAIT = 256   // clocks for the array rail to settle in stress mode
) (
  input  logic        clock,
  input  logic        reset,
  input  logic        start,
  input  logic        stress_mode,

  output logic        done,
  output logic        pass,
  output logic        fail,
  output logic [3:0]  fail_address,
  output logic [2:0]  fail_background,

  output logic        macro_cen,
  output logic        macro_wen,
  output logic [3:0]  macro_address,
  output logic [15:0] macro_data,
  output logic        macro_stress,
  input  logic [15:0] macro_q
);

  localparam int PHASE_BITS = (ACCESS_CLOCKS > 2) ? $clog2(ACCESS_CLOCKS) : 1;
  localparam int WAIT_BITS = (STRESS_WAIT > 2) ? $clog2(STRESS_WAIT) : 1;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] RUN = 2'd2;
  localparam logic [1:0] FINISHED = 2'd3;

  localparam logic [2:0] LAST_ELEMENT = 3'd5;
  localparam logic [2:0] LAST_BACKGROUND = 3'd4;

  // WORD BACKGROUNDS
  // Together with their inverses these write every pair of bits in a word to opposite values.
  function automatic logic [15:0] background_word(input logic [2:0] index);
    case (index)
      3'd0:    background_word = 16'h0000;
      3'd1:    background_word = 16'h5555;
      3'd2:    background_word = 16'h3333;
      3'd3:    background_word = 16'h0F0F;
      default: background_word = 16'h00FF;
    endcase
  endfunction

  // ADDRESS ORDER
  // Elements 3 and 4 run downwards, so that a write at a lower address can disturb a higher one
  // that the same element has already written.
  function automatic logic descending_element(input logic [2:0] index);
    descending_element = (index == 3'd3) || (index == 3'd4);
  endfunction

  // STATE
  logic [1:0]            state;
  logic [1:0]            start_sync;
  logic                  start_last;
  logic [WAIT_BITS-1:0]  wait_count;
  logic [PHASE_BITS-1:0] phase;

  logic [2:0]  background;
  logic [2:0]  element;
  logic        step;
  logic [3:0]  address;
  logic        sequence_end;  // every operation of the last background issued

  logic        pending_read;
  logic [15:0] expected;
  logic [2:0]  read_background;  // background of the read in flight
  logic        failed;

  // OPERATION DECODE
  // {w0} {r0,w1} {r1,w0} {r0,w1} {r1,w0} {r0}, where 0 is the background and 1 its inverse
  logic single_step;
  logic write_operation;
  logic inverse;
  logic descending;
  logic last_step;
  logic last_address;
  logic [15:0] operation_data;

  always_comb begin
    single_step = (element == 3'd0) || (element == LAST_ELEMENT);
    write_operation = (element == 3'd0) || (!single_step && step);
    if (element == 3'd1 || element == 3'd3)
      inverse = step;
    else if (element == 3'd2 || element == 3'd4)
      inverse = !step;
    else
      inverse = 1'b0;
    descending = descending_element(element);
    last_step = single_step || step;
    last_address = descending ? (address == 4'd0) : (address == 4'd15);
    operation_data = background_word(background) ^ {16{inverse}};
  end

  logic start_edge;
  logic slot_end;

  // stress_mode is sampled without a synchroniser, so it must be steady before start rises.
  assign start_edge = start_sync[1] && !start_last;
  assign slot_end = (phase == PHASE_BITS'(ACCESS_CLOCKS - 1));

  // CONTROL
  // The test runs to the end after a failure, so that a run always takes the same number of
  // clocks and the stress time does not depend on the fault. Only the first failure is recorded.
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      start_sync <= 2'b00;
      start_last <= 1'b0;
      wait_count <= '0;
      phase <= '0;
      background <= 3'd0;
      element <= 3'd0;
      step <= 1'b0;
      address <= 4'd0;
      sequence_end <= 1'b0;
      pending_read <= 1'b0;
      expected <= 16'h0000;
      read_background <= 3'd0;
      failed <= 1'b0;
      fail_address <= 4'd0;
      fail_background <= 3'd0;
      macro_cen <= 1'b1;
      macro_wen <= 1'b1;
      macro_address <= 4'd0;
      macro_data <= 16'h0000;
      macro_stress <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];

      case (state)
        IDLE, FINISHED: begin
          if (start_edge) begin
            background <= 3'd0;
            element <= 3'd0;
            step <= 1'b0;
            address <= 4'd0;
            sequence_end <= 1'b0;
            pending_read <= 1'b0;
            failed <= 1'b0;
            fail_address <= 4'd0;
            fail_background <= 3'd0;
            wait_count <= '0;
            phase <= PHASE_BITS'(ACCESS_CLOCKS - 1);
            macro_stress <= stress_mode;
            state <= stress_mode ? SETTLE : RUN;
          end
        end

        SETTLE: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == WAIT_BITS'(STRESS_WAIT - 1))
            state <= RUN;
        end

        RUN: begin
          if (slot_end) begin
            phase <= '0;

            // Q of the last read has had ACCESS_CLOCKS - 1 clocks to settle
            if (pending_read && (macro_q !== expected) && !failed) begin
              failed <= 1'b1;
              fail_address <= macro_address;
              fail_background <= read_background;
            end

            if (sequence_end) begin
              pending_read <= 1'b0;
              macro_stress <= 1'b0;
              state <= FINISHED;
            end else begin
              macro_cen <= 1'b0;
              macro_wen <= !write_operation;
              macro_address <= address;
              macro_data <= operation_data;
              pending_read <= !write_operation;
              expected <= operation_data;
              read_background <= background;

              // next operation
              if (!last_step) begin
                step <= 1'b1;
              end else begin
                step <= 1'b0;
                if (!last_address) begin
                  address <= descending ? address - 4'd1 : address + 4'd1;
                end else if (element != LAST_ELEMENT) begin
                  element <= element + 3'd1;
                  address <= descending_element(element + 3'd1) ? 4'd15 : 4'd0;
                end else begin
                  element <= 3'd0;
                  address <= 4'd0;
                  if (background == LAST_BACKGROUND)
                    sequence_end <= 1'b1;
                  else
                    background <= background + 3'd1;
                end
              end
            end
          end else begin
            phase <= phase + 1'b1;
            macro_cen <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // RESULT
  assign done = (state == FINISHED);
  assign pass = done && !failed;
  assign fail = done && failed;

endmodule
