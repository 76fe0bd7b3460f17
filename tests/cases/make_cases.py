"""Writes the malformed waveform files in this folder (garbled.txt, truncated.txt, no_header.txt)."""

import math
from pathlib import Path

import numpy as np

here = Path(__file__).parent
time = np.arange(0, 8e-9, 10e-12)
i = 0.45 * np.sin(2 * math.pi * 2.44e9 * time)
q = 0.45 * np.sin(2 * math.pi * 2.44e9 * time - math.pi / 2)
lines = [f" {a:.6e}  {b:.6e}  {c:.6e}" for a, b, c in zip(time, i, q)]
header = " time                v(lo_i)             v(lo_q)\n"

garbled = lines[:]
garbled[len(garbled) // 2] = " 4.0e-09  nan#@!  0.1"
(here / "garbled.txt").write_text(header + "\n".join(garbled) + "\n")
(here / "truncated.txt").write_text(header + "\n".join(lines[:40]) + "\n 4.0e-10  0.1\n")
(here / "no_header.txt").write_text("\n".join(lines) + "\n")
