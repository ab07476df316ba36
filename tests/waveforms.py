import math

import numpy as np


def stepped_time(start, stop, seed):
    """Steps of 1.5 to 4 ps that shrink at the peaks of a 40 MHz beat, as the simulator's do."""
    rng = np.random.default_rng(seed)
    t = [start]
    while t[-1] < stop:
        envelope = abs(math.cos(math.pi * 40e6 * t[-1]))
        step = 4e-12 - 2e-12 * envelope + rng.uniform(-0.3e-12, 0.3e-12)
        t.append(t[-1] + min(max(step, 1.5e-12), 4e-12))
    return np.array(t)
