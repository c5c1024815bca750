# The uncompensated reference follows the macro

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("make_reference", ROOT / "benches" / "make_reference.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_reference_matches_the_macro():
    text = load_generator().reference_text()
    assert (ROOT / "benches" / "quotl_reference.spice").read_text() == text, \
        "benches/quotl_reference.spice is stale: run python3 benches/make_reference.py"


def test_reference_differs_only_in_the_four_sinks():
    reference = (ROOT / "benches" / "quotl_reference.spice").read_text().splitlines()
    core = (ROOT / "circuits" / "quotl_core.spice").read_text().splitlines()
    core = core[core.index(next(line for line in core if line.startswith(".subckt quotl_core"))):]
    moved = [line for line in reference if line.startswith("xs_") and " NIO " in line]
    assert sorted(line.split()[0] for line in moved) == ["xs_1n", "xs_1p", "xs_2n", "xs_2p", "xs_g"]
    for line in moved:
        if line.startswith("xs_g"):
            assert line in core
        else:
            assert line.replace(" NIO ", " NF ") in core
