"""Benches of the TSPC study, run inside signoff and by the ogee command."""
