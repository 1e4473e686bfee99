"""Synthetic waveforms for the measurement tests."""

import numpy as np


def edge_wave(time, rising, falling, swing=1.8, edge=20e-12):
    """Piecewise-linear clock whose rising and falling edges cross swing / 2 at the given times."""
    corners = [(time[0], 0.0)]
    for at, up in sorted([(t, 1) for t in rising] + [(t, 0) for t in falling]):
        low, high = (0.0, swing) if up else (swing, 0.0)
        corners += [(at - edge / 2, low), (at + edge / 2, high)]
    corners.append((time[-1], corners[-1][1]))
    points = np.array(corners)
    return np.interp(time, points[:, 0], points[:, 1])
