"""Sizing of chopper-stabilised amplifiers."""
