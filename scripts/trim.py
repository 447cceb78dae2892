"""Production band trim of tulsyn."""

import math
from dataclasses import dataclass, field

TARGET_HZ = 25e6
CODES = 8


class TrimError(ValueError):
    """A frequency reading that the trim cannot use."""


@dataclass
class TrimResult:
    code: int
    out_of_range: bool
    readings: dict = field(default_factory=dict)
    # Every code that the tester read, where it stepped on past the procedure's stop
    range_readings: dict = field(default_factory=dict)

    def summary(self):
        state = "out of range" if self.out_of_range else "in range"
        read = ", ".join(f"{code}: {hz / 1e6:.4f} MHz" for code, hz in sorted(self.readings.items()))
        return f"band code {self.code} ({state}); readings {read}"


def largest_step(readings):
    """Largest relative step between neighbouring codes among the readings, 0 with fewer than two."""
    steps = [abs(readings[code] / readings[code - 1] - 1) for code in readings if code - 1 in readings]
    return max(steps) if steps else 0.0


def _checked(code, reading):
    if isinstance(reading, bool) or not isinstance(reading, (int, float)):
        raise TrimError(f"code {code}: the frequency reading {reading!r} is not a number")
    if not math.isfinite(reading) or reading <= 0:
        raise TrimError(f"code {code}: the frequency reading {reading!r} is not a positive frequency")
    return float(reading)


def trim(read_frequency, target_hz=TARGET_HZ, codes=CODES, report=print):
    """Step the band code upward from 0 and keep the code nearest the target.

    read_frequency(code) returns div_out's frequency in Hz with the control
    node held at vdd/2 through the test gate.  The search stops at the first
    code above the target and keeps the nearer of it and the code below (on a
    tie, the code above).  Code 0 is kept when it is already above.  When no
    code reaches the target the highest code is kept and the part is out of
    range.
    """
    readings = {}
    for code in range(codes):
        hz = _checked(code, read_frequency(code))
        readings[code] = hz
        if report:
            report(f"trim: code {code} reads {hz / 1e6:.4f} MHz")
        if hz > target_hz:
            if code == 0:
                return TrimResult(0, False, readings)
            below = readings[code - 1]
            nearer = code if abs(hz - target_hz) <= abs(below - target_hz) else code - 1
            return TrimResult(nearer, False, readings)
    return TrimResult(codes - 1, True, readings)
