#!/usr/bin/env python3
"""Stands in for `signoff sim`: refuses rscale and cscale as a deck that names neither would."""

import sys

words = sys.argv[1:]
for name in ("rscale", "cscale"):
    if any(word.startswith(f"{name}=") for word in words) and "bias" in words:
        print(f"SIGNOFF ERROR: the deck of bench bias never uses {{{name}}}, which this row or its corners set")
        sys.exit(2)
if any(word.startswith("rscale=") for word in words):
    print("SIGNOFF ERROR: the deck of bench ring never uses {rscale}, which this row or its corners set")
    sys.exit(2)
print("ring ss cscale=0.8 temp=125.0 vdd=0.665: f_high_ghz=6.3")
print("Not a sign-off. Schematic of ring")
