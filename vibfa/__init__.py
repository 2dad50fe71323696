"""Measurements on VIBFA's simulated records."""
