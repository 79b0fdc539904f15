"""Shared pieces of the fabric clock PLL benches."""
