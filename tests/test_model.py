# ----------------------------------------------------------------------------
# test_model.py : compiled pole model, curve fits and bad inputs
# ----------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from lowifpole import characterise, model, netlist, rawfile, runner

CASES = pathlib.Path(__file__).parent / "cases"
OSDI = runner.ROOT / "build" / "model" / "lowifpole_pole.osdi"
SCALE = 0.2
VT = model.thermal_voltage(27)


# ============================================================================
# Conductances of the compiled model
# ============================================================================

def pair_admittance(folder, g_re, gm_neg, gds_neg, gds_im, gds_in, mode, wide=0.0, freq=1.0,
                    branches="c_fix=0", part="real"):
    """Current drawn from oip per volt, with oin driven in antiphase (DM) or
    in phase (CM). Currents are 4 uA each at the 0.4 V operating point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    current = 4e-6
    values = {
        "re_c0": math.log(current), "re_c1": g_re * SCALE / current,
        "neg_c0": math.log(current), "neg_a0": gds_neg / current,
        "neg_c1": (gm_neg + gds_neg) * SCALE / current,
        "im_c0": math.log(current), "im_a0": gds_im / current,
        "in_c0": math.log(current), "in_a0": gds_in / current,
        "ac_oin": -1 if mode == "dm" else 1, "raw": "pair.raw",
        "wide": wide, "freq": freq, "branches": branches,
    }
    deck = folder / "pair.sp"
    deck.write_text((CASES / "pole_pair.sp").read_text().format(**values))
    (folder / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    admittance = -rawfile.read(folder / "pair.raw").vector("i(voip)")[0]
    return admittance if part == "complex" else admittance.real


@pytest.mark.parametrize("g_re, gm_neg", [(30e-6, 20e-6), (20e-6, 30e-6)])
def test_differential_conductance(tmp_path, g_re, gm_neg):
    gds = {"gds_neg": 1.0e-6, "gds_im": 1.5e-6, "gds_in": 0.4e-6}
    measured = pair_admittance(tmp_path, g_re, gm_neg, mode="dm", **gds)
    expected = g_re - gm_neg + sum(gds.values())
    assert measured == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("g_re, gm_neg", [(30e-6, 20e-6), (20e-6, 30e-6)])
def test_common_mode_conductance(tmp_path, g_re, gm_neg):
    gds = {"gds_neg": 1.0e-6, "gds_im": 1.5e-6, "gds_in": 0.4e-6}
    measured = pair_admittance(tmp_path, g_re, gm_neg, mode="cm", **gds)
    expected = g_re + gm_neg + sum(gds.values())
    assert measured == pytest.approx(expected, rel=0.01)


# Split node capacitance: C_fix through R_x, C_sw through the switch. Each
# mode is read at its own f_p, the wide one twice the narrow.
SPLIT = {"c_fix": 1.4e-12, "r_x": 2.0e3, "c_switched": 2.4e-12, "r_on": 90.0, "c_open": 30e-15}
NARROW_HZ = 2.0e6


def split_admittance(c_fix, r_x, c_switched, r_on, c_open, omega, closed):
    fixed = 1 / (r_x + 1 / (1j * omega * c_fix))
    bottom = (1 / r_on if closed else 0.0) + 1j * omega * c_open
    return fixed + 1 / (1 / (1j * omega * c_switched) + 1 / bottom)


def mode_conductance(folder, split, wide, freq):
    gds = {"gds_neg": 1.0e-6, "gds_im": 1.5e-6, "gds_in": 0.4e-6}
    branches = " ".join(f"{name}={value:.6g}" for name, value in split.items())
    return pair_admittance(folder, 30e-6, 20e-6, mode="dm", wide=wide, freq=freq,
                           branches=branches, **gds)


@pytest.mark.parametrize("split", [SPLIT, {**SPLIT, "c_fix": SPLIT["c_switched"],
                                           "c_switched": SPLIT["c_fix"],
                                           "r_x": SPLIT["r_on"] * 10, "r_on": 150.0}])
def test_wide_minus_narrow_conductance(tmp_path, split):
    omega = 2 * np.pi * NARROW_HZ
    wide = mode_conductance(tmp_path, split, 1.2, 2 * NARROW_HZ)
    narrow = mode_conductance(tmp_path, split, 0.0, NARROW_HZ)
    expected = (split_admittance(**split, omega=2 * omega, closed=False).real
                - split_admittance(**split, omega=omega, closed=True).real)

    # first order: 3 (omega C_fix)^2 R_x less (omega C_sw)^2 R_on
    rough = (3 * (omega * split["c_fix"]) ** 2 * split["r_x"]
             - (omega * split["c_switched"]) ** 2 * split["r_on"])
    assert expected == pytest.approx(rough, rel=0.05)
    assert wide - narrow == pytest.approx(expected, rel=0.01)


def test_open_switch_leaves_the_series_capacitance(tmp_path):
    gds = {"gds_neg": 1.0e-6, "gds_im": 1.5e-6, "gds_in": 0.4e-6}
    omega = 2 * np.pi * NARROW_HZ
    branches = " ".join(f"{name}={value:.6g}" for name, value in SPLIT.items())
    bare = pair_admittance(tmp_path, 30e-6, 20e-6, mode="dm", freq=NARROW_HZ, part="complex",
                           **gds)
    modes = {}
    for name, wide in (("narrow", 0.0), ("wide", 1.2)):
        modes[name] = pair_admittance(tmp_path, 30e-6, 20e-6, mode="dm", wide=wide,
                                      freq=NARROW_HZ, branches=branches, part="complex",
                                      **gds) - bare
    for name, closed in (("narrow", True), ("wide", False)):
        expected = split_admittance(**SPLIT, omega=omega, closed=closed).imag / omega
        assert modes[name].imag / omega == pytest.approx(expected, rel=0.01)


# ============================================================================
# Fits with known answers
# ============================================================================

KNOWN = model.Curve(centre=0.35, scale=0.15, c=[-12.5, 2.0, -0.4, 0.05, 0.0, 0.0, 0.0],
                    a=[0.35, -0.05, 0.02], b=[0.3, 0.1], reference=0.0, ymax=0.12)


def known_grid():
    gate, drain = np.meshgrid(np.linspace(0.18, 0.52, 35), np.linspace(0.1, 0.7, 61))
    gate, drain = gate.ravel(), drain.ravel()
    factor = model.drain_factor(drain, VT)
    return gate, drain, KNOWN.current(gate, drain - gate) * factor, factor


def slopes(curve, v):
    step = 1e-5
    gm = (curve.current(v + step, -step) - curve.current(v - step, step)) / (2 * step)
    gds = (curve.current(v, step) - curve.current(v, -step)) / (2 * step)
    return gm, gds


def test_two_dimensional_fit_returns_its_curve():
    gate, drain, current, factor = known_grid()
    curve, error = model.fit_curve(gate, drain - gate, current, KNOWN.centre, KNOWN.scale,
                                   ymax=KNOWN.ymax, factor=factor)
    assert error < 1e-6
    for v in (0.3, 0.35, 0.4):
        assert slopes(curve, v) == pytest.approx(slopes(KNOWN, v), rel=1e-3)


def test_fit_sees_a_doubled_current_and_a_turned_gds():
    gate, drain, current, factor = known_grid()
    doubled, _ = model.fit_curve(gate, drain - gate, 2 * current, KNOWN.centre, KNOWN.scale,
                                 ymax=KNOWN.ymax, factor=factor)
    assert doubled.current(0.35, 0.0) == pytest.approx(2 * KNOWN.current(0.35, 0.0), rel=1e-3)
    turned = KNOWN.current(gate, -(drain - gate)) * factor
    curve, _ = model.fit_curve(gate, drain - gate, turned, KNOWN.centre, KNOWN.scale,
                               ymax=KNOWN.ymax, factor=factor)
    assert slopes(curve, 0.35)[1] == pytest.approx(-slopes(KNOWN, 0.35)[1], rel=1e-3)


def test_one_dimensional_fit_returns_gm():
    v = np.linspace(0.2, 0.5, 61)
    curve = model.Curve(0.35, 0.15, [-12.0, 1.8, -0.3, 0.02, 0.0, 0.0, 0.0])
    fitted, _ = model.fit_curve(v, None, curve.current(v), 0.35, 0.15, two_d=False)
    for point in (0.25, 0.35, 0.45):
        gm = (fitted.current(point + 1e-5) - fitted.current(point - 1e-5)) / 2e-5
        expected = (curve.current(point + 1e-5) - curve.current(point - 1e-5)) / 2e-5
        assert gm == pytest.approx(expected, rel=1e-4)


def test_fit_refuses_a_curve_that_it_cannot_follow():
    v = np.linspace(0.2, 0.5, 61)
    current = 1e-6 * (1 + 0.2 * np.sign(np.sin(60 * v)))
    with pytest.raises(model.FitError):
        model.fit_curve(v, None, current, 0.35, 0.15, two_d=False)


def test_input_network_returns_its_elements():
    omega = 2 * np.pi * 2e6
    c_input, c_gate, g_bias, c_plate = 2e-12, 0.5e-12, 1.6e-6, 16e-15
    gate = 1j * omega * c_input / (g_bias + 1j * omega * (c_input + c_gate))
    current = 1j * omega * (c_plate + c_input * (1 - gate))
    found = characterise.input_network(current, gate, omega)
    assert found["c_input"] == pytest.approx(c_input, rel=1e-9)
    assert found["c_gate_total"] == pytest.approx(c_gate, rel=1e-9)
    assert found["g_bias"] == pytest.approx(g_bias, rel=1e-9)
    assert found["c_plate"] == pytest.approx(c_plate, rel=1e-6)


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell("lowifpole_pole1")


def test_pole_without_rotation_devices_fails(tmp_path, monkeypatch):
    text = (runner.ROOT / "ip" / "lowifpole_pole1.sp").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("xim_"))
    path = tmp_path / "cells.spice"
    path.write_text(garbled)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(characterise.CharacterisationError, match="cip"):
        characterise.characterise_pole(tmp_path, "pole1", 1.2, VT, [0.76] * 32, (0.44, 0.08))


def test_cell_without_ends_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lowifpole_pole1 a b\nxre a a b b sg13_lv_nmos w=1u l=2u\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell("lowifpole_pole1", [path])


def test_garbled_parameter_file_fails(tmp_path):
    good = tmp_path / "good.inc"
    parameters = {block: {"x": 1.0} for block in model.CARDS}
    good.write_text(model.parameter_text(parameters, "test", "test"))
    assert model.read_parameters(good)["pole1"] == {"x": 1.0}
    bad = tmp_path / "bad.inc"
    bad.write_text(good.read_text().replace("= 1", "= one", 1))
    with pytest.raises(model.ModelError):
        model.read_parameters(bad)
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.inc")


def test_garbled_sigma_file_fails(tmp_path):
    path = tmp_path / "sigmas.txt"
    path.write_text(model.SIGMAS.read_text().replace("pole2_im =", "pole2_im"))
    with pytest.raises(model.ModelError):
        model.read_sigmas(path)


def test_nonpositive_current_fails():
    v = np.linspace(0.2, 0.5, 31)
    with pytest.raises(model.FitError):
        model.fit_curve(v, None, -np.ones_like(v) * 1e-6, 0.35, 0.15, two_d=False)


def test_mismatch_draw_repeats_with_its_seed():
    sigmas = model.read_sigmas()
    first = model.draw_mismatch(sigmas, 7)
    assert first == model.draw_mismatch(sigmas, 7)
    assert first != model.draw_mismatch(sigmas, 8)
    groups = model.MISMATCH_GROUPS + model.OFFSET_GROUPS
    assert len(first["pole1"]) == len(model.NODES) * len(groups)


def test_threshold_offset_moves_the_node_current(tmp_path):
    """A threshold offset of M_RE takes about gm times the offset out of
    its current at the held node, and an offset of the other sign puts it
    back."""
    gds = {"gds_neg": 1.0e-6, "gds_im": 1.5e-6, "gds_in": 0.4e-6}
    values = {"re_c0": math.log(4e-6), "re_c1": 30e-6 * SCALE / 4e-6,
              "neg_c0": math.log(4e-6), "neg_a0": gds["gds_neg"] / 4e-6,
              "neg_c1": (20e-6 + gds["gds_neg"]) * SCALE / 4e-6,
              "im_c0": math.log(4e-6), "im_a0": gds["gds_im"] / 4e-6,
              "in_c0": math.log(4e-6), "in_a0": gds["gds_in"] / 4e-6,
              "ac_oin": -1, "raw": "offset.raw", "wide": 0.0, "freq": 1.0,
              "branches": "c_fix=0"}
    text = (CASES / "pole_pair.sp").read_text().format(**values)
    text = text.replace("ac lin 1 1.0 1.0\n", "")
    (tmp_path / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
    currents = {}
    for offset in (0.0, 1e-3, -1e-3):
        deck = tmp_path / "offset.sp"
        deck.write_text(text.replace(" vdd 0 pair", f" vdd 0 pair mismatch_vt_re_ip={offset}"))
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                       capture_output=True, timeout=60)
        currents[offset] = rawfile.read(tmp_path / "offset.raw").vector("i(voip)")[0].real

    # the held source delivers the node's net current, so it reads less
    # negative when M_RE draws less
    expected = 4e-6 * (1 - math.exp(-30e-6 * 1e-3 / 4e-6))
    assert currents[1e-3] - currents[0.0] == pytest.approx(expected, rel=0.03)
    assert currents[-1e-3] - currents[0.0] == pytest.approx(-expected, rel=0.03)


def test_scaled_node_capacitance_moves_f0(tmp_path):
    from lowifpole import bench, measure
    compiled_model(tmp_path)
    cards = model.read_parameters(TT_FILES[0])
    found = {}
    for scale in (1.0, 1.21):
        path = tmp_path / f"cards_{scale}.inc"
        path.write_text(model.parameter_text(model.scale_node_capacitance(cards, scale),
                                             "test", "test"))
        freq, positive = bench.ac_sweep(tmp_path, 12, "positive", f"scaled_{scale}",
                                        [path, model.NETLIST])
        found[scale], _ = measure.passband(freq, measure.check_positive(freq, *positive))
    # gm-C, so f0 follows 1/C, less the gate and coupling capacitance left out
    assert found[1.21] / found[1.0] == pytest.approx(1 / 1.21, rel=0.03)
    with pytest.raises(model.ModelError):
        model.scale_node_capacitance({"pole1": {}, "pole2": {}}, 1.2)


# ============================================================================
# Committed model cards
# ============================================================================

TT_FILES = [model.MODEL_DIR / "lowifpole_params_tt.inc", model.NETLIST]


def compiled_model(folder):
    compiled = [runner.ROOT / "build" / "model" / name.replace(".va", ".osdi")
                for name in model.SOURCES]
    missing = [str(path) for path in compiled if not path.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run make model")
    runner.write_spiceinit(folder, extra=compiled)


def test_committed_cards_give_the_passband(tmp_path):
    from lowifpole import bench, measure
    compiled_model(tmp_path)
    files = TT_FILES
    freq, positive = bench.ac_sweep(tmp_path, 12, "positive", "committed", files)
    f0, bw = measure.passband(freq, measure.check_positive(freq, *positive))
    assert f0 == pytest.approx(1.98e6, rel=0.02)
    assert bw == pytest.approx(1.0e6, rel=0.1)


def test_supply_current_follows_the_code(tmp_path):
    from lowifpole import bench
    compiled_model(tmp_path)
    drives = {f"drive_{pin}": "dc 0.6" for pin in ("ip", "in", "qp", "qn")}
    currents = []
    for code in (0, 15, 16, 31):
        body = bench.fixture(code, 1.2, drives, cell="lowifpole_model")
        body += f"\n.option num_threads=1\n.control\nop\nwrite op{code}.raw i(vsupply)\n.endc\n"
        deck = tmp_path / f"op{code}.sp"
        deck.write_text(bench.deck_text(body, TT_FILES))
        runner.run_ngspice(deck, tmp_path / f"op{code}.raw", tmp_path)
        currents.append(-rawfile.read(tmp_path / f"op{code}.raw").vector("i(vsupply)")[0].real)
    assert currents == sorted(currents)
    # pole currents scale with 16 + code, the fixed branches do not
    assert currents[3] / currents[0] == pytest.approx(1.9, rel=0.1)



def test_power_down_turns_every_current_off(tmp_path):
    from lowifpole import bench
    compiled_model(tmp_path)
    drives = {f"drive_{pin}": "dc 0.6" for pin in ("ip", "in", "qp", "qn")}
    body = bench.fixture(16, 1.2, drives, cell="lowifpole_model", pd="dc 1.2")
    body += ("\n.option num_threads=1\n.control\nop\n"
             "write pd.raw i(vsupply) v(xdut.vbp) v(xdut.vbn_buf)\n.endc\n")
    deck = tmp_path / "pd.sp"
    deck.write_text(bench.deck_text(body, TT_FILES))
    runner.run_ngspice(deck, tmp_path / "pd.raw", tmp_path)
    data = rawfile.read(tmp_path / "pd.raw")

    # The curves follow their tangents far below the fit windows, so the model
    # leaves about 10 nA where the transistors leak 0.1 nA. The buffer's
    # divider alone would draw 1 uA.
    assert -data.vector("i(vsupply)")[0].real < 50e-9
    assert data.vector("v(xdut.vbp)")[0].real == pytest.approx(1.2, abs=1e-3)
    assert data.vector("v(xdut.vbn_buf)")[0].real == pytest.approx(0, abs=1e-3)
