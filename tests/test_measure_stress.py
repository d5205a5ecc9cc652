# ----------------------------------------------------------------------------
# test_measure_stress.py
# Tests of mixer.measure.stress: device voltages from raw files and listings
# ----------------------------------------------------------------------------
"""Tests of mixer.measure.stress: device voltages from raw files and listings."""

import subprocess
import sys

import numpy as np
import pytest

from measure_cases import ROOT
from mixer import measure


# Device voltage bound from a binary raw file

def write_raw(path, names, kinds, data, count=None, tail=b""):
    lines = ["Title: stress case", "Date: Thu Dec 24 12:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {count or len(names)}", f"No. Points: {data.shape[0]}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    blob = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    path.write_bytes(blob + np.asarray(data, dtype="<f8").tobytes() + tail)


RAW_NAMES = ["time", "i(vdd)", "v(vdd)", "v(xdiv.a)", "v(xdiv.b)", "v(lop_s)"]
RAW_KINDS = ["time", "current", "voltage", "voltage", "voltage", "voltage"]


def raw_case(a_peak, b_low):
    t = np.linspace(0, 1e-9, 11)
    a = np.full_like(t, 0.6)
    b = np.full_like(t, 0.3)
    a[4] = a_peak
    b[7] = b_low
    return np.column_stack([t, -1e-3 * np.ones_like(t), 1.32 * np.ones_like(t), a, b,
                            -0.2 * np.ones_like(t)])


@pytest.mark.parametrize("a_peak, b_low, high, low", [
    (1.45, -0.06, 1.45, -0.06),      # overshoot on a, undershoot on b
    (1.10, -0.02, 1.32, -0.02),      # vdd the highest
])
def test_stress_span_known(tmp_path, a_peak, b_low, high, low):
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(a_peak, b_low))
    names, kinds, data = measure.read_raw(tmp_path / "s.raw")
    top, bottom, _, _, count = measure.voltage_span(names, kinds, data, ["xdiv."])
    assert (top, bottom, count) == (pytest.approx(high), pytest.approx(low), 2)


def test_stress_span_either_node_order(tmp_path):
    # the same extremes on swapped nodes give the same span
    data = raw_case(1.45, -0.06)
    swapped = data[:, [0, 1, 2, 4, 3, 5]]
    for case in (data, swapped):
        write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, case)
        names, kinds, values = measure.read_raw(tmp_path / "s.raw")
        top, bottom, *_ = measure.voltage_span(names, kinds, values, ["xdiv."])
        assert top - bottom == pytest.approx(1.51)


def test_stress_ignores_nodes_outside_the_blocks(tmp_path):
    # the bench's LO source node at -0.2 V is not a device node of the blocks
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.0, 0.1))
    names, kinds, data = measure.read_raw(tmp_path / "s.raw")
    assert measure.voltage_span(names, kinds, data, ["xdiv."])[1] == 0.0


def test_cli_stress_and_bad_raws(tmp_path):
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.45, -0.06))
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                          str(tmp_path / "s.raw"), "--prefix", "xdiv."],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "stress_span_v = 1.51" in run.stdout

    cases = {
        "no_match": (RAW_NAMES, raw_case(1.4, 0.0), None, b"", "xnothing."),
        "short_data": (RAW_NAMES, raw_case(1.4, 0.0), None, b"\x00" * 8, "xdiv."),
        "bad_count": (RAW_NAMES, raw_case(1.4, 0.0), 9, b"", "xdiv."),
    }
    for name, (names, data, count, tail, prefix) in cases.items():
        write_raw(tmp_path / f"{name}.raw", names, RAW_KINDS, data, count=count, tail=tail)
        run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                              str(tmp_path / f"{name}.raw"), "--prefix", prefix],
                             cwd=ROOT, capture_output=True, text=True, check=False)
        assert run.returncode == 1 and "measure: error" in run.stderr, name
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n", encoding="utf-8")
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                          str(tmp_path / "text.raw"), "--prefix", "xdiv."],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 1 and "not a binary raw file" in run.stderr


# Device voltages from an expanded listing and a raw file

