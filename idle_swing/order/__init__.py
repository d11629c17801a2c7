"""Transistor order and in-cell wiring."""
