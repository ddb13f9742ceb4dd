"""BUSTAR benches, measurements and loop budget."""
