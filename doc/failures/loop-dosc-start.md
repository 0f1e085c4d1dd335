# Behavioural oscillator at zero frequency

The settling deck aborted at time zero with "frequency 0 is not positive" from `d_osc`,
which sees its control input at 0 V before the first bridge outputs settle. The control
voltage now carries the frequency less 1 GHz and the oscillator's table starts at 1 GHz,
so every iteration sees a running oscillator. The mapping is exact because the table is
linear.
