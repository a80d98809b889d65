"""Sizing of the floating-reference lift."""
