"""Independent checks of characterised figures."""
