"""Studies of the regulator that run outside CI."""
