"""SURGE: noise rejection curves of sky130 standard cells."""

__version__ = "0.1.0"
