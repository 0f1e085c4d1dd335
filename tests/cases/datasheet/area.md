# Analog area

| area (um^2) | block | devices |
|---|---|---|
| 1,000.0 | dco | 1,120 |
| 41.2 | tdc | 210 |
| 1,050.0 | **total** | 1,330 |
