"""The CKR datapath in the RTL's own fixed point: TDC decode and the PI filter."""

BITS = 16
POLARITY = 0x5555
FINE_CELLS = 64
FRACTION = 16
LEVEL_MAX = FINE_CELLS << FRACTION

# register widths
KP_MAX = 127
KI_MAX = 63
GAIN_MAX = 255
CODE_MAX = 127


def decode(word):
    """Signed error (code - 8) and the saturation flag of one 16-bit TDC word.

    Counting the thermometer's ones keeps a bubble to one LSB, as tdc_decode does.
    """
    if not isinstance(word, int) or not 0 <= word < 1 << BITS:
        raise ValueError(f"TDC word {word!r} is not a {BITS}-bit integer")
    code = bin(word ^ POLARITY).count("1")
    return code - 8, code in (0, BITS)


def _check(name, value, top):
    if not isinstance(value, int) or not 0 <= value <= top:
        raise ValueError(f"{name} = {value!r} is not an integer from 0 to {top}")


class LoopFilter:
    """loop_filter.sv and the fine half of code_register.sv, one call a CKR edge.

    The level is the fine code in 1/65536 LSB. The step is
    GAIN * ((KP << 5) * (e - e_previous) + KI * e), in 1/65536 LSB, with KP doubled
    and KI quadrupled while the gear is on. The short gear also lasts until
    gear_in_range errors have come inside the TDC's range (|e| < 8).
    """

    def __init__(self, gear_cycles=32, long_gear_cycles=64, gear_kp_shift=1, gear_ki_shift=2,
                 gear_in_range=12):
        self.gear_cycles = gear_cycles
        self.long_gear_cycles = long_gear_cycles
        self.gear_in_range = gear_in_range
        self.gear_kp_shift = gear_kp_shift
        self.gear_ki_shift = gear_ki_shift
        self.reset()

    def reset(self):
        self.level = (FINE_CELLS // 2) << FRACTION
        self.error_previous = 0
        self.gear_count = self.long_gear_cycles
        self.in_range_count = self.gear_in_range
        self.at_low = False
        self.at_high = False
        self.fine = FINE_CELLS // 2

    def geared(self, gear_enable, long_gear=False):
        length = self.long_gear_cycles if long_gear else self.gear_cycles
        pulling = not long_gear and self.in_range_count < self.gear_in_range
        return bool(gear_enable) and (self.gear_count < length or pulling)

    def clock(self, error, *, run, gain, kp, ki, gear_enable=False, long_gear=False, load=False,
              preset_fine=0):
        """One CKR edge with the error that tdc_decode holds; returns the fine code registered."""
        if not isinstance(error, int) or not -8 <= error <= 8:
            raise ValueError(f"error {error!r} is outside -8 to 8")
        _check("GAIN", gain, GAIN_MAX)
        _check("KP", kp, KP_MAX)
        _check("KI", ki, KI_MAX)
        _check("preset fine", preset_fine, CODE_MAX)

        # PI step
        proportional = kp * (error - self.error_previous)
        integral = ki * error
        if self.geared(gear_enable, long_gear):
            proportional <<= self.gear_kp_shift
            integral <<= self.gear_ki_shift
        step = ((proportional << 5) + integral) * gain

        # clamp at the bank's ends
        if not run:
            level_next = self.level
        else:
            level_next = min(max(self.level - step, 0), LEVEL_MAX)
        rounded = ((level_next + (1 << (FRACTION - 1))) >> FRACTION) & CODE_MAX
        fine_next = preset_fine if load else rounded

        if load:
            self.level = preset_fine << FRACTION
            self.error_previous = 0
            self.gear_count = self.long_gear_cycles
            self.in_range_count = self.gear_in_range
            self.at_low = self.at_high = False
        elif not run:
            self.error_previous = 0
            self.gear_count = 0
            self.in_range_count = 0
        else:
            self.level = level_next
            self.error_previous = error
            if self.gear_count < self.long_gear_cycles:
                self.gear_count += 1
            if abs(error) != 8 and self.in_range_count < self.gear_in_range:
                self.in_range_count += 1
            self.at_low = level_next == 0
            self.at_high = level_next == LEVEL_MAX
        self.fine = fine_next
        return fine_next


class Datapath:
    """tdc_decode and the loop filter on CKR: the word taken at one edge is filtered at the next."""

    def __init__(self, **gear):
        self.filter = LoopFilter(**gear)
        self.sample = POLARITY

    def reset(self):
        self.filter.reset()
        self.sample = POLARITY

    @property
    def error(self):
        return decode(self.sample)[0]

    def clock(self, q, **mode):
        fine = self.filter.clock(self.error, **mode)
        self.sample = q
        return fine
