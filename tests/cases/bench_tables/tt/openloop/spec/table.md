| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain loaded by 10 kOhm \|\| 10 pF and the divider; transistors, extracted core, every corner | at least 80 | 115.21 | dB | tt | 115.21 | 115.21 | met on the schematic |
| unity-gain frequency of the amplifier's open-loop response A = VOUT/(VIP - VFB), loop closed for DC only, loaded by 10 pF, 10 kOhm and the divider; extracted core, every corner | at least 10 | 15.549 | MHz | tt | 15.549 | 15.549 | met on the schematic |
| 180 deg plus the phase of A at its unity-gain frequency, same load; extracted core, every corner | at least 55 | 83.243 | deg | tt | 83.243 | 83.243 | met on the schematic |
| phase margin of the loop in gain-4 mode (the operating mode), broken at the inverting input, same load; every corner | at least 55 | 82.965 | deg | tt | 82.965 | 82.965 | met on the schematic |
| phase margin of the loop in unity mode (the trim's mode), broken between the sense switch and the inverting input with the pair's input capacitance on the return side, so the output gate's on-resistance and the divider are inside the loop; 1 kOhm source, 10 kOhm \|\| 10 pF load, from its own start on the supply ramp | at least 55 | 68.689 | deg | tt | 68.689 | 68.689 | met on the schematic |
