* Junction geometry of every analog device, from its fin count

* The kit's cards have no junction section, so BSIM-CMG's default junction capacitance
* applies only where a device is given these areas and perimeters. A fin's diffusion is one
* fin pitch (27 nm) wide. A contacted source or drain is 44 nm long. The diffusion between two
* stacked gates has no contact, is 27 nm long, and is split half to each device.
.func diffarea(fins) {fins*27n*44n}
.func diffperim(fins) {2*(fins*27n+44n)}
.func stackarea(fins) {fins*27n*27n/2}
.func stackperim(fins) {fins*27n+27n}
