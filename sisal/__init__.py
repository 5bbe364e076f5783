"""SISAL core-clock PLL: measurements and reports."""
