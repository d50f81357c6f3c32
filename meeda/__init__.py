"""Meeda measurement scripts for the signoff benches."""
