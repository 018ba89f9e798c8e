from pathlib import Path

import pytest

from siltagclock import margins
from siltagclock.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# The reference and the follower are thick-oxide blocks; the ring, restorer and switches are not
HV_BLOCKS = (("cells/ref.spice", "ref"), ("cells/rail.spice", "rail"))


def models(text, name):
    """{instance: model} of every kit device placed in one subcircuit."""
    _, body = margins.subcircuit(text, name)
    found = {}
    for words in body:
        if words[0][0].lower() != "x":
            continue
        model = next((word for word in reversed(words[1:]) if "=" not in word), None)
        if model is None:
            raise MeasureError(f"{words[0]} in {name} names no model")
        found[words[0]] = model.lower()
    return found


def thin_oxide(text, name):
    """Instances of a subcircuit whose model is an lv MOS."""
    return sorted(instance for instance, model in models(text, name).items() if model.startswith("sg13_lv_"))


@pytest.mark.parametrize("path, name", HV_BLOCKS)
def test_block_has_hv_devices_only(path, name):
    text = (ROOT / path).read_text()
    found = models(text, name)
    assert any(model.startswith("sg13_hv_") for model in found.values())
    assert thin_oxide(text, name) == []


def test_lv_device_is_found():
    text = (".subckt ref VDD VSS\n"
            "XMPB a a b VDD sg13_hv_pmos w=2u l=2u\n"
            "XMPD b b VDD VDD sg13_lv_pmos w=0.5u l=4u\n"
            "+ as=0.2p\n"
            ".ends\n")
    assert thin_oxide(text, "ref") == ["XMPD"]


def test_missing_block_fails():
    with pytest.raises(MeasureError):
        models(".subckt other A\n.ends\n", "ref")
