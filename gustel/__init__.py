"""Measurement, trim and simulation helpers for the Gustel filter."""
