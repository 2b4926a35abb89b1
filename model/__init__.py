"""Stiloop's Python side: the loop equations (ideal), and the measurement code of its benches."""
