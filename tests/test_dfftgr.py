from pathlib import Path

import pytest

from orvote import template
from orvote.cells import or_dfftg_x1, or_dfftgr_x1

ROOT = Path(__file__).resolve().parent.parent


def cdl_devices(path: Path) -> dict[str, tuple]:
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] != "M":
            continue
        drain, gate, source = words[1:4]
        width = float(next(word for word in words if word.startswith("w="))[2:-1])
        devices[words[0]] = (drain, gate, source, width)
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def test_reset_devices():
    cell = or_dfftgr_x1.circuit()
    assert (cell["MN_MR"].gate, cell["MN_MR"].drain, cell["MN_MR"].source) == ("R", "MB", "VSS")
    assert (cell["MP_MI"].source, cell["MP_MI"].drain) == ("VDD", "MX")
    assert (cell["MP_MR"].gate, cell["MP_MR"].source, cell["MP_MR"].drain) == ("R", "MX", "MB")
    assert (cell["MN_SI"].source, cell["MN_SI"].drain) == ("VSS", "SX")
    assert (cell["MN_SR"].gate, cell["MN_SR"].source, cell["MN_SR"].drain) == ("RB", "SX", "SB")
    assert (cell["MP_SR"].gate, cell["MP_SR"].drain, cell["MP_SR"].source) == ("RB", "SB", "VDD")
    assert cell["MN_R"].gate == "RN" and cell["MN_RB"].gate == "R"
    assert (cell["MN_SC"].drain, cell["MN_SC"].gate, cell["MN_SC"].source) == ("S", "R", "VSS")
    assert cell["MN_SC"].width == cell["MN_SF"].width
    assert len(cell.devices) == 33


def test_rn_reaches_gates_only():
    cell = or_dfftgr_x1.circuit()
    gates = [device.name for device in cell.devices.values() if device.gate == "RN"]
    channels = [device.name for device in cell.devices.values() if "RN" in (device.drain, device.source)]
    assert sorted(gates) == ["MN_R", "MP_R"]
    assert channels == []


def test_kept_devices_as_dfftg():
    kept = or_dfftg_x1.circuit().devices
    cell = or_dfftgr_x1.circuit()
    for name, device in kept.items():
        if name in ("MN_MI", "MP_MI", "MN_SI", "MP_SI"):
            continue
        assert cell[name] == device


def test_cdl_matches_circuit():
    devices = cdl_devices(ROOT / "cells" / "or_dfftgr_x1.cdl")
    cell = or_dfftgr_x1.circuit()
    assert sorted(devices) == sorted(cell.devices)
    for name, (drain, gate, source, width) in devices.items():
        device = cell[name]
        assert (drain, gate, source) == (device.drain, device.gate, device.source)
        assert width == pytest.approx(device.width)


def test_layout_width_whole_sites():
    site = template.load()["site"]["width"]
    width = or_dfftgr_x1.layout().width
    assert width / site == pytest.approx(round(width / site), abs=1e-9)


def test_cdl_without_devices_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text(".SUBCKT empty A\n.ENDS\n")
    with pytest.raises(ValueError):
        cdl_devices(path)
