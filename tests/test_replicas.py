# ----------------------------------------------------------------------------
# test_replicas.py
# Replica devices in the benches against the blocks they copy
# ----------------------------------------------------------------------------
"""Replica devices in the benches have the sizes of the devices they copy.

The noise, core_op and budget benches read the core's switch, RF-pair and
tail currents and saturation voltages on replicas whose terminals follow the
core's nodes; core_gain stands in for the LO buffer with its load and tail
current as parameters. A resize of a block that leaves a replica behind
changes no row by itself, so each replica line is compared here with the
device it copies, read from the block file.

Inside bias_iq, the fast-start copy of the vb_ph divider holds vb_ph while
div_rst is held and leaves it at the release: it must be the line scaled in
width only (same lengths, the same share of vdd, the same switch ratios), or
the release moves vb_ph and the switch gates' lift with it.
"""

import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bench, replica instance, block file, instance copied in the block
REPLICAS = [
    ("benches/noise.sp", "XR3", "ip/mixer_core.sp", "XM3"),
    ("benches/noise.sp", "XR4", "ip/mixer_core.sp", "XM4"),
    ("benches/core_op.sp", "XR1", "ip/mixer_core.sp", "XM1"),
    ("benches/core_op.sp", "XR0", "ip/mixer_core.sp", "XM0"),
    ("benches/budget.sp", "XR1", "ip/mixer_core.sp", "XM1"),
    ("benches/core_op_iq.sp", "XR1", "ip/mixer_core_iq.sp", "XM1"),
    ("benches/lo_phase.sp", "XRp", "ip/mixer_core_iq.sp", "XS1"),
    ("benches/lo_phase.sp", "XRn", "ip/mixer_core_iq.sp", "XS5"),
    ("benches/core_op_iq.sp", "XR2", "ip/mixer_core_iq.sp", "XM2"),
    ("benches/core_op_iq.sp", "XR0", "ip/mixer_core_iq.sp", "XM0"),
    ("benches/ideal_phases.sp", "XR1", "ip/mixer_core_iq.sp", "XM1"),
    ("benches/ideal_phases.sp", "XR2", "ip/mixer_core_iq.sp", "XM2"),
    ("benches/ideal_phases.sp", "XR0", "ip/mixer_core_iq.sp", "XM0"),
    ("benches/hold_iq.sp", "XR1", "ip/mixer_core_iq.sp", "XM1"),
    ("benches/hold_iq.sp", "XR2", "ip/mixer_core_iq.sp", "XM2"),
    ("benches/hold_iq.sp", "XR0", "ip/mixer_core_iq.sp", "XM0"),
]

# block file, copy instance, line instance, width scale of the copy
SCALED_COPIES = [
    ("ip/bias_iq.sp", "XMP6b", "XMP6", 8),
    ("ip/bias_iq.sp", "XRptb", "XRpt", 8),
    ("ip/bias_iq.sp", "XRpbb", "XRpb", 8),
    ("ip/bias_iq.sp", "XMN8b", "XMN8", 8),
    ("ip/bias_iq.sp", "XMD8b", "XMD8", 8),
]

SIZE_KEYS = ("w", "l", "ng")


def instance(path, name):
    """Fields and parameters of the one instance line of a netlist named name."""
    found = []
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == name.lower():
            found.append(fields)
    if len(found) != 1:
        raise AssertionError(f"{path}: {len(found)} lines for instance {name}, one expected")
    fields = found[0]
    return fields, dict(field.split("=", 1) for field in fields if "=" in field)


def device(path, name):
    """Model and size parameters of one instance line of a netlist."""
    fields, params = instance(path, name)
    models = [field for field in fields[1:] if "=" not in field and field.startswith("sg13_")]
    if len(models) != 1:
        raise AssertionError(f"{path}: instance {name} names no single sg13_ model")
    missing = [key for key in SIZE_KEYS if key not in params]
    if missing:
        raise AssertionError(f"{path}: instance {name} lacks {', '.join(missing)}")
    return models[0], {key: params[key] for key in SIZE_KEYS}


