"""Measurements and model of the Mahpor power entry."""
