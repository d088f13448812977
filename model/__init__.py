"""Behavioural model of rungyro: block measurements, fit, loop analysis and model runs."""
