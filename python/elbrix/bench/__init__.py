"""Benches of the boosted cells: input histories, decks and their figures."""
