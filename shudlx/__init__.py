"""Simulation and measurement code of the shudlx benches."""
