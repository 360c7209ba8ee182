| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Internal rail over VDD 1.62 to 1.98 V: lowest value | at least 1.3 | 1.4416 | V | ss_cold | 1.4416 | 1.4416 | met on the schematic |
| Internal rail over VDD 1.62 to 1.98 V: highest value, below the 1.8 V devices' 1.95 V rating | at most 1.9 | 1.8118 | V | ss_cold | 1.8118 | 1.8118 | met on the schematic |
| Static current of the internal rail with the logic idle | at most 200 | 27.03 | nA | ss_cold | 27.03 | 27.03 | met on the schematic |
