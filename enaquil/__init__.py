"""Enaquil measurement and pattern code."""
