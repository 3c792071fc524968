import math
import shutil
import subprocess
from pathlib import Path

import pytest

from mixer_measure import noise
from mixer_measure.figures import BOLTZMANN
from mixer_measure.waveform import MeasurementError
from synthetic import write_raw

CASES = Path(__file__).resolve().parent / "cases"

# 100 ohm in series, 300 ohm to ground, at 27 C: each resistor's noise through the divider
THERMAL = 4 * BOLTZMANN * 300.15

EXTRACTED_CORE = """\
* a core as extraction names it
.subckt gilbert_core vdd gnd rf_p rf_n lo_p lo_n vb_bleed tank_p tank_n if_p if_n
X0 bleed_p vb_bleed vdd vdd sg13_hv_pmos ad=3.8p pd=20.38u w=20u l=0.6u
X9 vdd vb_bleed bleed_n vdd sg13_hv_pmos ad=3.8p w=20u l=0.6u
X1 tank_n bleed_n gnd rppd l=7.445u w=2u b=0
X15 bleed_p tank_p gnd rppd l=7.445u w=2u b=0
X2 vdd vdd gnd rppd l=10.915u w=2u b=0
X14 emit_n gnd gnd rppd l=0.73u w=4u b=0
X22 vdd if_n gnd rppd l=10.915u
+ w=2u b=0
X11 vdd if_p cap_cmim l=8.2u w=8.2u
X30 tank_p rf_p emit_p gnd npn13g2 nx=1
X35 tank_n rf_n emit_n gnd npn13g2 nx=1
XQ4 if_p lo_n tank_p gnd npn13g2 nx=1
Cw0 bleed_n gnd 2.65539e-15
Rfloat0 net_1_2_5 0 1e15
.ends
"""


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    """The two-resistor case through the installed ngspice, written as the noise bench writes."""
    folder = tmp_path_factory.mktemp("noise_case")
    shutil.copy(CASES / "noise_two_resistors.sp", folder)
    ran = subprocess.run(["ngspice", "-b", "noise_two_resistors.sp"], cwd=folder,
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return folder / "noise.raw"


def test_ngspice_raw_gives_each_resistor_its_own_noise(ngspice_raw):
    raw = noise.read_raw(ngspice_raw)
    devices = noise.device_noise(raw, 1e6)

    assert sorted(devices) == ["r1", "r2"]
    assert devices["r1"] == pytest.approx(THERMAL * 100 * (300 / 400) ** 2, rel=1e-6)
    assert devices["r2"] == pytest.approx(THERMAL * 300 * (100 / 400) ** 2, rel=1e-6)


def test_device_noise_refuses_another_frequency(ngspice_raw):
    raw = noise.read_raw(ngspice_raw)
    with pytest.raises(MeasurementError, match="Hz"):
        noise.device_noise(raw, 2e6)


def write_summary(path, devices, spectrum=None, frequency=1e6):
    columns = {"frequency": frequency, "inoise_spectrum": 1e-18}
    for device, value in devices.items():
        columns[f"onoise_{device}"] = value
        columns[f"onoise_{device}_thermal"] = value
        columns[f"onoise_{device}_body 1/f noise"] = 0.0
    columns["onoise_spectrum"] = sum(devices.values()) if spectrum is None else spectrum
    return write_raw(path, "Noise Spectral Density Curves", columns)


def test_device_totals_keep_underscores_of_their_own_names(tmp_path):
    devices = {"rrf_p": 1e-19, "n.xdut.xi.xcore.x0.nsg13_hv_pmos": 2e-19,
               "q.xdut.xi.xcore.xq4.qnpn13g2": 4e-19}
    raw = noise.read_raw(write_summary(tmp_path / "a.raw", devices))
    assert noise.device_noise(raw, 1e6) == pytest.approx(devices)


def test_devices_that_miss_the_spectrum_fail(tmp_path):
    raw = noise.read_raw(write_summary(tmp_path / "a.raw", {"r1": 1e-19, "r2": 3e-19},
                                       spectrum=8e-19))
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_noise(raw, 1e6)


def test_missing_truncated_and_garbled_raw_files_fail(tmp_path, ngspice_raw):
    with pytest.raises(MeasurementError, match="not found"):
        noise.read_raw(tmp_path / "none.raw")

    text = ngspice_raw.read_text()
    assert "9.324037198754998e-19" in text
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:text.rindex("3.108")])
    with pytest.raises(MeasurementError, match="values"):
        noise.read_raw(cut)

    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("9.324037198754998e-19", "9.32403719x754998e-19", 1))
    with pytest.raises(MeasurementError, match="non-numeric"):
        noise.read_raw(garbled)

    miscounted = tmp_path / "miscounted.raw"
    miscounted.write_text(text.replace("No. Variables: 9", "No. Variables: 8"))
    with pytest.raises(MeasurementError):
        noise.read_raw(miscounted)


