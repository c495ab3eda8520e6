| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband gain at 1 kHz, preamplifier extracted once drawn | x | 59.65 | dB | tt | 0 | 0 | met on the schematic |
| low-pass -3 dB corner after the production trim at the corner's own conditions | x | 7.4 | kHz | tt | 0 | 0 | met on the schematic |
| low-pass corner at the nominal code, reported as the untrimmed spread | x | 7.6 | kHz | tt | 0 | 0 | measured on the schematic |
| input-referred noise from 10 Hz to 10 kHz, .noise | x | 8.6 | uVrms | tt | 0 | 0 | met on the schematic |
| output baseline 150 us after the enable edge against the enabled operating point | at most 50 |  | mV |  |  |  | not measured |
