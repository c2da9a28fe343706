#!/usr/bin/env python3
"""Junction areas and perimeters of a multi-finger MOS, by the kit's own layout rule.

Usage: junctions.py W_UM L_UM NG  ->  w=... l=... ng=... as=... ad=... ps=... pd=...
Even finger counts put the drains inside (shared) and both outer strips on the source.
"""
import sys

END_UM = 0.34     # outer diffusion strip (kit's z1)
SHARED_UM = 0.38  # strip between two gates (kit's z2)


def junctions(width_um, fingers):
    finger = width_um / fingers
    if fingers % 2:
        half = (fingers - 1) / 2
        area = finger * (END_UM + half * SHARED_UM)
        perimeter = 2 * (finger * (half + 1) + END_UM + half * SHARED_UM)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * END_UM + inner * SHARED_UM)
    drain_area = finger * SHARED_UM / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END_UM + inner * SHARED_UM)
    drain_perimeter = (finger + SHARED_UM) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


if __name__ == "__main__":
    width, length, fingers = float(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3])
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
    print(f"w={width:g}u l={length:g}u ng={fingers} as={source_area:.4g}p ad={drain_area:.4g}p "
          f"ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")
