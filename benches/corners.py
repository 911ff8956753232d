#!/usr/bin/env python3
# ==============================================================================
# corners.py    corner names and supplies of the configurations
# ==============================================================================
"""Looks a corner up in the sign-off limits.

Run as a command it prints the corner's supply, or names the known corners and
exits 1, so that make can refuse a mistyped corner before signoff empties the
last run's folder."""

import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = "signoff/ramp.limits.toml"


class CornerError(Exception):
    """The corner is not defined in any configuration."""


def corners(root=ROOT):
    """Supply of every corner, by name."""
    with open(os.path.join(root, LIMITS), "rb") as handle:
        return {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle)["corner"]}


def vdd(name, root=ROOT):
    supplies = corners(root)
    if name not in supplies:
        raise CornerError(f"unknown corner '{name}'; the corners are {', '.join(supplies)}")
    return supplies[name]


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} CORNER", file=sys.stderr)
        return 2
    try:
        print(vdd(argv[1]))
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
