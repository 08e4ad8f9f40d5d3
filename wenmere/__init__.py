"""Sampling clock multiplier helpers."""
