# ----------------------------------------------------------------------------
# test_stability.py  the probed top against the real one
# ----------------------------------------------------------------------------
import difflib
from pathlib import Path

import pytest

import stability

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "ip" / "bhidra_channel.spice").read_text()


def changed_lines(before, after):
    diff = difflib.ndiff(before.splitlines(), after.splitlines())
    return [line for line in diff if line[:2] in ("- ", "+ ")]


def test_probed_top_differs_only_where_the_loops_open():
    probed = stability.probed_top(TOP)
    removed = [line[2:].split()[0] for line in changed_lines(TOP, probed) if line.startswith("- ")]
    # the header's two lines, the two loop instances and the closing line
    assert sorted(removed) == sorted(["+", ".subckt", "Xpreamp", "Xshaper", ".ends"])


def test_probed_loops_are_cut_at_the_return_node():
    probed = stability.probed_top(TOP).splitlines()
    preamp = next(line.split() for line in probed if line.startswith("Xpreamp"))
    shaper = next(line.split() for line in probed if line.startswith("Xshaper"))
    original_preamp = next(line.split() for line in TOP.splitlines() if line.startswith("Xpreamp"))
    original_shaper = next(line.split() for line in TOP.splitlines() if line.startswith("Xshaper"))
    assert preamp[2] == "PFB" and preamp[1] == original_preamp[1] == "IN"
    assert shaper[2] == "SFB" and shaper[3] == original_shaper[3] == "SUM"
    assert preamp[3:] == original_preamp[3:]
    assert shaper[3:] == original_shaper[3:]


def test_probed_top_brings_out_the_loop_ports():
    header = []
    for line in stability.probed_top(TOP).splitlines():
        if line.startswith(".subckt") or (header and line.startswith("+")):
            header += line.split()
        elif header:
            break
    assert header[1] == stability.PROBED
    assert header[-3:] == ["PFB", "SFB", "SUM"]


def test_a_top_without_the_preamp_is_refused():
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith("Xpreamp"))
    with pytest.raises(stability.ProbeError):
        stability.probed_top(text)


def test_fixture_uses_the_probed_top():
    fixture = stability.probed_fixture((ROOT / "benches" / "channel.inc").read_text())
    assert f"pfb sfb sum {stability.PROBED}" in fixture
    with pytest.raises(stability.ProbeError):
        stability.probed_fixture("Xch in out bhidra_other\n")


def test_fixture_includes_resolve_outside_the_run_folder():
    fixture = stability.probed_fixture((ROOT / "benches" / "channel.inc").read_text())
    includes = [line.split()[1] for line in fixture.splitlines() if line.lower().startswith(".include")]
    assert includes, "channel.inc includes the select pins"
    for path in includes:
        assert Path(path).is_absolute() and Path(path).is_file()
