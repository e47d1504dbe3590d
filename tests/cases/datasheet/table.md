| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual pedestal, 10 uA dark | at most 200 | 60 | nA | fast sample 3 | 1 | 60 | met on the schematic |
| Read-phase settling | at most 2 | 1.262 | us | slow | 0.84 | 1.262 | met on the schematic |
| Active power from both supplies | at most 1.4 | 0.502 | mW | tt | 0.502 | 0.502 | met on the schematic |
| One frame, signal read at every corner | at least 8.5, at most 11.5 | 8.98 | uA | fast | 8.98 | 10.4 | met on the schematic |
| Input-referred noise # with a hash in the words | at most 15 | 12.5 | nA | fast | 9.41 | 12.5 | met on the schematic (stretch) |
| Hold droop over 100 us at 85 C | at most 50 | 1.51 | nA | fast temp=85 | 0.8 | 1.51 | met on the schematic (stretch) |
| Model against transistors on residual pedestal | at most 20 | 7.5 | nA | fast | 4.2 | 7.5 | met on the schematic |
| Sequencer bench with the model, failures | at most 0 |  |  |  |  |  | not measured |
| Least break-before-make gap | at least 1 | 1.5 | ns | slow sample 1 | 1.5 | 2.2 | met on the schematic |
| Op-amp offset, sigma of the samples | at most 1 | 0.677 | mV | fast, sigma of 3 samples | 0.59 | 0.677 | met on the schematic |