def test_core_roles_follow_the_ports():
    roles = noise.core_roles(EXTRACTED_CORE)
    assert roles == {
        "x0": "bleeders", "x9": "bleeders", "x1": "bleeders", "x15": "bleeders",
        "x2": "core_other", "x14": "gm", "x22": "loads", "x11": "loads",
        "x30": "gm", "x35": "gm", "xq4": "quad", "rfloat0": "core_other",
    }


def test_schematic_core_gets_the_same_roles():
    netlist = Path(__file__).resolve().parent.parent / "build" / "netlist" / "gilbert_core.spice"
    if not netlist.is_file():
        pytest.fail("run make netlist first: build/netlist/gilbert_core.spice is missing")
    roles = noise.core_roles(netlist.read_text())
    groups = sorted(set(roles.values()))
    assert groups == ["bleeders", "gm", "loads", "quad"]
    assert [name for name, role in roles.items() if role == "quad"] == ["xq3", "xq4", "xq5", "xq6"]


@pytest.mark.parametrize("line", [
    "X40 tank_p vb_lo emit_p gnd npn13g2 nx=1",
    "X41 if_p if_n gnd rppd l=1u w=1u b=0",
    "X42 bleed_p vdd vdd vdd sg13_hv_pmos w=1u l=1u",
    "R7 if_p vdd 1450",
])
def test_core_device_of_unknown_role_fails(line):
    text = EXTRACTED_CORE.replace(".ends", line + "\n.ends")
    with pytest.raises(MeasurementError):
        noise.core_roles(text)


def test_missing_core_fails():
    with pytest.raises(MeasurementError, match="gilbert_core"):
        noise.core_roles(EXTRACTED_CORE.replace(".ends", ""))


@pytest.mark.parametrize("device, group", [
    ("rrf_p", "source"),
    ("rlo_q_n", "bench"),
    ("n.xdut.xrf.xr1.nr1", "termination"),
    ("q.xdut.xi.xcore.xq4.qnpn13g2", "quad"),
    ("n.xdut.xq.xcore.x14.nr1", "gm"),
    ("r.xdut.xi.xtank.r1", "tank"),
    ("n.xdut.xsum.xr0p.nr1", "summer"),
    ("q.xdut.xbuf.xq1.qnpn13g2", "buffer"),
    ("r.xdetector_input.xrb_p.r1", "detector_input"),
    ("n.xdut.xnet.xra_p.nr1", "if_network"),
    ("r.xdut.xq.xcore.rfloat0", "core_other"),
])
def test_device_groups(device, group):
    assert noise.device_group(device, noise.core_roles(EXTRACTED_CORE)) == group


@pytest.mark.parametrize("device", [
    "n.xdut.xdet.xr1.nr1", "q.xdut.xi.xcore.x99.qnpn13g2", "n.xother.xr1.nr1",
])
def test_device_of_no_group_fails(device):
    with pytest.raises(MeasurementError, match="no group"):
        noise.device_group(device, noise.core_roles(EXTRACTED_CORE))


def test_group_noise_sums_devices(tmp_path):
    devices = {"rrf_p": 1e-19, "rrf_n": 2e-19, "q.xdut.xi.xcore.xq4.qnpn13g2": 4e-19,
               "n.xdut.xsum.xri_p.nr1": 8e-19}
    raw = noise.read_raw(write_summary(tmp_path / "a.raw", devices))
    groups = noise.group_noise(raw, 1e6, noise.core_roles(EXTRACTED_CORE))
    assert groups["source"] == pytest.approx(3e-19)
    assert groups["quad"] == pytest.approx(4e-19)
    assert groups["summer"] == pytest.approx(8e-19)
    assert math.fsum(groups.values()) == pytest.approx(1.5e-18)
