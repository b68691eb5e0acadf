"""Bench, measurement and deck-writing code of the tidmix mixer."""
