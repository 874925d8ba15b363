"""SPICE deck templates, shipped with the package as vilscale.decks."""
