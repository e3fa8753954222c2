| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input rebuilt from code and residue | at most 1 | 0.238 | LSB | tt | 0.238 | 0.238 | met on the schematic |
| input rebuilt from code and residue | at most 1 | 0.278 | LSB | ss_hot | 0.238 | 0.278 | met on the schematic |
| worst threshold error | at most 60 | 24.5 | mV | tt sample 2 | 1.5 | 24.5 | met on the schematic |
| differential loop of the amplify phase | at least 60 | 90.5 | deg | ff_cold | 90.5 | 91.817 | met on the schematic |
| input-referred noise | at most 200 | 123.3 | uV rms | tt temp=105 | 123.3 | 123.3 | met on the schematic |
| worst gain-boost loop | at least 45 | 72.582 | deg | tt | 72.582 | 72.582 | met on the schematic |
