"""Output offset trim.

Each output moves with its own trim code as

    v(code) = v(0) + POLARITY * lsb * code,    CODE_MIN <= code <= CODE_MAX

where lsb is about 1.5 mV and any one step may be 0.2 lsb off. The trim keeps,
for each output, the code whose settled v lies nearest zero.
"""

import math
import numbers
from dataclasses import dataclass

CODE_MIN = -16
CODE_MAX = 15

# +1 when a higher code raises the output (Vx rises with trim_x), -1 if the DAC is wired the other way
POLARITY = 1

CHANNELS = ("x", "y")


class TrimReadError(ValueError):
    """A reading that cannot decide a trim code."""

    def __init__(self, channel, code, value, problem):
        self.channel = channel
        self.code = code
        self.value = value
        super().__init__(f"trim_{channel} = {code}: {problem}, got {value!r}")


@dataclass(frozen=True)
class TrimResult:
    code_x: int
    code_y: int
    residual_x: float
    residual_y: float


def search(channel):
    """Trim codes for Vx and Vy from channel.read() and channel.settle()."""

    # successive approximation, sign bit first
    codes = (CODE_MIN, CODE_MIN)
    weight = (CODE_MAX - CODE_MIN + 1) // 2
    while weight:
        trial = tuple(code + weight for code in codes)
        reading = _checked(channel.read(*trial), trial, "read")
        codes = tuple(
            high if POLARITY * value < 0 else low
            for low, high, value in zip(codes, trial, reading)
        )
        weight //= 2

    # Settle the found code and the one above it as well, because the search stops on the
    # last code below zero and can leave almost a whole step. CODE_MAX has nothing above it.
    above = tuple(min(code + 1, CODE_MAX) for code in codes)
    found_reading = _checked(channel.settle(*codes), codes, "settle")
    if above == codes:
        above_reading = found_reading
    else:
        above_reading = _checked(channel.settle(*above), above, "settle")

    # nearer zero wins
    best = [
        (low, low_value) if abs(low_value) <= abs(high_value) else (high, high_value)
        for low, high, low_value, high_value in zip(codes, above, found_reading, above_reading)
    ]
    return TrimResult(best[0][0], best[1][0], best[0][1], best[1][1])


def _checked(reading, codes, source):
    try:
        values = tuple(reading)
    except TypeError:
        values = ()
    if len(values) != 2:
        raise TrimReadError("x/y", codes, reading, f"{source}() gave no (vx, vy) pair")

    for channel, code, value in zip(CHANNELS, codes, values):
        usable = isinstance(value, numbers.Real) and not isinstance(value, bool)
        if not usable or not math.isfinite(value):
            raise TrimReadError(channel, code, value, f"{source}() gave no finite V{channel}")
    return tuple(float(value) for value in values)
