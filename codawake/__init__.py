"""Codawake wake-up receiver: simulation helpers, measurements, calibration search and system model."""
