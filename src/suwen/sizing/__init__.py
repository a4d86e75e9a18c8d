"""Sizing of amplifiers from their specification, one module a topology."""
