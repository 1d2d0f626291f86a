"""Sampling instant from a rising and a falling ramp that cross one level at the edge.

A channel that samples late by dt holds level + slope*dt + pedestal on the rising
ramp and level - slope*dt + pedestal on the falling one, so half their difference
over the slope is dt, whatever the pedestal.
"""

import math


def sampling_instant_ps(held_rise, held_fall, slope_v_per_ps):
    """Sampling instant in ps relative to the ramps' crossing; positive is late."""
    values = (held_rise, held_fall, slope_v_per_ps)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"held values and slope must be finite numbers: {values}")
    if slope_v_per_ps <= 0:
        raise ValueError(f"the rising ramp's slope must be positive: {slope_v_per_ps}")
    return (held_rise - held_fall) / (2 * slope_v_per_ps)
