| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error after two-point trim and D0 subtraction, -20 to 85 C, with mismatch (model fed by extracted sweeps) | at most 2 | 0.7636 | C | tt sample 8 | 0.29345 | 0.7636 | met |
| Fast-mode conversion completes, theta within 3% of Vn1/Vp3, every corner | at most 3 |  | % |  |  |  | not measured |
| Fine-mode noise referred to temperature, quantization excluded (estimate from .noise) | at most 0.1 | 0.07236 | C | ff | 0.06209 | 0.07236 | met on the schematic |
| Fine-mode noise, stretch | at most 0.05 | 0.07236 | C | ff | 0.06209 | 0.07236 | missed on the schematic (stretch) |
| Supply current in fine mode, from a transient | at most 40 | 26.373 | uA | tt | 26.373 | 26.373 | met on the schematic |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.108 | ns | tt | 0.108 | 0.108 | met |
| Input pair VDS beyond VDSAT at 0 V input | at least 50 | 120.8 | mV | ff | 120.8 | 531.66 | met on the schematic |
