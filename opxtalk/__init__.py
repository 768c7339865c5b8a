"""Crosstalk sign-off of the sg13g2_io pads."""

__version__ = "0.1.0"
