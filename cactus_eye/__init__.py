"""Measurement code of the cactus-eye receive channel."""
