import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rfmeasure.waves import Waves  # noqa: E402

VDD = 1.2


def ramp(time, edges, start=0.0, slope=50e-12):
    """A 0/VDD signal that starts at `start` and toggles at each edge time with a linear edge."""
    level = np.full_like(time, start * VDD)
    value = start
    for edge in edges:
        target = 1 - value
        share = np.clip((time - edge) / slope, 0, 1)
        level = np.where(time >= edge, (value + (target - value) * share) * VDD, level)
        value = target
    return level


def clock_edges(first, period, count):
    rises = [first + k * period for k in range(count)]
    edges = []
    for rise in rises:
        edges += [rise, rise + period / 2]
    return rises, edges


@pytest.fixture
def build():
    def make(span, signals, step=1e-12):
        time = np.arange(0, span, step)
        names = ["time"] + list(signals)
        data = np.column_stack([time] + [signal(time) for signal in signals.values()])
        return Waves(names, data)
    return make
