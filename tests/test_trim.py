import math

import numpy as np
import pytest

from angis import trim
from angis.trim import CODE_MAX, CODE_MIN, TrimReadError

LSB = 1.5e-3
CODES = range(CODE_MIN, CODE_MAX + 1)


class FakeChannel:
    """Two outputs behind DACs with chosen step sizes, read() offset from settle() by bias."""

    def __init__(self, offset_x, offset_y, steps_x=None, steps_y=None, bias=0.0, polarity=1):
        self.levels = [
            self._levels(offset_x, steps_x, polarity),
            self._levels(offset_y, steps_y, polarity),
        ]
        self.bias = bias
        self.reads = []
        self.settles = []

    @staticmethod
    def _levels(offset, steps, polarity):
        if steps is None:
            steps = np.full(len(CODES) - 1, LSB)
        rising = np.concatenate(([0.0], np.cumsum(steps)))
        return offset + polarity * (rising - rising[-CODE_MIN])

    def level(self, channel, code):
        assert CODE_MIN <= code <= CODE_MAX, f"code {code} out of range"
        return float(self.levels[channel][code - CODE_MIN])

    def read(self, code_x, code_y):
        self.reads.append((code_x, code_y))
        return self.level(0, code_x) + self.bias, self.level(1, code_y) + self.bias

    def settle(self, code_x, code_y):
        self.settles.append((code_x, code_y))
        return self.level(0, code_x), self.level(1, code_y)

    def best(self, channel):
        return min(CODES, key=lambda code: abs(self.level(channel, code)))


def steps_with(pairs):
    """Nominal steps except the ones given as {lower code: size in lsb}."""
    steps = np.full(len(CODES) - 1, LSB)
    for code, size in pairs.items():
        steps[code - CODE_MIN] = size * LSB
    return steps


# known offsets

@pytest.mark.parametrize(
    "offset_x, offset_y",
    [(0.0, 0.0), (12.3e-3, -7.1e-3), (-15e-3, 14.9e-3), (0.4e-3, -0.4e-3), (2.2e-3, 6.8e-3)],
)
def test_known_offsets(offset_x, offset_y):
    channel = FakeChannel(offset_x, offset_y)
    result = trim.search(channel)

    assert (result.code_x, result.code_y) == (channel.best(0), channel.best(1))
    assert result.residual_x == pytest.approx(channel.level(0, result.code_x))
    assert result.residual_y == pytest.approx(channel.level(1, result.code_y))
    assert abs(result.residual_x) <= LSB / 2 + 1e-12
    assert abs(result.residual_y) <= LSB / 2 + 1e-12


def test_nominal_lsb_gives_the_rounded_code():
    result = trim.search(FakeChannel(-7.6e-3, 4.4e-3))
    assert (result.code_x, result.code_y) == (round(7.6 / 1.5), round(-4.4 / 1.5))


def test_random_offsets_and_step_errors():
    rng = np.random.default_rng(20240611)
    for _ in range(300):
        offsets = rng.uniform(-15e-3, 15e-3, size=2)
        steps = [LSB * (1 + rng.uniform(-0.2, 0.2, size=len(CODES) - 1)) for _ in range(2)]
        channel = FakeChannel(*offsets, *steps)
        result = trim.search(channel)
        assert (result.code_x, result.code_y) == (channel.best(0), channel.best(1))


def test_one_read_a_bit_and_both_channels_each_time():
    channel = FakeChannel(5e-3, -9e-3)
    trim.search(channel)

    assert len(channel.reads) == 5
    assert channel.reads[0] == (0, 0)
    assert len(channel.settles) == 2


# unequal steps

@pytest.mark.parametrize("sizes", [(0.8, 1.2), (1.2, 0.8)])
@pytest.mark.parametrize("middle", [-1, 0, 4])
@pytest.mark.parametrize("level", [-0.6, -0.35, -0.1, 0.1, 0.35, 0.6])
def test_unequal_adjacent_steps(sizes, middle, level):
    steps = steps_with({middle - 1: sizes[0], middle: sizes[1]})
    nominal = FakeChannel(0.0, 0.0, steps, steps)
    offset = level * LSB - nominal.level(0, middle)
    channel = FakeChannel(offset, -offset, steps, steps[::-1])
    result = trim.search(channel)

    assert (result.code_x, result.code_y) == (channel.best(0), channel.best(1))
    assert abs(result.residual_x) <= max(sizes) * LSB / 2 + 1e-12


# a crossing 0.9 of a step past a code

@pytest.mark.parametrize("whole", [0, 3, 9, 14])
def test_crossing_near_the_next_code(whole):
    crossing = (whole + 0.9) * LSB
    channel = FakeChannel(-crossing, crossing)
    result = trim.search(channel)

    # x: the search stops at whole and the code above is nearer zero
    assert result.code_x == whole + 1
    assert result.residual_x == pytest.approx(0.1 * LSB)
    # y: the search stops on the nearer code itself
    assert result.code_y == -(whole + 1)
    assert result.residual_y == pytest.approx(-0.1 * LSB)


