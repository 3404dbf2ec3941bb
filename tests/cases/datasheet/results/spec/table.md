| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equaliser peaking at 8 GHz over DC, both taps at full code | at least 12 | 13.98 | dB | ss | 13.98 | 31.69 | met on the schematic |
| Wake from idle with kept codes to error-free data, model with transistor bias settling | at most 1000 | 360 | ns | ss | 280 | 360 | met on the schematic |
| Idle power as a share of active power | at most 10 |  | % |  |  |  | not measured (stretch) |
| Smallest Vce less 0.3 V of any npn13G2 carrying bias current, at the operating point | at least 0 | 25.74 | mV | ss temp=0 | 25.74 | 138.1 | met on the schematic |
| Residual slicer offset after trim, worst slicer of each sample | at most 6 | 5.3 | mV | tt sample 2 | 2.1 | 5.3 | met on the schematic |
| The front end's vcc current in the lane at the typical corner | at least 78.84, at most 96.36 | 87.29 | mA | tt | 87.29 | 87.29 | met |
| Model against transistors on a PRBS7 burst \| RMS difference over the swing | at most 3 | 7.508 | % | ff | 3.556 | 7.508 | missed on the schematic |
