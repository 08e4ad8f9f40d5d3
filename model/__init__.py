"""Edge-by-edge model of the clock multiplier's loop."""
