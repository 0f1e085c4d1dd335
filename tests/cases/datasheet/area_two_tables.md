# Analog area

| rule | value | section |
|---|---|---|
| fin pitch | 27 nm | 3.3 |

| block | in the PLL | area of one (um2) | area in the PLL (um2) |
|---|---|---|---|
| codebuf | 72 | 0.21 | 15.1 |
| dco | 1 | 243.95 | 244.0 |
| total | | | 259.1 |
