| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| codes of the loop closed on the transistor comparator under VDDQ bounce, against the model's | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met on the schematic |
| calibration time of the loop closed on the transistor comparator | at most 2 | 1 | us | tt | 1 | 1 | met on the schematic |
| worst setup slack at the slow and fast corners with a 5% derate, routed | at least 0 | 0.125 | ns | tt | 0.125 | 0.125 | met |
| worst hold slack at the slow and fast corners with a 5% derate, routed | at least 0 | 0.0375 | ns | tt | 0.0375 | 0.0375 | met |
| detailed-route DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| timing derate applied, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| period of the 16-bit word clock (500 MHz) | at most 2 | 2 | ns | tt | 2 | 2 | met |
| period of the 16:8 stage clock (1 GHz) | at most 1 | 1 | ns | tt | 1 | 1 | met |
| bit errors, PRBS7 written and read through the transistor lane, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits compared in the typical lane run, both directions | at least 254 | 381 |  | tt | 381 | 381 | met on the schematic |
| bit errors, PRBS7 written and read through the transistor lane | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits compared in each lane run, both directions | at least 254 | 381 |  | tt | 381 | 381 | met on the schematic |
| pull-up impedance at VDDQ/2 after calibration, transistor driver at the codes that the logic found | 36 to 44 | 39 | ohm | tt | 38 | 40.5 | met on the schematic |
| pull-down impedance at VDDQ/2 after calibration, transistor driver at the codes that the logic found | 36 to 44 | 39.25 | ohm | tt | 38.5 | 40 | met on the schematic |
| pull-up impedance within 5% | 38 to 42 | 39 | ohm | tt | 38 | 40.5 | met on the schematic |
| pull-down impedance within 5% | 38 to 42 | 39.25 | ohm | tt | 38.5 | 40 | met on the schematic |
| \|R_pu - R_pd\| / R_pd after calibration, transistors | at most 8 | 4 | % | tt | 4 | 4 | met on the schematic |
| worst \|input offset\| of the time-domain comparator over the seeds, at VDDQ/2, no trim | at most 6 | 3 | mV | tt | 3 | 3 | met on the schematic |
| fixed seeds in the offset run; threshold offset sigma = 30 mV / sqrt(fins x fingers) | at least 16 | 24 |  | tt | 24 | 24 | met on the schematic |
| write eye height at the DRAM pad, transistor victim, 15 aggressors switching | at least 70 | 105 | mV | tt | 105 | 105 | met on the schematic |
| write eye width at the DRAM pad, transistor victim, 15 aggressors switching | at least 0.4 | 0.6 | UI | tt | 0.6 | 0.6 | met on the schematic |
| write eye height at the DRAM pad, model at full width, 15 aggressors switching | at least 70 | 105 | mV | tt | 105 | 105 | met on the schematic |
| write eye width at the DRAM pad, model at full width, 15 aggressors switching | at least 0.4 | 0.6 | UI | tt | 0.6 | 0.6 | met on the schematic |
| \|model - transistors\| / transistors on write eye height, same corner and patterns | at most 20 | 10 | % | tt | 10 | 10 | met on the schematic |
| largest step between adjacent codes of the DQS delay line | at most 8 | 4 | ps | tt | 2.5 | 7 | met on the schematic |
| delay from the lowest to the highest code of the DQS delay line | at least 125 | 225 | ps | tt | 140 | 361 | met on the schematic |
| write-path energy per bit, PRBS7, clock buffers and termination included, transistors | at most 1 | 0.365 | pJ/bit | tt | 0.365 | 0.365 | met on the schematic |
| ZQ calibration complete after enable, 15 aggressors switching, model | at most 2 | 1 | us | tt | 1 | 1 | met on the schematic |
| spread of final codes over repeated calibrations, 15 aggressors switching, model | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met on the schematic |
| read sampling margin after DQS centring and per-bit deskew, model | at least 0.3 | 0.45 | UI | tt | 0.45 | 0.45 | met on the schematic |
| failed checks of the logic bench closed around the model, all cases | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| checks made by the logic bench | at least 100 | 150 |  | tt | 150 | 150 | met on the schematic |
| bench cases run: calibration, calibration that can't succeed, training | at least 3 | 4.5 |  | tt | 4.5 | 4.5 | met on the schematic |
| outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
