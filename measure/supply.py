import argparse
import sys
import tomllib
from pathlib import Path

from . import MeasureError


def load(path):
    """Corners and rows of a configuration and every file it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    corners, rows = list(config.get("corner", [])), list(config.get("spec", []))
    for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        more_corners, more_rows = load(name)  # relative to the project's root, as signoff reads it
        corners += more_corners
        rows += more_rows
    return corners, rows


def judges(path, vddl):
    """Rows set at this VDDL with `at`, and the corners whose own VDDL it is."""
    corners, rows = load(path)
    if not corners or not rows:
        raise MeasureError(f"{path} holds no corner or no row")
    try:
        at = [row["name"] for row in rows if abs(float(row.get("at", {}).get("vdd", -1)) - vddl) < 1e-6]
        own = [corner["name"] for corner in corners if abs(float(corner["vdd"]) - vddl) < 1e-6]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MeasureError(f"{path}: a row or corner lacks its name or VDDL ({error!r})") from None
    return at, own


def main(argv=None, stdout=None):
    stdout = stdout or sys.stdout
    parser = argparse.ArgumentParser(prog="python3 -m measure.supply",
                                     description="Say which rows of a configuration judge a VDDL.")
    parser.add_argument("config")
    parser.add_argument("vddl", type=float)
    args = parser.parse_args(argv)
    try:
        at, own = judges(args.config, args.vddl)
    except MeasureError as error:
        print(f"measure.supply: {error}", file=sys.stderr)
        return 1
    print(f"No row of the main job is set at VDDL {args.vddl:g} V at tt.", file=stdout)
    if at:
        print(f"Rows set at VDDL {args.vddl:g} V, at their corners: {', '.join(at)}", file=stdout)
    if own:
        print(f"Every row at the corners {', '.join(own)}, whose VDDL is {args.vddl:g} V", file=stdout)
    if not at and not own:
        print(f"No row judges VDDL {args.vddl:g} V.", file=stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
