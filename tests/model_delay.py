"""The model's decision delay at tt, from a fresh run of its slowest ramp, against the committed include file."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from figures import FigureError, read_figures  # noqa: E402

LIMIT = 0.25


def main(argv):
    config = argv[1] if len(argv) > 1 else "signoff/needle_pixel.toml"
    try:
        committed = model.slowest_delay_ns(model.read_params(os.path.join(ROOT, "model", model.PARAMS)))
        fresh = read_figures(model.through_signoff(config, "delay", "build/model/delay_check.txt"),
                             ["delay_ns"])["delay_ns"]
    except FigureError as error:
        print(f"model delay check could not run: {error}")
        return 1
    if committed <= 0:
        print(f"model delay check could not run: the committed delay is {committed:.4g} ns")
        return 1
    change = fresh / committed - 1
    print(f"model delay at tt: {fresh:.4g} ns against {committed:.4g} ns committed ({change:+.1%})")
    if fresh < 0:
        print("the comparator decided before its input crossed vref")
    if abs(change) > LIMIT:
        print(f"model delay moved more than {LIMIT:.0%} from its committed value")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
