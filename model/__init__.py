"""Peahold model on numpy and scipy."""
