# Command bench helpers

import os
import re


class BenchError(RuntimeError):
    """A bench run that cannot give its figures."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def top_subcircuit(path):
    """The quotl top level alone, since the sign-off netlist holds only its cells."""
    match = re.search(r"(?ms)^\.subckt quotl .*?^\.ends quotl\b", path.read_text())
    if not match:
        raise BenchError(f"{path} holds no .subckt quotl")
    return match[0] + "\n"
