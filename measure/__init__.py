"""Measurement code shared by the benches: sine fit, spectrum, ramp skew and file reading."""
