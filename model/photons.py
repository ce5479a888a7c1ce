"""Photon statistics of the 16 x 16 sensor: illumination, dark counts, crosstalk, afterpulses."""

import functools
import heapq
from dataclasses import dataclass

import numpy as np
from scipy import optimize

SIDE = 16
CELLS = SIDE * SIDE


@dataclass(frozen=True)
class Statistics:
    """Event rates and probabilities of the sensor at 6 V of excess bias.

    dark_rate: 117 kcps for the 30 um cells at 25 C (Planar CMOS analog SiPMs: design, modeling and
    characterization, section IV.D and Table I). The model holds this value at every corner. CMOS
    SPADs with up to 500 um diameter and 55% detection efficiency at 420 nm shows the dark count
    rate against temperature (section 3.3), but only as a plot, so no slope is typed in here.
    crosstalk: 18.6 %, the ratio of the dark rates at 1.5 and 0.5 photoelectrons (Planar CMOS
    analog SiPMs, section IV.E and Table I). Each fired cell triggers each of its neighbours (four
    inside the array, fewer at its edges) with one probability, as in Novel single photon sensors
    for highly sensitive fluorescence detection systems, section 5.4, chosen so that the array's
    average gives this total.
    afterpulse: 1 %, at the 60 ns hold-off that CMOS SPADs with up to 500 um diameter gives for its
    30 um SPADs at 6 V (Table 1 and section 3.5). Our cells recharge passively through R_q, so
    the model draws the release time from an exponential with that 60 ns as its mean (an
    assumption), and an afterpulse carries the swing that its cell has regained by then.
    """

    dark_rate: float = 117e3
    crosstalk: float = 0.186
    afterpulse: float = 0.01
    release: float = 60e-9

    @functools.cached_property
    def neighbour(self):
        """Probability p for each neighbour, from the mean over cells of 1 - (1 - p)^k = crosstalk."""
        counts = np.array([len(list(neighbours(cell))) for cell in range(CELLS)])
        return optimize.brentq(lambda p: np.mean(1.0 - (1.0 - p) ** counts) - self.crosstalk, 0.0, 1.0)


def neighbours(cell):
    row, column = divmod(int(cell), SIDE)
    for step_row, step_column in ((-1, 0), (1, 0), (0, -1), (0, 1)):
        r, c = row + step_row, column + step_column
        if 0 <= r < SIDE and 0 <= c < SIDE:
            yield r * SIDE + c


def avalanche(rng, stats, primaries, recharge):
    """Cells, times and swings (fractions of the full swing) of the avalanches that primaries set off.

    primaries is a list of (cell, time). Firings are taken in time order: a cell that fires
    again carries the swing that it has regained since its last avalanche, and crosstalk is
    prompt to neighbours. Each avalanche has at most one afterpulse.
    """
    queue = [(time, cell) for cell, time in primaries]
    heapq.heapify(queue)
    last, events = {}, []
    while queue:
        time, cell = heapq.heappop(queue)
        swing = 1.0 if cell not in last else float(recharge(time - last[cell]))
        if swing <= 0.0:
            continue
        last[cell] = time
        events.append((cell, time, swing))
        for other in neighbours(cell):
            if other not in last and rng.random() < stats.neighbour:
                heapq.heappush(queue, (time, other))
        if rng.random() < stats.afterpulse:
            heapq.heappush(queue, (time + rng.exponential(stats.release), cell))
    return events
