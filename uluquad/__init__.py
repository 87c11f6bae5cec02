"""Measurement and behavioural model of the uluquad quadrature generator."""
