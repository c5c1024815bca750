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


def split_pin(body, instance, net, name):
    """Split NET at one pin of INSTANCE with a 0 V source vprobe_NAME, in a list of top-level lines."""
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0] == instance:
            if words.count(net) != 1:
                raise BenchError(f"{instance} does not have exactly one pin on {net}")
            words[words.index(net)] = f"{net}_{name}"
            body[index] = " ".join(words)
            return f"vprobe_{name} {net}_{name} {net} 0"
    raise BenchError(f"the quotl top has no instance {instance}")
