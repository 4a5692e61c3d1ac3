import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT))
from model.netlist import (NetlistError, nominal_mim, read_array, read_array_file,  # noqa: E402
                           spice_number)

SMALL = ROOT / "tests/cases/model_array_small.spice"


def test_spice_numbers():
    assert spice_number("2.4p") == pytest.approx(2.4e-12)
    assert spice_number("39.95u") == pytest.approx(39.95e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1e-3") == pytest.approx(1e-3)
    assert spice_number("{cw*cw*7.5e-6}", {"cw": 2e-5}) == pytest.approx(3e-15)


@pytest.mark.parametrize("text", ["1.2.3", "p", "", "x1p", "{cw*}", "{other*2}"])
def test_garbled_numbers_fail(text):
    with pytest.raises(NetlistError):
        spice_number(text, {"cw": 1.0})


def test_small_array_capacitors():
    array = read_array_file(SMALL).sized(nominal_mim)
    farads = {cap.name: cap.farads for cap in array.capacitors}
    assert farads["XC1"] == pytest.approx(900e-15)
    assert farads["XC2"] == pytest.approx(300e-15)
    assert farads["XC3"] == pytest.approx(1.2e-12)
    assert farads["CM1"] == pytest.approx(1.5e-12)
    assert farads["CM4"] == pytest.approx(2e-15)
    assert array.boot_bottoms == {"XS2": pytest.approx(3e-15)}


def test_small_array_switches():
    switches = {switch.name: switch for switch in read_array_file(SMALL).switches}
    plain, boot = switches["XS0"], switches["XS2"]
    assert (plain.kind, plain.a, plain.b, plain.line) == ("nmos", "VSS", "VA", 0)
    assert plain.params["l"] == pytest.approx(0.6e-6) and plain.params["ng"] == 6
    assert (boot.kind, boot.a, boot.b, boot.line) == ("boot", "P3", "VA", 2)
    assert boot.params["wn"] == pytest.approx(60e-6) and boot.params["ng"] == 6


def test_sizing_uses_each_shape_and_multiplier():
    array = read_array_file(SMALL).sized(lambda w_um, l_um: 1e-15 if w_um == 10 else 2e-15)
    farads = {cap.name: cap.farads for cap in array.capacitors}
    assert farads["XC1"] == pytest.approx(3e-15)
    assert farads["XC4"] == pytest.approx(4e-15)


def test_the_project_array():
    array = read_array_file(ROOT / "ip/mf_array.spice").sized(nominal_mim)
    farads = {cap.name: cap.farads for cap in array.flying()}
    assert farads["XC1"] == pytest.approx(240e-12, rel=0.01)
    assert farads["XC3"] == pytest.approx(480e-12, rel=0.01)
    assert len(array.switches) == 17
    assert len(array.boot_bottoms) == 6


@pytest.mark.parametrize("old, new", [
    ("XC3 P3 VSS cap_cmim w=20u l=20u m=2\n", ""),
    ("CM2 M1 VSS 0.5p\n", ""),
    ("CM1 M1 VSS 1.5p", "CM1 M1 VSS -1.5p"),
    ("CM1 M1 VSS 1.5p", "CM1 M1 VSS one"),
    ("m=3", "m=0"),
    ("XS0 VA L0", "XS0 VA LX"),
    (".subckt mf_array VA", ".subckt mf_other VA"),
])
def test_broken_netlists_fail(old, new):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(NetlistError):
        read_array(text.replace(old, new))