LISTING_LINES = [
    "    387 : n.xdiv.xna.nsg13_lv_nmos xdiv.a vdd xdiv.b 0 xdiv.xna:sg13g2_lv_nmos_psp w= 4e-06 l= 1.3e-07",
    "    512 : n.xdiv.xpa.nsg13_lv_pmos xdiv.a xdiv.b vdd vdd xdiv.xpa:sg13g2_lv_pmos_psp w= 1e-06",
    "    306 : n.xdiv.xr.nr1 xdiv.a 0 vdd xdiv.xr:res_rppd l= 1e-05",
    "    387 : n.xsrc.xm.nsg13_lv_nmos lop_s vdd 0 0 xsrc.xm:sg13g2_lv_nmos_psp w= 1e-06",
]


def write_listing(path, lines):
    path.write_text("\t* run at tt\n\n" + "\n".join(lines) + "\n", encoding="utf-8")


def test_listing_reads_mos_devices_under_the_prefix(tmp_path):
    write_listing(tmp_path / "d.txt", LISTING_LINES)
    devices = measure.read_mos_listing(tmp_path / "d.txt", ["xdiv."])
    assert devices == [("n.xdiv.xna.nsg13_lv_nmos", "xdiv.a", "vdd", "xdiv.b", "0"),
                       ("n.xdiv.xpa.nsg13_lv_pmos", "xdiv.a", "xdiv.b", "vdd", "vdd")]


def test_device_voltages_known(tmp_path):
    # a peaks at 1.45 and b dips to -0.06 at other times: the NMOS (drain a,
    # source b) sees |Vds| 1.45 - 0.3 = 1.15 at a's peak and 0.6 + 0.06 at b's
    # dip, its |Vgs| 1.32 + 0.06 = 1.38; the PMOS |Vgs| 1.32 + 0.06 = 1.38 too,
    # its |Vds| (a - vdd) 0.72, its |Vgb| 1.38. The span (1.51) is larger.
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.45, -0.06))
    write_listing(tmp_path / "d.txt", LISTING_LINES)
    names, kinds, data = measure.read_raw(tmp_path / "s.raw")
    devices = measure.read_mos_listing(tmp_path / "d.txt", ["xdiv."])
    worst, device, pair = measure.device_voltages(devices, names, kinds, data)
    assert worst == pytest.approx(1.38)
    assert device == "n.xdiv.xna.nsg13_lv_nmos" and pair == "vgs"


def test_device_voltages_either_order(tmp_path):
    # a drain peaking at 1.75 V over a source at 0.3 V: 1.45 V across the
    # NMOS; the diode-connected PMOS from vdd to that source sees 1.02 V. The
    # same worst, whichever of the two devices is listed first
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.75, 0.3))
    names, kinds, values = measure.read_raw(tmp_path / "s.raw")
    diode = "    512 : n.xdiv.xpa.nsg13_lv_pmos xdiv.b xdiv.b vdd vdd xdiv.xpa:sg13g2_lv_pmos_psp w= 1e-06"
    for lines in ([LISTING_LINES[0], diode], [diode, LISTING_LINES[0]]):
        write_listing(tmp_path / "d.txt", lines)
        devices = measure.read_mos_listing(tmp_path / "d.txt", ["xdiv."])
        worst, device, pair = measure.device_voltages(devices, names, kinds, values)
        assert (worst, device, pair) == (pytest.approx(1.45), "n.xdiv.xna.nsg13_lv_nmos", "vds")


def test_cli_stress_with_listing_and_bad_listings(tmp_path):
    write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_KINDS, raw_case(1.45, -0.06))
    write_listing(tmp_path / "d.txt", LISTING_LINES)
    run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                          str(tmp_path / "s.raw"), "--listing", str(tmp_path / "d.txt"),
                          "--prefix", "xdiv."],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert "stress_span_v = 1.51" in run.stdout and "stress_max_v = 1.38" in run.stdout

    cases = {
        "missing": None,
        "no_device": LISTING_LINES[2:3],
        "garbled": ["    387 : n.xdiv.xna.nsg13_lv_nmos xdiv.a vdd xdiv.xna:sg13g2_lv_nmos_psp w= 4e-06"],
        "node_not_run": [LISTING_LINES[0].replace("xdiv.b", "xdiv.c")],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        if lines is not None:
            write_listing(path, lines)
        run = subprocess.run([sys.executable, "-m", "mixer.measure", "stress", "--raw",
                              str(tmp_path / "s.raw"), "--listing", str(path), "--prefix", "xdiv."],
                             cwd=ROOT, capture_output=True, text=True, check=False)
        assert run.returncode == 1 and "measure: error" in run.stderr, name
        assert run.stdout == "", name
