"""Mean and sigma of the output offset over the mismatch set.

Reads the `offset_mv = number` line of each sample's run log, as
`python3 -m fesca_meas.offset LOG...`.
"""

import math
import re
import sys
from pathlib import Path

from .waves import WaveError, number

LINE = re.compile(r"^offset_mv = (\S+)\s*$", re.MULTILINE)


def read_offset(text, name="log"):
    found = LINE.findall(text)
    if len(found) != 1:
        raise WaveError(f"{name}: {len(found)} offset lines, one expected")
    return number(found[0], f"{name}: offset")


def summary(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise WaveError("a spread needs two or more samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def main(argv=None):
    paths = [Path(p) for p in (sys.argv[1:] if argv is None else argv)]
    try:
        values = []
        for path in paths:
            if not path.is_file():
                raise WaveError(f"no log {path}")
            values.append(read_offset(path.read_text(), path.parent.name))
        mean, sigma = summary(values)
    except WaveError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(values)}")
    print(f"offset_mean_mv = {mean:.4f}")
    print(f"offset_sigma_mv = {sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
