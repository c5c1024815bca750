# Core layout script tests

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("quotl_core_layout", ROOT / "layout" / "quotl_core.py")
layout = importlib.util.module_from_spec(spec)
sys.modules["quotl_core_layout"] = layout
spec.loader.exec_module(layout)


def test_default_follows_the_schematic():
    name = layout.matching_design()
    print("schematic ports match the design", name)
    assert layout.DESIGNS[name].ports == layout.schematic_ports()


def test_unknown_ports_fail():
    with pytest.raises(ValueError, match="no design here has the ports"):
        layout.matching_design(CASES / "layout_unknown_ports.spice")


def test_missing_schematic_fails():
    with pytest.raises(OSError):
        layout.matching_design(CASES / "no_such_core.spice")


@pytest.mark.parametrize("name", sorted(layout.DESIGNS))
def test_every_port_is_labelled(name):
    print("drawing the", name, "design")
    cell = layout.draw(layout.DESIGNS[name]).cell
    labels = {label.text for label in cell.labels}
    assert labels == set(layout.DESIGNS[name].ports) | set(layout.NODES)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) * (y1 - y0) < 100000
