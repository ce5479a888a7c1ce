"""Photon statistics of the 16 x 16 sensor: illumination, dark counts, crosstalk, afterpulses."""

from dataclasses import dataclass

import numpy as np

SIDE = 16
CELLS = SIDE * SIDE


@dataclass(frozen=True)
class Statistics:
    """Event rates and probabilities of the sensor at 6 V of excess bias.

    dark_rate: 117 kcps for the 30 um cells at 25 C (Planar CMOS analog SiPMs: design, modeling and
    characterization, section IV.D and Table I). The model holds this value at every corner,
    because that document gives no temperature dependence.
    crosstalk: 18.6 %, the ratio of the dark rates at 1.5 and 0.5 photoelectrons (same document,
    section IV.E and Table I). Each fired cell triggers each of its four neighbours with the
    probability that gives this total, as in Novel single photon sensors for highly sensitive
    fluorescence detection systems, section 5.4.
    afterpulse: 1 %, the bound that CMOS SPADs with up to 500 um diameter and 55% detection efficiency
    at 420 nm gives for SPADs of 50 um or less with 40 ns of hold-off or more (section 3.5). Our cells
    recharge passively through R_q, so the model draws the release time from an exponential
    with that 40 ns as its mean (an assumption), and an afterpulse carries the swing that its
    cell has regained by then.
    """

    dark_rate: float = 117e3
    crosstalk: float = 0.186
    afterpulse: float = 0.01
    release: float = 40e-9

    @property
    def neighbour(self):
        """Probability of each of the four neighbours, from 1 - (1 - p)^4 = crosstalk."""
        return 1.0 - (1.0 - self.crosstalk) ** 0.25


def neighbours(cell):
    row, column = divmod(int(cell), SIDE)
    for step_row, step_column in ((-1, 0), (1, 0), (0, -1), (0, 1)):
        r, c = row + step_row, column + step_column
        if 0 <= r < SIDE and 0 <= c < SIDE:
            yield r * SIDE + c


def avalanche(rng, stats, primaries, recharge):
    """Cells, times and swings (fractions of the full swing) of one burst of primary avalanches.

    primaries is a list of (cell, time). Crosstalk is prompt and spreads to neighbours that
    have not fired; afterpulses follow each avalanche once at most.
    """
    fired = {}
    queue = list(primaries)
    while queue:
        cell, time = queue.pop()
        if cell in fired:
            continue
        fired[cell] = time
        for other in neighbours(cell):
            if other not in fired and rng.random() < stats.neighbour:
                queue.append((other, time))

    events = [(cell, time, 1.0) for cell, time in fired.items()]
    for cell, time in fired.items():
        if rng.random() < stats.afterpulse:
            delay = rng.exponential(stats.release)
            events.append((cell, time + delay, float(recharge(delay))))
    return events
