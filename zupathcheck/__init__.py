"""ASAP7 cell characterisation and path correlation."""

__version__ = "0.1.0"
