| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Internal rail over VDD 1.62 to 1.98 V: lowest value | at least 1.3 | 1.4956 | V | ff_hot | 1.4956 | 1.4956 | met on the schematic |
| Internal rail over VDD 1.62 to 1.98 V: highest value, below the 1.8 V devices' 1.95 V rating | at most 1.9 | 1.8104 | V | ff_hot | 1.8104 | 1.8104 | met on the schematic |
| Static current of the internal rail with the logic idle | at most 200 | 71.366 | nA | ff_hot | 71.366 | 71.366 | met on the schematic |
