"""The bank of twelve channels: each channel's centre, Q and straps, and its own trim table."""

from pathlib import Path
from typing import NamedTuple

from model import trim

TABLES = Path(__file__).with_name("bank_trim")


class Channel(NamedTuple):
    number: int
    centre_hz: float
    table_q: float      # Q of the thesis's Table 3.1
    qcode: int          # q2 q1 q0 as one number
    full: bool          # bp2 and lp2 strapped to bp and lp

    @property
    def table_path(self):
        return TABLES / f"channel{self.number:02d}.csv"

    def table(self):
        return trim.load_table(self.table_path)

    def pick_code(self, f16_hz, table=None):
        """The trim procedure of this channel: its reading at code 16 against its own table and centre."""
        return trim.pick_code(f16_hz, self.table() if table is None else table, target=self.centre_hz)


CHANNELS = tuple(Channel(*row) for row in (
    (1, 125.0, 1.56, 0b001, True),
    (2, 216.0, 2.10, 0b010, True),
    (3, 335.0, 2.50, 0b110, True),
    (4, 490.0, 2.80, 0b110, True),
    (5, 692.0, 3.02, 0b011, True),
    (6, 954.0, 3.18, 0b011, True),
    (7, 1306.0, 3.29, 0b110, False),
    (8, 1768.0, 3.36, 0b011, False),
    (9, 2381.0, 3.40, 0b011, False),
    (10, 3199.0, 3.42, 0b011, False),
    (11, 4293.0, 3.43, 0b011, False),
    (12, 5756.0, 3.44, 0b011, False),
))


def channel(number):
    if isinstance(number, bool) or not isinstance(number, int) or not 1 <= number <= len(CHANNELS):
        raise ValueError(f"no channel {number!r} in a bank of {len(CHANNELS)}")
    return CHANNELS[number - 1]


def startup_limit_s(centre_hz):
    """Time allowed for start-up: 10 ms or ten periods of the centre, the longer."""
    if not centre_hz > 0:
        raise ValueError(f"centre must be positive, got {centre_hz!r}")
    return max(10e-3, 10 / centre_hz)
