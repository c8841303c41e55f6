// Real-number model of the VESTA-RETAIN macro, timed by block figures from ngspice.
`timescale 1ns / 1ps

module vesta_retain #(
  // BLOCK FIGURES
  // Defaults are the model bench's figures at tt 1.2 V 25 C; the bench passes each corner's own.
  parameter real CLOCK_TO_WORDLINE_NS = 1.559,     // CLK to selected WL, both at half supply
  parameter real WORDLINE_TO_REPLICA_NS = -0.0624, // WL to the replica wordline RWL
  parameter real REPLICA_TO_SAE_NS = 0.855,        // RWL to SAE through the gate and MOS load
  parameter real CURRENT_START_NS = 0.1217,        // WL at half supply to the cell's full current, in charge
  parameter real READ_CURRENT_UA = 42.13,          // cell read current in the extracted array, rail at VDD
  parameter real READ_CURRENT_STRESS_UA = 34.82,   // the same, array rail at VDD - 150 mV
  parameter real READ_CURRENT_HALF_UA = 36.74,     // the same, bitline at VDD / 2
  parameter real OTHER_HALF_CHARGE_FC = 0.4469,    // charge the cell takes from BLB by SAE
  parameter real BITLINE_FF = 34.55,               // bitline from VDD to VDD / 2, extracted
  parameter real SENSE_40_MV_NS = 1.007,           // SAE to Q at each split
  parameter real SENSE_80_MV_NS = 0.8713,
  parameter real SENSE_160_MV_NS = 0.8013,
  parameter real SENSE_320_MV_NS = 0.7864,
  parameter real SENSE_HALF_SUPPLY_NS = 0.7659,
  parameter real SENSE_SUPPLY_NS = 0.7599,
  parameter real OFFSET_LIMIT_MV = 40.0,           // the offset row's limit; a smaller split reads X
  parameter real REGULATION_ERROR_V = 0.003316,    // VDDA minus VREF once settled in stress mode
  parameter real STRESS_SETTLE_NS = 890.6,         // STRESS edge to within 10% of the rail step
  parameter real RETENTION_MIN_V = 0.8             // least array rail at which data was shown to hold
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
  real rail_least;

  function automatic real rail_at(input realtime now);
    real tau;
    tau = STRESS_SETTLE_NS / $ln(10.0);
    return rail_target + (rail_start - rail_target) * $exp(-(now - rail_edge) / tau);
  endfunction

  // RETENTION
  // Between events the rail moves monotonically, so its least value since the last check lies at
  // one end of the interval: the last check's value, already held in rail_least, or the present one.
  // Data is lost once the rail has been below the shown retention level.
  task automatic check_retention();
    vdda = rail_at($realtime);
    if (vdda < rail_least) rail_least = vdda;
    if (rail_least < RETENTION_MIN_V)
      for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    rail_least = vdda;
  endtask

  initial begin
    Q = 'x;
    for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    rail_edge = 0;
    #0;
    rail_start = VDD;
    rail_target = VDD;
    vdda = VDD;
    rail_least = VDD;
  end

  // The old course of the rail is checked up to this event before the new one starts.
  always @(STRESS or VREF or VDD) begin
    check_retention();
    if (STRESS === 1'b1) begin
      rail_start = vdda;
      rail_target = (VREF + REGULATION_ERROR_V < VDD) ? VREF + REGULATION_ERROR_V : VDD;
    end else begin
      rail_start = VDD;
      rail_target = VDD;
    end
    rail_edge = $realtime;
    check_retention();
  end

  // READ PATH
  // The cell sinks its read current from the bitline from the time its current starts to SAE,
  // and the latch regenerates the split. The read current follows the array rail through the
  // pull-down gate, between the values taken at VDD and at the stress drop.
  function automatic real read_current_ua(input real rail);
    real slope, current;
    slope = (READ_CURRENT_UA - READ_CURRENT_STRESS_UA) / STRESS_STEP_V;
    current = READ_CURRENT_UA - (VDD - rail) * slope;
    return current > 0.0 ? current : 0.0;
  endfunction

  // The wordline reaches the cell's full current only after its half-supply point, and the charge
  // that the cell takes over that rise equals its full current from WL plus CURRENT_START_NS. The
  // bitline falls as the current discharges it, and the current falls with the bitline once the
  // access device leaves saturation, through the value taken at VDD / 2 to none at VSS. BLB falls
  // by the charge with which the wordline lifts the inner node of the cell's other half.
  function automatic real split_mv(input real rail);
    localparam int STEPS = 200;
    real develop_ns, step_ns, bitline, share, current;
    develop_ns = WORDLINE_TO_REPLICA_NS + REPLICA_TO_SAE_NS - CURRENT_START_NS;
    if (develop_ns < 0.0) develop_ns = 0.0;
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
    return 1000.0 * (VDD - bitline - OTHER_HALF_CHARGE_FC / BITLINE_FF);  // fC / fF is V
  endfunction

  // SAE to Q from the sense runs, linear in the split's logarithm between them. A split past the
  // supply takes the time at the supply, and one under 40 mV reads X.
  function automatic real sense_ns(input real split);
    real splits [0:5];
    real times [0:5];
    real share;
    splits = '{40.0, 80.0, 160.0, 320.0, 500.0 * VDD, 1000.0 * VDD};
    times = '{SENSE_40_MV_NS, SENSE_80_MV_NS, SENSE_160_MV_NS, SENSE_320_MV_NS,
              SENSE_HALF_SUPPLY_NS, SENSE_SUPPLY_NS};
    if (split <= splits[0]) return times[0];
    for (int point = 1; point < 6; point++)
      if (split <= splits[point]) begin
        share = $ln(split / splits[point - 1]) / $ln(splits[point] / splits[point - 1]);
        return times[point - 1] + share * (times[point] - times[point - 1]);
      end
    return times[5];
  endfunction

  real last_split_mv;
  real last_access_ns;

  // WRITE OF UNKNOWN EFFECT
  // An unknown enable may or may not write, so the addressed word, or every word where the
  // address is unknown too, becomes X.
  task automatic spoil(input logic [3:0] address);
    if ($isunknown(address))
      for (int word = 0; word < WORDS; word++) memory[word] = 'x;
    else
      memory[address] = 'x;
  endtask

  // ACCESS
  always @(posedge CLK) begin
    logic enable, write;
    logic [3:0] address;
    logic [15:0] data;
    enable = CEN;
    write = WEN;
    address = A;
    data = D;
    check_retention();
    if (enable === 1'b0) begin
      if (write === 1'b0) begin
        if ($isunknown(address) || vdda < RETENTION_MIN_V)
          spoil(address);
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
        spoil(address);
        Q <= 'x;
      end
    end else if (enable !== 1'b1) begin
      // A possible read leaves Q unknown; a possible write never moves Q.
      if (write !== 1'b0) Q <= 'x;
      if (write !== 1'b1) spoil(address);
    end
  end

endmodule
