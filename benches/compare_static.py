#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

import numpy as np

from analysis.linearity import inl_dnl, worst


def main(folder, corners):
    folder = Path(folder)
    print("| Corner | INL, DC sweep (LSB) | INL, transient (LSB) | DNL, DC sweep (LSB) | DNL, transient (LSB) | Largest INL difference at one code (LSB) | Largest DNL difference (LSB) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        swept = np.loadtxt(folder / "static" / corner / "levels.txt")
        stepped = np.loadtxt(folder / "static_transient" / corner / "levels.txt")
        (inl_swept, dnl_swept), (inl_stepped, dnl_stepped) = inl_dnl(swept), inl_dnl(stepped)
        print(f"| {corner} | {worst(inl_swept):.4f} | {worst(inl_stepped):.4f} | {worst(dnl_swept):.4f} | "
              f"{worst(dnl_stepped):.4f} | {worst(inl_swept - inl_stepped):.4f} | {worst(dnl_swept - dnl_stepped):.4f} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
