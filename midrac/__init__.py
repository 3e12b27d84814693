"""Midrac measurement code."""
