import math

import numpy as np
import pytest

from conftest import CASES
from elba import noise_report
from elba.wrdata import DataError, read

GAIN = 64.0

# Input-referred group densities at 100 kHz (nV/rtHz) and the devices that make them up
GROUPS = {
    "pair": (8.0, ["onoise.m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
                   "onoise.m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt"]),
    "load": (4.0, ["onoise.m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8_lvt",
                   "onoise.m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_01v8_lvt",
                   "onoise.m.xdut.xcore.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt",
                   "onoise.m.xdut.xcore.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt",
                   "onoise.m.xdut.xcore.xota.xmc3.msky130_fd_pr__pfet_01v8_lvt",
                   "onoise.m.xdut.xcore.xota.xmc4.msky130_fd_pr__pfet_01v8_lvt"]),
    "aux": (3.0, ["onoise.m.xdut.xcore.xota.xma1.msky130_fd_pr__nfet_01v8_lvt",
                  "onoise.m.xdut.xcore.xota.xma2.msky130_fd_pr__nfet_01v8_lvt",
                  "onoise.m.xdut.xcore.xota.xma5.msky130_fd_pr__nfet_01v8_lvt",
                  "onoise.m.xdut.xcore.xdac.xm6.msky130_fd_pr__pfet_01v8_lvt",
                  "onoise_r.xdut.xcore.xdac.xrd1.x0.rbody"]),
    "res": (7.0, ["onoise_r.xdut.xcore.xnet.xr1.x0.rbody",
                  "onoise_r.xdut.xcore.xnet.xr1.x0.rhead",
                  "onoise_r.xdut.xcore.xnet.xrf64.x0.rbody"]),
    "gate_switch": (2.0, ["onoise.m.xdut.xcore.xnet.xmsbn.msky130_fd_pr__nfet_01v8_lvt",
                          "onoise.m.xdut.xcore.xnet.xmsbp.msky130_fd_pr__pfet_01v8_lvt"]),
    "other": (1.0, ["onoise.m.xdut.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt",
                    "onoise.m.xdut.xcore.xnet.xmsf1n.msky130_fd_pr__nfet_01v8_lvt",
                    "onoise.m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt",
                    "onoise_rsense_p"]),
}


def frequency_grid():
    return 100 * 10 ** (np.arange(101) / 20)


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, groups=GROUPS, single_scale=True, flicker_corner=0.0):
    """Write a noise run whose input noise is white, apart from an optional 1/f share of the pair."""
    frequency = frequency_grid()
    shape = np.sqrt(1 + flicker_corner / frequency)
    names, columns = [], []
    total_power = np.zeros_like(frequency)
    for group, (density, devices) in groups.items():
        share = density * 1e-9 * GAIN / math.sqrt(len(devices))
        for name in devices:
            output = share * (shape if group == "pair" else np.ones_like(frequency))
            total_power += output**2

            # Each device also lists its own terms, which must not be counted twice
            separator = "_" if name.startswith("onoise_r") else "."
            names += [name, f"{name}{separator}thermal" if separator == "_" else f"{name}.id",
                      f"{name}{separator}1overf"]
            columns += [output, output * math.sqrt(0.75), output * 0.5]
    onoise = np.sqrt(total_power)
    inoise = onoise / GAIN

    write(folder / "noise_spectrum.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"], [frequency, inoise, onoise])
    if single_scale:
        write(folder / "noise_devices.dat", ["frequency", "frequency", "inoise_spectrum"] + names + ["onoise_spectrum"],
              [frequency, frequency, inoise] + columns + [onoise])
    else:
        paired = []
        for column in columns:
            paired += [frequency, column]
        write(folder / "noise_devices.dat", [item for name in names for item in ("frequency", name)], paired)
    return math.sqrt(sum(density**2 for density, _ in groups.values()))


@pytest.mark.parametrize("single_scale", [True, False])
def test_known_groups(tmp_path, single_scale):
    total = make_run(tmp_path, single_scale=single_scale)
    figures = noise_report.report(tmp_path / "noise_spectrum.dat", tmp_path / "noise_devices.dat")
    assert total == pytest.approx(math.sqrt(143))
    assert figures["vn_100k_nv"] == pytest.approx(total, rel=1e-6)
    assert figures["vn_1k_nv"] == pytest.approx(total, rel=1e-6)
    assert figures["vn_int_uv"] == pytest.approx(total * 1e-3 * math.sqrt(499e3), rel=1e-6)
    for group, (density, _) in GROUPS.items():
        assert figures[f"group_{group}_nv"] == pytest.approx(density, rel=1e-6), group
    assert abs(figures["group_sum_error_pct"]) < 1e-6


def test_flicker_in_the_pair(tmp_path):
    make_run(tmp_path, flicker_corner=10e3)
    figures = noise_report.report(tmp_path / "noise_spectrum.dat", tmp_path / "noise_devices.dat")
    white = 143 - 64
    assert figures["vn_1k_nv"] == pytest.approx(math.sqrt(white + 64 * 11), rel=1e-6)
    assert figures["group_pair_nv"] == pytest.approx(8 * math.sqrt(1.1), rel=1e-6)
    expected = 1e-18 * (143 * 499e3 + 64 * 10e3 * math.log(500))
    assert figures["vn_int_uv"] == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-4)


@pytest.mark.parametrize("flicker_corner", [0.0, 10e3])
def test_group_band_noise(tmp_path, flicker_corner):
    make_run(tmp_path, flicker_corner=flicker_corner)
    figures = noise_report.report(tmp_path / "noise_spectrum.dat", tmp_path / "noise_devices.dat")
    for group, (density, _) in GROUPS.items():
        band = 499e3 + (flicker_corner * math.log(500) if group == "pair" else 0)
        assert figures[f"group_{group}_int_uv"] == pytest.approx(density * 1e-3 * math.sqrt(band), rel=1e-4), group
    assert abs(figures["group_int_sum_error_pct"]) < 1e-3


