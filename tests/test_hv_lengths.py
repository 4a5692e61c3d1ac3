import pytest

from hv_lengths import project_short_devices, short_devices
from spice import ROOT


def test_every_hv_device_at_rated_length():
    short = project_short_devices(ROOT)
    listing = "\n".join(f"{source} {name} {model} l={length:.3g}u" for source, name, model, length in short)
    assert not short, "sg13_hv devices below their rated length:\n" + listing


def test_finds_short_devices_of_both_kinds():
    text = """* sample
XM1 d g s b sg13_hv_nmos w=2u l=0.45u
XM2 d g s b sg13_hv_pmos w=2u
+ l=0.4u
XM3 d g s b sg13_hv_nmos w=2u l=0.6u
XM4 d g s b sg13_hv_pmos w=2u l=0.5e-6
XM5 d g s b sg13_lv_nmos w=2u l=0.13u
"""
    names = [name for _, name, _, _ in short_devices(text)]
    assert names == ["XM1", "XM2"]


def test_nmos_limit_is_not_the_pmos_limit():
    assert short_devices("XM1 d g s b sg13_hv_nmos w=1u l=0.55u\n")
    assert not short_devices("XM1 d g s b sg13_hv_pmos w=1u l=0.55u\n")


def test_garbled_length_fails():
    with pytest.raises(ValueError):
        short_devices("XM1 d g s b sg13_hv_nmos w=1u l=abc\n")
    with pytest.raises(ValueError):
        short_devices("XM1 d g s b sg13_hv_nmos w=1u\n")
