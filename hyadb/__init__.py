"""Sizing of linear-in-dB variable-gain amplifiers on SKY130."""

__version__ = "0.1.0"
