# The uncompensated reference follows the macro

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("make_reference", ROOT / "benches" / "make_reference.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def core_lines(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(i for i, line in enumerate(lines) if line.startswith(f".ends {name}"))
    return lines[start + 1:end]


def test_committed_reference_matches_the_macro():
    print("reference: regenerating from the circuits", flush=True)
    text = load_generator().reference_text()
    assert (ROOT / "benches" / "quotl_reference.spice").read_text() == text, \
        "benches/quotl_reference.spice is stale: run python3 benches/make_reference.py"


def test_reference_takes_only_ic_out_of_the_fold():
    print("reference: comparing the reference core with the macro's core", flush=True)
    reference = core_lines((ROOT / "benches" / "quotl_reference.spice").read_text(), "quotl_core_reference")
    core = core_lines((ROOT / "circuits" / "quotl_core.spice").read_text(), "quotl_core")

    # the generator's M3 leaves the fold, and one copy of the C_G sink joins it
    added = [line for line in reference if line not in core]
    removed = [line for line in core if line not in reference]
    assert len(removed) == 1 and removed[0].startswith("xm3_g F DG CG CG ")
    assert len(added) == 2
    assert removed[0].replace("xm3_g F ", "xm3_g XS ", 1) in added
    sink = next(line for line in core if line.startswith("xs_g CG NIO "))
    assert sink.replace("xs_g CG NIO ", "xr_g F NIO ", 1) in added

    # the four C-node sinks keep both their parts
    for half in ("1p", "1n", "2p", "2n"):
        assert any(line.startswith(f"xs_{half} C{half.upper()} NIO ") for line in reference)
        assert any(line.startswith(f"xf_{half} C{half.upper()} NF ") for line in reference)


def test_generator_refuses_a_core_without_the_fold(tmp_path, monkeypatch):
    print("reference: a core whose M3 is off the fold must be refused", flush=True)
    module = load_generator()
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    text = (ROOT / "circuits" / "quotl_core.spice").read_text().replace("xm3_g F DG", "xm3_g XS DG")
    (circuits / "quotl_core.spice").write_text(text)
    (circuits / "quotl.spice").write_text((ROOT / "circuits" / "quotl.spice").read_text())
    monkeypatch.setattr(module, "CIRCUITS", circuits)
    try:
        module.reference_text()
    except SystemExit as error:
        assert "M3" in str(error)
    else:
        raise AssertionError("the generator accepted a core without the fold")
