"""Etavel's measurement code: fits, the trim search's arithmetic, noise sums and readers of ngspice output.

Each module is product code with known-answer tests in tests/.
"""
