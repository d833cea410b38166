#!/usr/bin/env python3
"""Junction geometry for sg13_lv devices."""
import sys

# Kit diffusion lengths in um: end of a finger and shared between fingers
END = 0.34
SHARED = 0.38


def geometry(width_um, fingers=1):
    """Return as, ad (um^2) and ps, pd (um) as the kit's models compute them."""
    if width_um <= 0 or fingers < 1:
        raise ValueError("width must be positive and fingers at least 1")
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (END + (fingers - 1) / 2 * SHARED)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END + (fingers - 1) / 2 * SHARED)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * END + inner * SHARED)
    drain_area = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END + inner * SHARED)
    drain_perimeter = (finger + SHARED) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: mosgeo.py WIDTH_UM [FINGERS]", file=sys.stderr)
        return 2
    fingers = int(argv[2]) if len(argv) == 3 else 1
    source_area, drain_area, source_perimeter, drain_perimeter = geometry(float(argv[1]), fingers)
    print(f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
