"""Switched-capacitor delta-sigma loop filter sizing on SKY130."""

__version__ = "0.1.0"
