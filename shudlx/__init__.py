"""Measurement and simulation helpers of the shudlx benches."""
