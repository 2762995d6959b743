"""Lofzq's own measurement and run code: product code, each module with short tests in tests/."""
