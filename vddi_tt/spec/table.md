| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Internal rail over VDD 1.62 to 1.98 V: lowest value | at least 1.3 | 1.4734 | V | tt | 1.4734 | 1.4734 | met on the schematic |
| Internal rail over VDD 1.62 to 1.98 V: highest value, below the 1.8 V devices' 1.95 V rating | at most 1.9 | 1.813 | V | tt | 1.813 | 1.813 | met on the schematic |
| Static current of the internal rail with the logic idle | at most 200 | 45.801 | nA | tt | 45.801 | 45.801 | met on the schematic |
