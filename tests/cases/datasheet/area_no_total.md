| block | area (um^2) |
|---|---|
| dco | 41.2 |
| tdc | 3.5 |
