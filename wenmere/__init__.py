"""Sampling clock multiplier measurement code."""