@pytest.mark.parametrize("whole", [0, 3, 9])
def test_crossing_just_past_a_code(whole):
    crossing = (whole + 0.1) * LSB
    result = trim.search(FakeChannel(-crossing, crossing))

    # x: the search stops on the nearer code, y: on the code below the nearer one
    assert (result.code_x, result.code_y) == (whole, -whole)
    assert result.residual_x == pytest.approx(-0.1 * LSB)
    assert result.residual_y == pytest.approx(0.1 * LSB)


def test_final_choice_uses_settled_readings():
    # read() is 0.1 lsb low, which alone would favour the code above
    offset = -4.45 * LSB
    channel = FakeChannel(offset, offset, bias=-0.1 * LSB)
    result = trim.search(channel)

    assert (result.code_x, result.code_y) == (4, 4)
    assert result.residual_x == pytest.approx(-0.45 * LSB)
    assert sorted(channel.settles) == [(4, 4), (5, 5)]


# range ends

def test_offsets_beyond_the_range():
    channel = FakeChannel(40e-3, -40e-3)
    result = trim.search(channel)

    assert (result.code_x, result.code_y) == (CODE_MIN, CODE_MAX)
    assert result.residual_x == pytest.approx(40e-3 - 16 * LSB)
    assert result.residual_y == pytest.approx(-40e-3 + 15 * LSB)


def test_both_channels_at_the_top_settle_once():
    channel = FakeChannel(-30e-3, -15.6 * LSB)
    result = trim.search(channel)

    assert (result.code_x, result.code_y) == (CODE_MAX, CODE_MAX)
    assert channel.settles == [(CODE_MAX, CODE_MAX)]


@pytest.mark.parametrize(
    "crossing, expected",
    [(-16.4, -16), (-15.6, -16), (-15.4, -15), (-16.6, -16), (14.6, 15), (15.4, 15), (14.4, 14)],
)
def test_crossings_at_the_ends(crossing, expected):
    channel = FakeChannel(-crossing * LSB, crossing * LSB)
    result = trim.search(channel)

    assert result.code_x == expected
    assert result.code_y == channel.best(1)


# polarity

def test_flipped_polarity(monkeypatch):
    monkeypatch.setattr(trim, "POLARITY", -1)
    for offset_x, offset_y in [(7.7e-3, -3.1e-3), (-14e-3, 0.2e-3), (30e-3, -30e-3)]:
        channel = FakeChannel(offset_x, offset_y, polarity=-1)
        result = trim.search(channel)
        assert (result.code_x, result.code_y) == (channel.best(0), channel.best(1))


def test_wrong_polarity_does_not_trim():
    channel = FakeChannel(6e-3, 6e-3, polarity=-1)
    result = trim.search(channel)
    assert abs(result.residual_x) > LSB


# bad readings

class BadChannel(FakeChannel):
    def __init__(self, garbage, at, call="read"):
        super().__init__(5e-3, -5e-3)
        self.garbage, self.at, self.call = garbage, at, call

    def read(self, code_x, code_y):
        reading = super().read(code_x, code_y)
        return self.garbage if self.call == "read" and len(self.reads) == self.at else reading

    def settle(self, code_x, code_y):
        reading = super().settle(code_x, code_y)
        return self.garbage if self.call == "settle" and len(self.settles) == self.at else reading


@pytest.mark.parametrize(
    "garbage, channel_name",
    [
        (None, "x/y"),
        ((), "x/y"),
        ((1e-3,), "x/y"),
        ((1e-3, 2e-3, 3e-3), "x/y"),
        ("0.001,0.002", "x/y"),
        ((math.nan, 1e-3), "x"),
        ((1e-3, math.inf), "y"),
        ((1e-3, -math.inf), "y"),
        (("0.001", 1e-3), "x"),
        ((True, 1e-3), "x"),
        ((1e-3, None), "y"),
        ((complex(1e-3, 0), 1e-3), "x"),
    ],
)
@pytest.mark.parametrize("call, at", [("read", 1), ("read", 3), ("settle", 1), ("settle", 2)])
def test_bad_reading_raises(garbage, channel_name, call, at):
    channel = BadChannel(garbage, at, call)
    with pytest.raises(TrimReadError) as caught:
        trim.search(channel)

    error = caught.value
    assert error.channel == channel_name
    calls = channel.reads if call == "read" else channel.settles
    codes = calls[at - 1]
    if channel_name == "x":
        assert error.code == codes[0]
    elif channel_name == "y":
        assert error.code == codes[1]
    else:
        assert error.code == codes
    assert f"trim_{channel_name}" in str(error)
    assert call in str(error)


def test_channel_failure_propagates():
    class FailingChannel(FakeChannel):
        def settle(self, code_x, code_y):
            raise RuntimeError("simulator gone")

    with pytest.raises(RuntimeError, match="simulator gone"):
        trim.search(FailingChannel(1e-3, 1e-3))
