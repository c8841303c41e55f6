| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read, typical corner | at most 0 | 0 |  | tt vdd=1.2 | 0 | 0 | met on the schematic |
| Bit errors in pattern write and read at 1.0 V and 1.8 V, every corner | at most 0 | 0 |  | tt vdd=1.2 | 0 | 0 | met on the schematic |
| Read access time, clock edge to valid sense output, 1.0 V slow 0 C | at most 30 | 3.044 | ns | tt vdd=1.2 | 3.044 | 3.044 | met on the schematic |
| Read access time, clock edge to valid sense output, 1.0 V, every corner | at most 30 | 3.044 | ns | tt vdd=1.2 | 3.044 | 3.044 | met on the schematic |
| Least bitline split at SAE over every read of the pattern runs | at least 40 | 611.2 | mV | tt vdd=1.2 | 611.2 | 611.2 | met on the schematic |
| Least WWLEN pulse in the pattern runs, 1.0 V, ss and sf, at least the 10 ns that every mismatched cell writes within | at least 10 | 3.161 | ns | tt vdd=1.2 | 3.161 | 3.161 | missed on the schematic |
| Least WWLEN pulse in the pattern runs, 1.0 V, tt, ff and fs, at least the 4 ns that every mismatched cell writes within | at least 4 | 3.161 | ns | tt vdd=1.2 | 3.161 | 3.161 | missed on the schematic |
| Bit errors in pattern write and read at 0.9 V with the 50 ns cycle, ss and sf 0 C | at most 0 | 0 |  | tt vdd=1.2 | 0 | 0 | met on the schematic |
