"""Render SPICE decks (jinja2, StrictUndefined), run batch ngspice, parse its results."""
from tigmo.spice.run import SimError, parse_results, render, run_deck, run_many

__all__ = ["SimError", "parse_results", "render", "run_deck", "run_many"]
