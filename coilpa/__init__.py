"""Measurement, budget and bench scripts of the coilpa power amplifier."""
