"""Floating-reference LDO for SKY130 and its layout primitives."""
