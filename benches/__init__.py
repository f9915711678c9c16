"""Command benches of the downmixer."""
