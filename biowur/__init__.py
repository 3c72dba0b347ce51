"""Biowur wake-up receiver design tools."""
