// Real-number model of the VESTA-RETAIN macro, timed by block figures from ngspice.
`timescale 1ns / 1ps

module vesta_retain #(
  // BLOCK FIGURES
  // Defaults are the model bench's figures at tt 1.2 V 25 C; the bench passes each corner's own.
  parameter real CLOCK_TO_WORDLINE_NS = 1.352,    // CLK to selected WL, both at half supply
  parameter real WORDLINE_TO_REPLICA_NS = 0.0257, // WL to the replica wordline RWL
  parameter real REPLICA_TO_SAE_NS = 0.8183,      // RWL to SAE through the gate and MOS load
  parameter real READ_CURRENT_UA = 44.85,         // cell read current, array rail at VDD
  parameter real READ_CURRENT_STRESS_UA = 37.07,  // cell read current, array rail at VDD - 150 mV
  parameter real READ_CURRENT_HALF_UA = 39.11,    // cell read current, bitline at VDD / 2
  parameter real BITLINE_FF = 35.26,              // bitline, extracted wire and device loads
  parameter real SENSE_LARGE_NS = 0.7734,         // SAE to Q with a large split
  parameter real SENSE_LARGE_MV = 400.0,          // that large split
  parameter real SENSE_TAU_NS = 0.08914,          // regeneration time constant of the latch
  parameter real OFFSET_LIMIT_MV = 40.0,          // the offset row's limit; a smaller split reads X
  parameter real REGULATION_ERROR_V = 0.004866,   // VDDA minus VREF once settled in stress mode
  parameter real STRESS_SETTLE_NS = 839.7,        // STRESS edge to within 10% of the rail step
  parameter real RETENTION_MIN_V = 0.8            // least array rail at which data was shown to hold
) (
  input  wire        CLK,
  input  wire        CEN,
  input  wire        WEN,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  output reg  [15:0] Q,
  input  wire        STRESS,
  input  real        VREF,
  input  real        VDD
);

  localparam int WORDS = 16;
  localparam real STRESS_STEP_V = 0.15;

  logic [15:0] memory [0:WORDS-1];

  // ARRAY RAIL
  // Out of stress mode the pass device is hard on and the rail is VDD. In stress mode the rail
  // settles towards VREF as a first-order loop, and vdda is read at each access.
  real rail_start;
  real rail_target;
  realtime rail_edge;
  real vdda;

  function automatic real rail_at(input realtime now);
    real tau;
    tau = STRESS_SETTLE_NS / $ln(10.0);
    return rail_target + (rail_start - rail_target) * $exp(-(now - rail_edge) / tau);
  endfunction

  initial begin
    Q = 'x;
    for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    rail_edge = 0;
    #0;
    rail_start = VDD;
    rail_target = VDD;
    vdda = VDD;
  end

  always @(STRESS or VREF or VDD) begin
    if (STRESS === 1'b1) begin
      rail_start = rail_at($realtime);
      rail_target = (VREF + REGULATION_ERROR_V < VDD) ? VREF + REGULATION_ERROR_V : VDD;
    end else begin
      rail_start = VDD;
      rail_target = VDD;
    end
    rail_edge = $realtime;
    vdda = rail_at($realtime);
    // Data is lost once the rail drops below the shown retention level.
    if (vdda < RETENTION_MIN_V)
      for (int word = 0; word < WORDS; word++) memory[word] = 'x;
  end

  // READ PATH
  // The cell sinks its read current from the bitline from the wordline's rise to SAE, and the
  // latch regenerates the split. The read current follows the array rail through the pull-down
  // gate, between the values taken at VDD and at the stress drop.
  function automatic real read_current_ua(input real rail);
    real slope;
    slope = (READ_CURRENT_UA - READ_CURRENT_STRESS_UA) / STRESS_STEP_V;
    return READ_CURRENT_UA - (VDD - rail) * slope;
  endfunction

  // The bitline falls as the cell's current discharges it, and the current falls with the bitline
  // once the access device leaves saturation, through the value taken at VDD / 2 to none at VSS.
  function automatic real split_mv(input real rail);
    localparam int STEPS = 200;
    real develop_ns, step_ns, bitline, share, current;
    develop_ns = WORDLINE_TO_REPLICA_NS + REPLICA_TO_SAE_NS;
    step_ns = develop_ns / STEPS;
    bitline = VDD;
    for (int step = 0; step < STEPS; step++) begin
      if (bitline >= VDD / 2)
        share = READ_CURRENT_HALF_UA / READ_CURRENT_UA
                + (1.0 - READ_CURRENT_HALF_UA / READ_CURRENT_UA) * (bitline - VDD / 2) / (VDD / 2);
      else
        share = (READ_CURRENT_HALF_UA / READ_CURRENT_UA) * bitline / (VDD / 2);
      current = read_current_ua(rail) * share;
      bitline = bitline - current * step_ns / BITLINE_FF;  // uA ns / fF is V
      if (bitline < 0.0) bitline = 0.0;
    end
    return 1000.0 * (VDD - bitline);
  endfunction

  function automatic real sense_ns(input real split);
    if (split >= SENSE_LARGE_MV) return SENSE_LARGE_NS;
    return SENSE_LARGE_NS + SENSE_TAU_NS * $ln(SENSE_LARGE_MV / split);
  endfunction

  real last_split_mv;
  real last_access_ns;

  // ACCESS
  always @(posedge CLK) begin
    logic enable, write;
    logic [3:0] address;
    logic [15:0] data;
    enable = CEN;
    write = WEN;
    address = A;
    data = D;
    vdda = rail_at($realtime);
    if (enable === 1'b0) begin
      if (write === 1'b0) begin
        if ($isunknown(address))
          for (int word = 0; word < WORDS; word++) memory[word] = 'x;
        else if (vdda < RETENTION_MIN_V)
          memory[address] = 'x;
        else
          memory[address] = data;
      end else if (write === 1'b1) begin
        last_split_mv = split_mv(vdda);
        if ($isunknown(address) || last_split_mv < OFFSET_LIMIT_MV) begin
          last_access_ns = CLOCK_TO_WORDLINE_NS + WORDLINE_TO_REPLICA_NS + REPLICA_TO_SAE_NS
                           + sense_ns(OFFSET_LIMIT_MV);
          Q <= #(last_access_ns) 'x;
        end else begin
          last_access_ns = CLOCK_TO_WORDLINE_NS + WORDLINE_TO_REPLICA_NS + REPLICA_TO_SAE_NS
                           + sense_ns(last_split_mv);
          Q <= #(last_access_ns) memory[address];
        end
      end else begin
        if (!$isunknown(address)) memory[address] = 'x;
        Q <= 'x;
      end
    end else if (enable !== 1'b1) begin
      Q <= 'x;
    end
  end

endmodule