def test_band_noise_follows_the_gain(tmp_path):
    # A gain that halves above 100 kHz must not change the input-referred band noise
    make_run(tmp_path)
    for name in ("noise_spectrum.dat", "noise_devices.dat"):
        table = read(tmp_path / name)
        scale = np.where(table.x > 100e3, 0.5, 1.0)
        write(tmp_path / name, table.names,
              [table[column] * (1 if column in ("frequency", "inoise_spectrum") else scale) for column in table.names])
    figures = noise_report.report(tmp_path / "noise_spectrum.dat", tmp_path / "noise_devices.dat")
    assert figures["group_res_int_uv"] == pytest.approx(7e-3 * math.sqrt(499e3), rel=1e-4)
    assert figures["vn_int_uv"] == pytest.approx(math.sqrt(143e-6 * 499e3), rel=1e-4)


def test_main_prints_every_figure(tmp_path, capsys):
    make_run(tmp_path)
    assert noise_report.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = ["vn_1k_nv", "vn_100k_nv", "vn_int_uv"] + [f"group_{group}_nv" for group in GROUPS]
    expected += [f"group_{group}_int_uv" for group in GROUPS]
    assert set(expected) <= set(printed)
    assert float(printed["group_res_nv"]) == pytest.approx(7.0, rel=1e-5)


def test_device_left_out_fails_the_sum(tmp_path, capsys):
    make_run(tmp_path)
    table = read(tmp_path / "noise_devices.dat")
    keep = [name for name in table.names if "xr1.x0.rbody" not in name]
    write(tmp_path / "noise_devices.dat", keep, [table[name] for name in keep])
    assert noise_report.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "add to" in captured.err


def test_empty_group_fails(tmp_path):
    groups = {name: value for name, value in GROUPS.items() if name != "gate_switch"}
    make_run(tmp_path, groups=groups)
    with pytest.raises(DataError, match="gate_switch"):
        noise_report.report(tmp_path / "noise_spectrum.dat", tmp_path / "noise_devices.dat")


def test_missing_files_fail(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / "noise_devices.dat").unlink()
    assert noise_report.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    assert noise_report.main(["--dir", str(tmp_path / "absent")]) == 1


def test_truncated_spectrum_fails(tmp_path, capsys):
    make_run(tmp_path)
    path = tmp_path / "noise_spectrum.dat"
    text = path.read_text()
    path.write_text(text[: 2 * len(text) // 3])
    assert noise_report.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_grids_must_agree(tmp_path):
    make_run(tmp_path)
    table = read(tmp_path / "noise_devices.dat")
    write(tmp_path / "noise_devices.dat", table.names, [table[name] * (2 if name == "frequency" else 1) for name in table.names])
    with pytest.raises(DataError, match="frequencies differ"):
        noise_report.report(tmp_path / "noise_spectrum.dat", tmp_path / "noise_devices.dat")


@pytest.mark.parametrize(
    "vector, group",
    [
        ("onoise.m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt", "pair"),
        ("onoise.m.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt", "pair"),
        ("onoise.m.xdut.xcore.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt", "load"),
        ("onoise.m.xdut.xcore.xota.xmc4.msky130_fd_pr__pfet_01v8_lvt", "load"),
        ("onoise.m.xdut.xopen.xota.xm3.msky130_fd_pr__pfet_01v8", "load"),
        ("onoise.m.xdut.xcore.xota.xma5.msky130_fd_pr__nfet_01v8_lvt", "aux"),
        ("onoise.m.xdut.xcore.xota.xma3.msky130_fd_pr__nfet_01v8_lvt", "other"),
        ("onoise.m.xdut.xcore.xota.xm7.msky130_fd_pr__nfet_01v8", "other"),
        ("onoise_r.xdut.xcore.xdac.xrd.x0.rbody", "aux"),
        ("onoise_r.xdut.xcore.xnet.xr1.x0.rhead", "res"),
        ("onoise.m.xdut.xcore.xnet.xmsbp.msky130_fd_pr__pfet_01v8_lvt", "gate_switch"),
        ("onoise.m.xdut.xcore.xnet.xmsf1p.msky130_fd_pr__pfet_01v8_lvt", "other"),
        ("onoise_r.xdut.xbias.xr1.x0.rbody", "other"),
        ("onoise_rsense", "other"),
    ],
)
def test_device_groups(vector, group):
    assert noise_report.device_group(vector) == group


# ngspice's own output for a small circuit with the same instance names (deck beside it)

def test_ngspice_device_table():
    folder = CASES / "noise_probe"
    spectrum = read(folder / "noise_spectrum.dat", scale="frequency")
    table = read(folder / "noise_devices.dat", scale="frequency")
    devices = noise_report.device_totals(table.names)
    assert len(devices) == 12
    assert not any(name.endswith((".id", ".1overf", "_thermal", "_1overf")) for name in devices)

    # Per-device vectors are densities in V/rtHz that add in power to the output noise
    power = sum(table[name] ** 2 for name in devices)
    assert np.allclose(np.sqrt(power), spectrum["onoise_spectrum"], rtol=1e-6)

    figures = noise_report.report(folder / "noise_spectrum.dat", folder / "noise_devices.dat")
    assert abs(figures["group_sum_error_pct"]) < 1e-3
    assert figures["group_pair_nv"] > figures["group_gate_switch_nv"] > 0
