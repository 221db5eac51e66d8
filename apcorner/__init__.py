"""Characterise ASAP7 sequential cells at PVT corners with ngspice."""

__version__ = "0.1.0"
