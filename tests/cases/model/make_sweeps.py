#!/usr/bin/env python3
"""Writes the sweep files of tests/test_model.py (model_sweep format, two frames a skew)."""
from pathlib import Path

HERE = Path(__file__).parent
HEADER = "# gt_model sweep\n# frames 2 settle 0\n# skew_ps frame n1 n2 n3 n4 n5 n6 n7\n"


def write(name, totals):
    """totals: per skew, the seven counts summed over the two frames (even or split 1 apart)."""
    lines = [HEADER]
    for skew, counts in enumerate(totals):
        first = [n // 2 for n in counts]
        second = [n - f for n, f in zip(counts, first)]
        for frame, row in enumerate((first, second)):
            lines.append(" ".join(map(str, [skew, frame] + row)) + "\n")
    (HERE / name).write_text("".join(lines))


def ramp(n1_totals):
    return [[n1] + [48] * 6 for n1 in n1_totals]


# n1 alone moves, 2 counts a skew; one skew off by a count in either direction
write("sweep_line.txt", ramp([48, 50, 52, 54, 56]))
write("sweep_bump_up.txt", ramp([48, 50, 53, 54, 56]))
write("sweep_bump_down.txt", ramp([48, 50, 51, 54, 56]))
# a rise of 1 count at skew 1 and a fall of 2 at skew 3, and the reverse
write("sweep_two_a.txt", ramp([48, 51, 52, 52, 56]))
write("sweep_two_b.txt", ramp([48, 48, 52, 55, 56]))
# cells of unequal delay: linear with d = 1000, 3000, 2000 x 5, bent as a raw count
write("sweep_cells.txt", [[48, 48] + [48] * 5, [72, 48] + [48] * 5, [96, 48] + [48] * 5,
                          [96, 56] + [48] * 5, [96, 64] + [48] * 5])
# the reading falls once
write("sweep_reversal.txt", ramp([48, 50, 49, 54, 56]))
