"""Kentri's own measurement code, shared by the benches."""
