"""Time-varying model of the olesift bridge."""
