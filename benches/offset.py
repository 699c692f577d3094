"""Input offset of the comparator from two falling ramps, with the delay term extrapolated away."""

import os
import sys

from figures import FigureError, read_figures

NAMES = ("slope_1", "level_1", "slope_2", "level_2")


class OffsetError(FigureError):
    pass


def offset(slope_1, level_1, slope_2, level_2):
    # each level is vos - slope * t_d, so the line through both meets zero slope at vos
    if slope_1 <= 0 or slope_2 <= 0:
        raise OffsetError("slopes must be positive falling rates in V/s")
    if abs(slope_2 - slope_1) < 0.1 * max(slope_1, slope_2):
        raise OffsetError("slopes too close to extrapolate")
    return (slope_2 * level_1 - slope_1 * level_2) / (slope_2 - slope_1)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = read_figures(os.path.join(folder, "offset_raw.txt"), NAMES)
        vos = offset(*(values[name] for name in NAMES))
    except FigureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {vos * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
