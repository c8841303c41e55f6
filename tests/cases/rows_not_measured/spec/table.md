| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read, typical corner | at most 0 |  |  |  |  |  | not measured |
| Bit errors in pattern write and read at 1.0 V and 1.8 V, every corner | at most 0 |  |  |  |  |  | not measured |
| Read access time, clock edge to valid sense output, 1.0 V slow 0 C | at most 30 |  | ns |  |  |  | not measured |
| Read access time, clock edge to valid sense output, 1.0 V, every corner | at most 30 |  | ns |  |  |  | not measured |
| Least bitline split at SAE over every read of the pattern runs | at least 40 |  | mV |  |  |  | not measured |
| Least WWLEN pulse in the pattern runs, 1.0 V, ss and sf, at least the 10 ns that every mismatched cell writes within | at least 10 |  | ns |  |  |  | not measured |
| Least WWLEN pulse in the pattern runs, 1.0 V, tt, ff and fs, at least the 4 ns that every mismatched cell writes within | at least 4 |  | ns |  |  |  | not measured |
| Bit errors in pattern write and read at 0.9 V with the 50 ns cycle, ss and sf 0 C | at most 0 |  |  |  |  |  | not measured |
