# ----------------------------------------------------------------------------
# test_tails.py : device groups of the mismatch breakdown
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tails  # noqa: E402
from lowifpole import netlist  # noqa: E402

POLE_CELL = """\
.subckt lowifpole_pole1 inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn
+ vbp vdd vss
xcouple_ip  gip   inip  cap_cmim  w=36.5u  l=36.5u
xbias_ip    vbp   gip   vss  rppd  w=0.5u  l=870u
xin_ip      oip   gip   vdd  vdd   sg13_lv_pmos  w=54.88u  l=4u  ng=28
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=5.31u   l=4u  ng=3
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=4.26u   l=4u  ng=3
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=7.5u    l=4u  ng=6
xload_ip    oip   vss   cap_cmim  w=50.16u  l=50.16u
X7 vss vss vss vss sg13_lv_nmos w=1.25u l=2u
cwire_ip    oip   vss   30f
.ends lowifpole_pole1
"""


def pole_cell(tmp_path, text=POLE_CELL):
    path = tmp_path / "pole1.sp"
    path.write_text(text)
    return {"lowifpole_pole1": path}


# ============================================================================
# Groups by nets
# ============================================================================

def test_every_pole_device_finds_its_group(tmp_path):
    groups = tails.classify(pole_cell(tmp_path))["lowifpole_pole1"]
    assert groups == {
        "xcouple_ip": "pole1 coupling", "xbias_ip": "pole1 coupling",
        "xin_ip": "pole1 M_IN", "xre_ip": "pole1 M_RE", "xneg_ip": "pole1 M_NEG",
        "xim_ip": "pole1 M_IM", "xload_ip": "pole1 node MIM", "x7": None}


def test_split_node_devices_find_their_groups(tmp_path):
    text = POLE_CELL.replace(
        "xload_ip    oip   vss   cap_cmim  w=50.16u  l=50.16u\n",
        "xfix_ip     oip   fix_ip  cap_cmim  w=30.54u  l=30.54u\n"
        "xsw_ip      oip   sw_ip   cap_cmim  w=40.02u  l=40.02u\n"
        "xrx_ip      fix_ip  vss   vss  rppd  w=1u  l=6.7u\n"
        "xsw_inv_p   narrow  wide  vdd  vdd   sg13_lv_pmos  w=2u  l=0.13u  ng=1\n"
        "xsw_inv_n   narrow  wide  vss  vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1\n"
        "xswitch_ip  sw_ip   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8\n")
    groups = tails.classify(pole_cell(tmp_path, text))["lowifpole_pole1"]
    assert groups["xfix_ip"] == groups["xsw_ip"] == "pole1 node MIM"
    for name in ("xrx_ip", "xsw_inv_p", "xsw_inv_n", "xswitch_ip"):
        assert groups[name] == "pole1 mode"


def test_switch_off_its_plate_fails(tmp_path):
    text = POLE_CELL.replace(
        "cwire_ip", "xswitch_ip  oip   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8\ncwire_ip")
    with pytest.raises(netlist.NetlistError):
        tails.classify(pole_cell(tmp_path, text))


def test_device_on_unknown_nets_fails(tmp_path):
    text = POLE_CELL.replace("xim_ip      oip   cip", "xim_ip      oip   vbp")
    with pytest.raises(netlist.NetlistError):
        tails.classify(pole_cell(tmp_path, text))


def test_schematic_poles_have_four_of_each(tmp_path):
    files = tails.cell_files(schematic=True)
    groups = tails.classify(files)
    for cell, pole in tails.POLES.items():
        found = list(groups[cell].values())
        for part in tails.POLE_GROUPS:
            expected = {"coupling": 8, "node MIM": 8, "mode": 10}.get(part, 4)
            assert found.count(f"{pole} {part}") == expected


# ============================================================================
# Netlist copies
# ============================================================================

def test_copy_switches_off_every_other_group(tmp_path):
    files = pole_cell(tmp_path)
    groups = tails.classify(files)
    text = tails.netlist_copy(files, groups, {"pole1 M_IM"})
    lines = {line.split()[0].lower(): line for line in text.splitlines()
             if line.lower().startswith("x")}
    assert "mm_ok" not in lines["xim_ip"]
    for name in ("xcouple_ip", "xbias_ip", "xin_ip", "xre_ip", "xneg_ip", "xload_ip", "x7"):
        assert lines[name].endswith("mm_ok=0")
    assert "cwire_ip    oip   vss   30f" in text
