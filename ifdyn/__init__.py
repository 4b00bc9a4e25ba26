"""ifdyn: dynamic-logic QA decks and a domino cell library for IHP SG13G2."""
