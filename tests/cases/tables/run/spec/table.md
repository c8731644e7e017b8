| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output swing at the pin (model, fitted to block benches at this corner) | at least 1, at most 5 | 1 | V | ss_0p665v_105c | 1 | 3 | met on the schematic |
| Edge of the test clock into 20 fF. Held to the rising edge's limit (clock buffer bench, transistors, schematic) | at most 10 | 9 | ps | ss_0p665v_105c | 4 | 9 | met on the schematic |
| Span at the slow corner (TDC bench, transistors, schematic) | at least 1 | 1.25 | periods | ss_0p665v_105c | 1.25 | 1.25 | met on the schematic |
| Route violations of the logic | at most 0 |  | violations |  |  |  | not measured |
| Decode error \|code - TDCos\| at three delays (TDC bench, transistors, schematic) | at most 1 | 2 | codes | tt_0p70v_25c | 2 | 2 | missed on the schematic |
