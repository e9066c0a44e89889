"""Sneld injection-locked divide-by-two: models, tables and measurements."""