def number(text):
    """A SPICE number with an SI suffix, as a float."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnumk]?)", text.lower())
    if not match:
        raise AssertionError(f"not a number: {text!r}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def sized(path, name):
    """Model, width and length of a MOS or rppd instance line."""
    fields, params = instance(path, name)
    models = [field for field in fields[1:] if "=" not in field
              and (field.startswith("sg13_") or field == "rppd")]
    if len(models) != 1 or "w" not in params or "l" not in params:
        raise AssertionError(f"{path}: instance {name} names no single model with w and l")
    return models[0], number(params["w"]), number(params["l"])


def scaled_differences(root, copies=SCALED_COPIES):
    differences = []
    for block, copy, line, scale in copies:
        model_c, w_c, l_c = sized(root / block, copy)
        model_l, w_l, l_l = sized(root / block, line)
        if model_c != model_l or abs(l_c - l_l) > 1e-12 or abs(w_c - scale * w_l) > 1e-12:
            differences.append(f"{block} {copy} ({model_c}, w={w_c:g}, l={l_c:g}) is not "
                               f"{line} ({model_l}, w={w_l:g}, l={l_l:g}) at {scale} times the width")
    return differences


def replica_differences(root, replicas=REPLICAS):
    differences = []
    for bench, replica, block, original in replicas:
        copy = device(root / bench, replica)
        source = device(root / block, original)
        if copy != source:
            differences.append(f"{bench} {replica} {copy} differs from {block} {original} {source}")
    return differences


def stated(path, pattern):
    """A figure stated in a block's comments, as a float."""
    matches = re.findall(pattern, Path(path).read_text(encoding="utf-8"))
    if len(matches) != 1:
        raise AssertionError(f"{path}: {len(matches)} matches of {pattern!r}, one expected")
    return float(matches[0])


def param(path, name):
    return stated(path, rf"\.param\s+{name}\s*=\s*([0-9.]+)")


def buffer_differences(root):
    """core_gain's Thevenin LO source against the LO buffer's stated load and tail."""
    buffer = root / "ip/lo_buffer.sp"
    bench = root / "benches/core_gain.sp"
    load = stated(buffer, r"\* loads, ([0-9.]+) ohm")
    tail_ma = stated(buffer, r"carries ([0-9.]+) mA at tt")
    differences = []
    if param(bench, "rlo") != load:
        differences.append(f"core_gain rlo {param(bench, 'rlo')} ohm, lo_buffer {load} ohm")
    ilo_ma = stated(bench, r"\.param\s+ilo\s*=\s*([0-9.]+)m\s")
    if ilo_ma != tail_ma:
        differences.append(f"core_gain ilo {ilo_ma} mA, lo_buffer {tail_ma} mA")
    return differences


def test_replicas_match_their_blocks():
    assert replica_differences(ROOT) == []


def test_fast_start_copies_scale_their_lines():
    assert scaled_differences(ROOT) == []


def test_core_gain_lo_source_matches_the_buffer():
    assert buffer_differences(ROOT) == []


@pytest.mark.parametrize("block, old, new", [
    ("ip/mixer_core.sp", "XM1  src_p  rf_gp    tail   vss   sg13_lv_nmos w=64u",
     "XM1  src_p  rf_gp    tail   vss   sg13_lv_nmos w=60u"),
    ("ip/mixer_core.sp", "XM3  ifc_p  lo_qp    src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=4",
     "XM3  ifc_p  lo_qp    src_p  vss   sg13_lv_nmos w=16u  l=0.13u ng=2"),
    ("ip/mixer_core_iq.sp", "l=0.5u  ng=100", "l=0.6u  ng=100"),
    ("ip/lo_buffer.sp", "* loads, 390 ohm", "* loads, 420 ohm"),
])
def test_a_changed_block_size_is_caught(tmp_path, block, old, new):
    copy = tmp_path / "project"
    for folder in ("ip", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    text = (copy / block).read_text(encoding="utf-8")
    assert text.count(old) == 1
    (copy / block).write_text(text.replace(old, new), encoding="utf-8")
    assert replica_differences(copy) + buffer_differences(copy) != []


@pytest.mark.parametrize("old, new", [
    ("XRpbb vb_ph    phsx     vss          rppd         w=4u   l=44u",
     "XRpbb vb_ph    phsx     vss          rppd         w=4u   l=43u"),
    ("XMD8b phdx     phdx     vss    vss   sg13_lv_nmos w=32u",
     "XMD8b phdx     phdx     vss    vss   sg13_lv_nmos w=16u"),
])
def test_a_changed_fast_start_copy_is_caught(tmp_path, old, new):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    block = tmp_path / "ip/bias_iq.sp"
    text = block.read_text(encoding="utf-8")
    assert text.count(old) == 1
    block.write_text(text.replace(old, new), encoding="utf-8")
    assert scaled_differences(tmp_path) != []


def test_a_missing_replica_line_fails(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    bench = tmp_path / "benches/core_op.sp"
    bench.write_text("\n".join(line for line in bench.read_text(encoding="utf-8").splitlines()
                               if not line.startswith("XR0")), encoding="utf-8")
    with pytest.raises(AssertionError, match="0 lines for instance XR0"):
        replica_differences(tmp_path)
