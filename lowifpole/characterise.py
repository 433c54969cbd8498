# ----------------------------------------------------------------------------
# characterise.py : model parameters from block simulations
# ----------------------------------------------------------------------------
"""python3 -m lowifpole.characterise --corner tt --out model/lowifpole_params_tt.inc"""

import argparse
import os
import pathlib
import sys

import numpy as np

from lowifpole import model, netlist, rawfile, runner, trim

POLES = {"pole1": ("lowifpole_pole1", 1.646e6), "pole2": ("lowifpole_pole2", 2.354e6)}
BUFFER_HZ       = 2.0e6
INPUT_CM        = 0.6
REFERENCE_A     = 2e-6
REFERENCE_SHUNT = 20e6

# each node, its opposite node and its c port
NODES = {"ip": ("oip", "oin", "cip"), "in": ("oin", "oip", "cin"),
         "qp": ("oqp", "oqn", "cqp"), "qn": ("oqn", "oqp", "cqn")}
# c ports as the top level wires them
CROSS_WIRING = ["oqp", "oqn", "oin", "oip"]

# fit windows (V)
LOAD_MARGIN     = 0.08
LOAD_YMAX       = 0.12
INPUT_MARGIN    = 0.04
INPUT_YMAX      = 0.25
DIODE_HALF_SPAN = 0.08
FOLLOWER_SCALE  = 0.1
BUFFER_YMAX     = 0.3
SINK_SCALE      = 0.06

# Node devices leave saturation below this drain voltage, where only a
# start-up goes, so the fit leaves it out. The 4 um node devices of pole 1
# reach their knee higher than the earlier 2 um ones, and at fast_hot the fit
# of M_NEG missed the window's low-drain edge by 2.2 % with 0.12 V.
DRAIN_FLOOR = 0.13

# the AC conductances must agree with the slopes of the fitted curves
SLOPE_TOLERANCE = 0.03

# Branch currents converge only to reltol, 0.1 % by default, which is as much
# as the gds terms of the fits, so the characterisation runs at 1e-4. At 1e-5
# the sweeps of the extracted pole 2 fall back to transient operating points
# at fast_hot. rshunt gives the node between pole 1's two injection MIMs,
# which only an off bleeder holds, a DC path: without it the wired pole's
# first operating point fell to the transient fallback at tt. Its 1 pS is a
# millionth of the conductance at any node.
PRECISION = ".option reltol=1e-4 abstol=1e-13 vntol=1e-8 rshunt=1e12"


class CharacterisationError(RuntimeError):
    pass


def temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


# ============================================================================
# Decks
# ============================================================================

def run(work, name, body, last_raw):
    """Deck with the corner's header and the cells; fails on any ngspice
    error and on an operating point from the transient fallback."""
    lines = [f"* lowifpole characterisation, {name}"] + runner.header_lines()
    lines += runner.netlist_lines()
    lines += [".option num_threads=1", PRECISION, body, ".end"]
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = runner.run_ngspice(deck, work / last_raw, work)
    if "Transient op started" in log:
        raise CharacterisationError(f"{name}: an operating point came from the transient fallback")
    return log


def summed(name, probes):
    """Control lines that sum device currents into one vector.

    PSP's ids is positive whichever terminal the extraction names the drain,
    so the sums hold only while every channel conducts one way, as in these
    sweeps. In the pole sweeps the sum is also checked against the node's
    source."""
    if not probes:
        raise CharacterisationError(f"no devices for {name}")
    lines = [f"let {name} = {probes[0]}"]
    lines += [f"let {name} = {name} + {probe}" for probe in probes[1:]]
    return lines


def sweep_values(low, high, step):
    count = int(round((high - low) / step))
    return low, low + count * step, step


def devices(cell, kind, gate, channel):
    found = cell.mos(kind, gate, channel)
    if not found:
        raise CharacterisationError(
            f"{cell.name}: no {kind} with gate {gate} between {channel[0]} and {channel[1]}")
    return found


def input_devices(cell, node):
    """M_IN of a node: every PMOS between vdd and the node, one gate net."""
    found = [device for device in cell.devices
             if netlist.MOS_MODELS.get(device.model) == "pmos"
             and sorted(device.nets[0:3:2]) == sorted(["vdd", node])]
    gates = {device.nets[1] for device in found}
    if len(gates) != 1:
        raise CharacterisationError(f"{cell.name}: M_IN of {node} has gates {sorted(gates)}")
    return found, gates.pop()


# ============================================================================
# Bias
# ============================================================================

def characterise_bias(work, vdd, vt):
    cell = netlist.read_cell("lowifpole_bias")
    diode = devices(cell, "pmos", "vbp", ("vdd", "vbp"))
    vbn_diode = devices(cell, "nmos", "vbn_buf", ("vbn_buf", "vss"))

    # operating point at every code
    steps = []
    for code in range(trim.CODES):
        for k, bit in zip((4, 3, 2, 1, 0), trim.bits(code)):
            steps.append(f"alter vt{k} dc = {vdd * bit}")
        steps += ["op", f"write bias_op_{code}.raw v(vbp) v(vbn_buf) v(iref) i(vsupply)"]
    pins = "\n".join(f"vt{k} t{k} 0 dc 0" for k in (4, 3, 2, 1, 0))
    body = f"""vsupply vdd 0 dc {vdd}
ireference vdd iref dc {REFERENCE_A}
rreference vdd iref {REFERENCE_SHUNT}
{pins}
vpd pd 0 dc 0
xdut iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0 lowifpole_bias
.control
{chr(10).join(steps)}
.endc"""
    run(work, "bias_op", body, f"bias_op_{trim.CODES - 1}.raw")
    points = {"vbp": [], "vbn": [], "iref": [], "supply": []}
    for code in range(trim.CODES):
        data = rawfile.read(work / f"bias_op_{code}.raw")
        points["vbp"].append(data.vector("v(vbp)")[0].real)
        points["vbn"].append(data.vector("v(vbn_buf)")[0].real)
        points["iref"].append(data.vector("v(iref)")[0].real)
        points["supply"].append(-data.vector("i(vsupply)")[0].real)
    points = {name: np.array(values) for name, values in points.items()}

    # diode curves with the node forced, at the reset code
    reset = trim.RESET_CODE
    vsg = vdd - points["vbp"]
    input_window = (vsg.min(), vsg.max())
    centre = 0.5 * (input_window[0] + input_window[1])
    scale = 0.5 * (input_window[1] - input_window[0]) + INPUT_MARGIN
    vbp_sweep = sweep_values(vdd - centre - scale - 0.005, vdd - centre + scale + 0.005, 0.0025)
    vbn_sweep = sweep_values(points["vbn"][reset] - DIODE_HALF_SPAN - 0.005,
                             points["vbn"][reset] + DIODE_HALF_SPAN + 0.005, 0.0025)
    ref_sweep = sweep_values(points["iref"][reset] - DIODE_HALF_SPAN - 0.005,
                             points["iref"][reset] + DIODE_HALF_SPAN + 0.005, 0.0025)
    pins = "\n".join(f"vt{k} t{k} 0 dc {vdd * bit}"
                     for k, bit in zip((4, 3, 2, 1, 0), trim.bits(reset)))
    probes_vbp = [device.probe("xdut") for device in diode]
    probes_vbn = [device.probe("xdut") for device in vbn_diode]
    body = f"""vsupply vdd 0 dc {vdd}
vforce_iref iref 0 dc {points['iref'][reset]}
vforce_vbp vbp 0 dc {points['vbp'][reset]}
vforce_vbn vbn_buf 0 dc {points['vbn'][reset]}
{pins}
vpd pd 0 dc 0
xdut iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0 lowifpole_bias
.control
save v(vbp) v(vbn_buf) v(iref) i(vforce_iref) i(vforce_vbp) i(vforce_vbn) {' '.join(probes_vbp + probes_vbn)}
dc vforce_vbp {' '.join(map(str, vbp_sweep))}
{chr(10).join(summed('i_diode', probes_vbp))}
write bias_vbp.raw v(vbp) i_diode
dc vforce_vbn {' '.join(map(str, vbn_sweep))}
{chr(10).join(summed('i_diode', probes_vbn))}
write bias_vbn.raw v(vbn_buf) i_diode
dc vforce_iref {' '.join(map(str, ref_sweep))}
let i_pin = -i(vforce_iref)
write bias_iref.raw v(iref) i_pin
alter vforce_iref ac = 1
ac lin 1 {BUFFER_HZ} {BUFFER_HZ}
write bias_ac_iref.raw i(vforce_iref)
alter vforce_iref ac = 0
alter vforce_vbp ac = 1
ac lin 1 {BUFFER_HZ} {BUFFER_HZ}
write bias_ac_vbp.raw i(vforce_vbp)
alter vforce_vbp ac = 0
alter vforce_vbn ac = 1
ac lin 1 {BUFFER_HZ} {BUFFER_HZ}
write bias_ac_vbn.raw i(vforce_vbn)
.endc"""
    run(work, "bias_curves", body, "bias_ac_vbn.raw")

    fits = {}
    data = rawfile.read(work / "bias_vbp.raw")
    v = vdd - data.vector("v(vbp)").real
    fits["vbp"], _ = model.fit_curve(v, None, data.vector("i_diode").real, centre, scale,
                                     two_d=False, factor=model.drain_factor(v, vt),
                                     name="vbp diode")
    for name, raw, node, current, middle in (
            ("vbn", "bias_vbn.raw", "v(vbn_buf)", "i_diode", points["vbn"][reset]),
            ("ref", "bias_iref.raw", "v(iref)", "i_pin", points["iref"][reset])):
        data = rawfile.read(work / raw)
        v = data.vector(node).real
        fits[name], _ = model.fit_curve(v, None, data.vector(current).real, middle,
                                        DIODE_HALF_SPAN, two_d=False,
                                        factor=model.drain_factor(v, vt), name=f"{name} diode")

    # DAC law and fixed branches against the pin current
    codes = np.arange(trim.CODES)
    i_ref = fits["ref"].current(points["iref"]) * model.drain_factor(points["iref"], vt)
    i_dac = fits["vbp"].current(vsg) * model.drain_factor(vsg, vt)
    ratio = i_dac / i_ref
    step, offset = np.polyfit(codes, ratio, 1)
    worst_step = np.max(np.abs(offset + step * codes - ratio)) / step
    i_vbn = fits["vbn"].current(points["vbn"]) * model.drain_factor(points["vbn"], vt)
    pin = REFERENCE_A + (vdd - points["iref"]) / REFERENCE_SHUNT
    aux = points["supply"] - pin - i_dac - i_vbn
    omega = 2 * np.pi * BUFFER_HZ
    capacitance = {}
    for name in ("iref", "vbp", "vbn"):
        data = rawfile.read(work / f"bias_ac_{name}.raw")
        capacitance[name] = max(0.0, -data.vector(f"i(vforce_{name})")[0].imag / omega)

    parameters = {}
    parameters.update(fits["ref"].parameters("ref", two_d=False))
    parameters.update(fits["vbp"].parameters("vbp", two_d=False))
    parameters.update(fits["vbn"].parameters("vbn", two_d=False))
    parameters.update({
        "dac_offset": offset, "dac_step": step,
        "vbn_ratio": float(np.mean(i_vbn / i_ref)), "aux_ratio": float(np.mean(aux / i_ref)),
        "c_iref": capacitance["iref"], "c_vbp": capacitance["vbp"], "c_vbn": capacitance["vbn"],
    })
    report = {"bias_dac_worst_lsb": worst_step,
              "bias_i_dac_reset_ua": i_dac[reset] * 1e6,
              "bias_aux_spread": float(np.ptp(aux / i_ref) / np.mean(aux / i_ref))}
    return parameters, points, report, (centre, scale)


# ============================================================================
# Poles
# ============================================================================

def pole_sources(vdd, vbp, node_dc, forced_gate=False):
    lines = [f"vsupply vdd 0 dc {vdd}", f"vbias vbp 0 dc {vbp}"]
    for pin in ("ip", "in", "qp", "qn"):
        lines.append(f"vinput_{pin} in{pin} 0 dc {INPUT_CM} ac 0")
        lines.append(f"vnode_{pin} o{pin} 0 dc {node_dc} ac 0")
        if forced_gate and pin == "ip":
            lines.append("ecross_ip cip 0 oin 0 1")
        else:
            lines.append(f"vcross_{pin} c{pin} 0 dc {node_dc} ac 0")
    return "\n".join(lines)


# pole 1's injection ports at their idle levels, as the inverters hold them
INJECTION_IDLE = {"lowifpole_pole1": "0 vdd 0 vdd"}


def pole_instance(cell, wired=False, wide="0"):
    cross = " ".join(CROSS_WIRING) if wired else "cip cin cqp cqn"
    inject = f" {INJECTION_IDLE[cell]}" if cell in INJECTION_IDLE else ""
    return f"xdut inip inin inqp inqn oip oin oqp oqn {cross}{inject} vbp {wide} vdd 0 {cell}"


# ============================================================================
# Split node capacitance
# ============================================================================

def split_devices(cell, node):
    """C_fix with R_x, and C_sw with its switch, of one node: each MIM from
    the node to a net other than vss, told apart by what joins that net to
    vss. An extraction may give the switch as several fingers."""
    found = {}
    for capacitor in cell.devices:
        if capacitor.model != "cap_cmim" or node not in capacitor.nets[:2]:
            continue
        plate = [net for net in capacitor.nets[:2] if net != node][0]
        if plate == "vss":
            continue
        to_ground = [device for device in cell.devices
                     if device is not capacitor and plate in device.nets[:3]]
        resistors = [device for device in to_ground
                     if device.model == "rppd" and "vss" in device.nets[:2]]
        switches = [device for device in to_ground if device.model == "sg13_lv_nmos"
                    and "vss" in device.nets[0:3:2]]
        if len(resistors) == 1 and not switches and "fixed" not in found:
            found["fixed"] = (capacitor, resistors, plate)
        elif switches and not resistors and "switched" not in found:
            found["switched"] = (capacitor, switches, plate)
        else:
            raise CharacterisationError(f"{cell.name}: MIM {capacitor.name} from {node} "
                                        f"to {plate} is neither C_fix nor C_sw")
    if sorted(found) != ["fixed", "switched"]:
        raise CharacterisationError(f"{cell.name}: {node} has no split C_fix and C_sw")
    return found


def instance_line(device, nets, suffix=""):
    params = " ".join(f"{name}={value}" for name, value in device.params.items())
    return f"{device.name}{suffix} {' '.join(nets)} {device.model} {params}"


def split_branches(work, tag, cell, node, vdd, pole_hz):
    """C_fix, R_x, C_sw, R_on and the open switch's drain capacitance, from
    the node's own devices alone at the corner, read at f_p."""
    found = split_devices(cell, node)
    capacitor, resistors, _ = found["fixed"]
    lines = [f"vsupply vdd 0 dc {vdd}",
             "vfixed fixed_top 0 dc 0 ac 1",
             instance_line(capacitor, ["fixed_top", "fixed_bottom"])]
    lines += [instance_line(resistor, ["fixed_bottom", "0", "0"]) for resistor in resistors]
    capacitor, switches, plate = found["switched"]
    for name, level in (("closed", "vdd"), ("open", "0")):
        lines += [f"v{name} {name}_top 0 dc 0 ac 1",
                  instance_line(capacitor, [f"{name}_top", f"{name}_bottom"], f"_{name}")]
        for switch in switches:
            gate = switch.nets[1]
            nets = ["0" if net == "vss" else f"{name}_bottom" if net == plate
                    else level if net == gate else net for net in switch.nets]
            lines.append(instance_line(switch, nets, f"_{name}"))
    body = "\n".join(lines) + f"""
.control
ac lin 1 {pole_hz} {pole_hz}
write {tag}_split.raw i(vfixed) i(vclosed) i(vopen)
.endc"""
    run(work, f"{tag}_split", body, f"{tag}_split.raw")
    data = rawfile.read(work / f"{tag}_split.raw")
    omega = 2 * np.pi * pole_hz
    fixed = 1 / -data.vector("i(vfixed)")[0]
    closed = 1 / -data.vector("i(vclosed)")[0]
    residual = (-data.vector("i(vopen)")[0]).imag / omega
    values = {"c_fix": -1 / (omega * fixed.imag), "r_x": fixed.real,
              "c_switched": -1 / (omega * closed.imag), "r_on": closed.real}
    if not 0 < residual < values["c_switched"]:
        raise CharacterisationError(f"{tag}: open switch leaves {residual * 1e15:.1f} fF")
    values["c_open"] = residual * values["c_switched"] / (values["c_switched"] - residual)
    for name, value in values.items():
        if not value > 0:
            raise CharacterisationError(f"{tag}: {name} came out as {value:.4g}")
    return values


def split_admittance(values, omega, closed):
    """Admittance of both branches at omega, the switch closed or open."""
    fixed = 1 / (values["r_x"] + 1 / (1j * omega * values["c_fix"]))
    bottom = (1 / values["r_on"] if closed else 0.0) + 1j * omega * values["c_open"]
    return fixed + 1 / (1 / (1j * omega * values["c_switched"]) + 1 / bottom)


def pole_operating_points(work, tag, cell_name, vdd, vbp_by_code):
    codes = (0, trim.RESET_CODE, trim.CODES - 1)
    steps = []
    for code in codes:
        steps += [f"alter vbias dc = {vbp_by_code[code]}", "op",
                  f"write {tag}_op_{code}.raw v(oip) v(oin) v(oqp) v(oqn)"]
    lines = [f"vsupply vdd 0 dc {vdd}", f"vbias vbp 0 dc {vbp_by_code[trim.RESET_CODE]}"]
    lines += [f"vinput_{pin} in{pin} 0 dc {INPUT_CM}" for pin in ("ip", "in", "qp", "qn")]
    body = "\n".join(lines) + "\n" + pole_instance(cell_name, wired=True) + "\n"
    body += ".control\n" + "\n".join(steps) + "\n.endc"
    run(work, f"{tag}_op", body, f"{tag}_op_{codes[-1]}.raw")
    levels = {}
    for code in codes:
        data = rawfile.read(work / f"{tag}_op_{code}.raw")
        values = [data.vector(f"v({node})")[0].real for node in ("oip", "oin", "oqp", "oqn")]
        if np.ptp(values) > 0.01:
            raise CharacterisationError(f"{tag} nodes differ at code {code}: {values}")
        levels[code] = float(np.mean(values))
    return levels


def node_admittances(work, tag, cell_name, gate, vdd, vbp, node_dc, split, name=None):
    """Admittances of the I+ node at f_p with every other pin held, and the
    model's capacitances that they give."""
    pole_hz = POLES[tag][1]
    name = name or tag
    steps = ["op"]
    runs = [("node", f"vnode_ip", f"i(vnode_ip) v(xdut.{gate})"),
            ("opposite", "vnode_in", "i(vnode_ip)"),
            ("cross", "vcross_ip", "i(vnode_ip) i(vcross_ip)"),
            ("input", "vinput_ip", f"i(vinput_ip) i(vnode_ip) v(xdut.{gate})")]
    for run_name, source, saved in runs:
        steps += [f"alter {source} ac = 1", f"ac lin 1 {pole_hz} {pole_hz}",
                  f"write {name}_ac_{run_name}.raw {saved}", f"alter {source} ac = 0"]
    body = pole_sources(vdd, vbp, node_dc) + "\n" + pole_instance(cell_name)
    body += "\n.control\n" + "\n".join(steps) + "\n.endc"
    run(work, f"{name}_ac", body, f"{name}_ac_input.raw")
    ac = {run_name: rawfile.read(work / f"{name}_ac_{run_name}.raw") for run_name, _, _ in runs}
    omega = 2 * np.pi * pole_hz

    # the split branches are elements of the model, so the rest of the node
    # is what the measured admittance holds beyond them
    found = {"y_node": -ac["node"].vector("i(vnode_ip)")[0]
                       - split_admittance(split, omega, closed=True),
             "gate_from_node": ac["node"].vector(f"v(xdut.{gate})")[0],
             "y_opposite": ac["opposite"].vector("i(vnode_ip)")[0],
             "drawn_im": -ac["cross"].vector("i(vnode_ip)")[0],
             "y_cross": -ac["cross"].vector("i(vcross_ip)")[0]}
    i_input = -ac["input"].vector("i(vinput_ip)")[0]
    node_from_input = ac["input"].vector("i(vnode_ip)")[0]
    gate_from_input = ac["input"].vector(f"v(xdut.{gate})")[0]
    network = input_network(i_input, gate_from_input, omega)
    gate_from_node = found["gate_from_node"]
    c_gate_drain = (gate_from_node * (network["g_bias"] + 1j * omega
                    * (network["c_input"] + network["c_gate_total"])) / (1j * omega)).real
    c_pair = found["y_opposite"].imag / omega
    found.update({
        "network": network, "c_gate_drain": c_gate_drain, "c_pair": c_pair,
        # M_IN's drain charge follows its gate (Cdg beyond Cgd), which the DC
        # curve misses: 0.12 pF in pole 1 and 0.18 pF in pole 2 at tt
        "c_forward": (node_from_input / gate_from_input).imag / omega - c_gate_drain,
        "c_node": (found["y_node"].imag - omega * c_pair
                   - (1j * omega * c_gate_drain * (1 - gate_from_node)).imag) / omega,
        "c_cross": max(0.0, found["y_cross"].imag / omega),
        "c_excess": -found["drawn_im"].imag / omega})
    return found


def characterise_pole(work, tag, vdd, vt, vbp_by_code, input_window):
    cell_name, pole_hz = POLES[tag]
    cell = netlist.read_cell(cell_name)
    node, opposite, cross = NODES["ip"]
    groups = {
        "re": devices(cell, "nmos", node, (node, "vss")),
        "neg": devices(cell, "nmos", opposite, (node, "vss")),
        "im": devices(cell, "nmos", cross, (node, "vss")),
    }
    groups["in"], gate = input_devices(cell, node)
    probes = {name: [device.probe("xdut") for device in found] for name, found in groups.items()}

    levels = pole_operating_points(work, tag, cell_name, vdd, vbp_by_code)
    low, reset, high = levels[0], levels[trim.RESET_CODE], levels[trim.CODES - 1]
    vbp_reset = vbp_by_code[trim.RESET_CODE]

    # DC grids: node devices against drain and gate, M_IN against vbp and drain
    load_centre = 0.5 * (low + high)
    load_scale = 0.5 * (high - low) + LOAD_MARGIN
    gate_sweep = sweep_values(load_centre - load_scale - 0.01, load_centre + load_scale + 0.01, 0.01)
    drain_sweep = sweep_values(max(0.05, load_centre - load_scale - LOAD_YMAX - 0.01),
                               load_centre + load_scale + LOAD_YMAX + 0.01, 0.01)
    in_centre, in_scale = input_window
    bias_sweep = sweep_values(vdd - in_centre - in_scale - 0.005,
                              vdd - in_centre + in_scale + 0.005, 0.005)
    node_sweep = sweep_values(max(0.05, reset - INPUT_YMAX - 0.01), reset + INPUT_YMAX + 0.01, 0.02)
    every = [probe for found in probes.values() for probe in found]
    lines = [f"save v({node}) v({opposite}) v(vbp) i(vnode_ip) {' '.join(every)}",
             f"dc vnode_ip {' '.join(map(str, drain_sweep))} vnode_in {' '.join(map(str, gate_sweep))}"]
    for name in ("re", "neg", "im", "in"):
        lines += summed(f"i_{name}", probes[name])
    lines += [f"let i_port = i(vnode_ip)",
              f"write {tag}_loads.raw v({node}) v({opposite}) i_re i_neg i_im i_in i_port",
              f"dc vnode_ip {' '.join(map(str, node_sweep))} vbias {' '.join(map(str, bias_sweep))}"]
    lines += summed("i_in", probes["in"])
    lines += [f"write {tag}_input.raw v({node}) v(vbp) i_in"]
    body = pole_sources(vdd, vbp_reset, reset, forced_gate=True) + "\n" + pole_instance(cell_name)
    body += "\n.control\n" + "\n".join(lines) + "\n.endc"
    run(work, f"{tag}_curves", body, f"{tag}_input.raw")

    data = rawfile.read(work / f"{tag}_loads.raw")
    v_drain = data.vector(f"v({node})").real
    v_gate = data.vector(f"v({opposite})").real
    currents = {name: data.vector(f"i_{name}").real for name in ("re", "neg", "im", "in")}
    port = data.vector("i_port").real
    missing = currents["in"] - currents["re"] - currents["neg"] - currents["im"] - port
    if np.max(np.abs(missing)) > 1e-3 * np.max(np.abs(currents["in"])):
        raise CharacterisationError(
            f"{tag}: node current not accounted for by M_IN, M_RE, M_NEG and M_IM "
            f"({np.max(np.abs(missing)) * 1e9:.1f} nA)")
    factor = model.drain_factor(v_drain, vt)
    fits = {}
    keep = v_drain >= DRAIN_FLOOR
    fits["re"], _ = model.fit_curve(v_drain, None, currents["re"], load_centre, load_scale,
                                    two_d=False, factor=factor, name=f"{tag} M_RE", keep=keep)
    for name in ("neg", "im"):
        fits[name], _ = model.fit_curve(v_gate, v_drain - v_gate, currents[name], load_centre,
                                        load_scale, ymax=LOAD_YMAX, factor=factor,
                                        name=f"{tag} M_{name.upper()}", keep=keep)
    data = rawfile.read(work / f"{tag}_input.raw")
    v_node = data.vector(f"v({node})").real
    vsg = vdd - data.vector("v(vbp)").real
    vsd = vdd - v_node
    fits["in"], _ = model.fit_curve(vsg, vsd, data.vector("i_in").real, in_centre, in_scale,
                                    reference=vdd - reset, ymax=INPUT_YMAX,
                                    factor=model.drain_factor(vsd, vt), name=f"{tag} M_IN")

    # admittances at f_p, at the reset code
    split = split_branches(work, tag, cell, node, vdd, pole_hz)
    admittances = node_admittances(work, tag, cell_name, gate, vdd, vbp_reset, reset, split)
    omega = 2 * np.pi * pole_hz
    y_node, gate_from_node = admittances["y_node"], admittances["gate_from_node"]
    y_opposite, drawn_im = admittances["y_opposite"], admittances["drawn_im"]
    y_cross, network = admittances["y_cross"], admittances["network"]
    c_gate_drain, c_pair = admittances["c_gate_drain"], admittances["c_pair"]
    c_forward, c_node = admittances["c_forward"], admittances["c_node"]

    # slopes of the fitted curves at the reset operating point
    step = 1e-4
    def load_sum(v):
        return (fits["re"].current(v) * model.drain_factor(v, vt)
                + fits["neg"].current(reset, v - reset) * model.drain_factor(v, vt)
                + fits["im"].current(reset, v - reset) * model.drain_factor(v, vt)
                - fits["in"].current(vdd - vbp_reset, vdd - v) * model.drain_factor(vdd - v, vt))
    g_self = (load_sum(reset + step) - load_sum(reset - step)) / (2 * step)
    def gate_slope(curve):
        return ((curve.current(reset + step, -step) - curve.current(reset - step, step))
                / (2 * step) * model.drain_factor(reset, vt))
    gm_in = ((fits["in"].current(vdd - vbp_reset + step, vdd - reset)
              - fits["in"].current(vdd - vbp_reset - step, vdd - reset))
             / (2 * step) * model.drain_factor(vdd - reset, vt))
    g_self += gm_in * gate_from_node.real
    checks = {"g_self": (g_self, y_node.real),
              "gm_neg": (gate_slope(fits["neg"]), -y_opposite.real),
              "gm_im": (gate_slope(fits["im"]), drawn_im.real)}
    report = {f"{tag}_node_v": reset, f"{tag}_c_node_pf": c_node * 1e12}
    report.update(offset_sensitivities(tag, fits, reset, vdd - vbp_reset, vdd - reset))
    report.update({f"{tag}_{name}": value for name, value in split.items()})
    report.update(mode_check(work, tag, cell_name, vdd, vbp_reset, reset, split))
    for name, (fitted, measured) in checks.items():
        report[f"{tag}_{name}_us"] = measured * 1e6
        error = fitted / measured - 1
        report[f"{tag}_{name}_fit_error"] = error
        if abs(error) > SLOPE_TOLERANCE:
            raise CharacterisationError(
                f"{tag}: {name} of the fitted curves is {fitted * 1e6:.2f} uS against "
                f"{measured * 1e6:.2f} uS at {pole_hz / 1e6:.3f} MHz")

    parameters = {"load_centre": load_centre, "load_scale": load_scale, "load_ymax": LOAD_YMAX}
    parameters.update(fits["re"].parameters("re", two_d=False, window=False))
    parameters.update(fits["neg"].parameters("neg", window=False))
    parameters.update(fits["im"].parameters("im", window=False))
    parameters.update(fits["in"].parameters("in"))
    parameters.update(split)
    parameters.update(capacitance_slopes(work, tag, cell_name, gate, vdd, vbp_by_code, levels,
                                         split, admittances))
    parameters.update({
        "c_node": c_node, "c_pair": c_pair, "c_cross": max(0.0, y_cross.imag / omega),
        "c_excess": -drawn_im.imag / omega, "c_input": network["c_input"],
        "c_gate": network["c_gate_total"] - c_gate_drain, "c_gate_drain": c_gate_drain,
        "c_forward": c_forward,
        "c_plate": max(0.0, network["c_plate"]), "r_bias": 1 / network["g_bias"],
    })
    # The schematic pole 2 has no wiring under its coupling MIM, so its
    # plate reads a few aF either side of zero, which the model's range refuses.
    for name in ("c_node", "c_input", "c_gate", "r_bias"):
        if not parameters[name] > 0:
            raise CharacterisationError(f"{tag}: {name} came out as {parameters[name]:.4g}")
    return parameters, report


def capacitance_slopes(work, tag, cell_name, gate, vdd, vbp_by_code, levels, split, reset):
    """Change of the node, coupling and M_IN gate capacitances per volt of
    their controlling gate, from the end codes and the reset code. The gate
    capacitances of the node devices and of M_IN follow their current, and
    held at the reset code's values they left the model's f0 1.5 % low and
    its gain 0.6 dB low at code 0."""
    node_levels, source_gates, readings = [], [], []
    for code in (0, trim.CODES - 1):
        node_levels.append(levels[code])
        source_gates.append(vdd - vbp_by_code[code])
        readings.append(node_admittances(work, tag, cell_name, gate, vdd, vbp_by_code[code],
                                         levels[code], split, name=f"{tag}_code{code}"))
    node_levels.insert(1, levels[trim.RESET_CODE])
    source_gates.insert(1, vdd - vbp_by_code[trim.RESET_CODE])
    readings.insert(1, reset)

    def slope(controls, name, part=None):
        values = [reading[name] if part is None else reading[name][part] for reading in readings]
        return float(np.polyfit(controls, values, 1)[0])

    return {"node_reference": levels[trim.RESET_CODE],
            "gate_reference": vdd - vbp_by_code[trim.RESET_CODE],
            "c_node_slope": slope(node_levels, "c_node"),
            "c_pair_slope": slope(node_levels, "c_pair"),
            "c_cross_slope": slope(node_levels, "c_cross"),
            "c_excess_slope": slope(node_levels, "c_excess"),
            "c_gate_slope": slope(source_gates, "network", "c_gate_total"),
            "c_forward_slope": slope(source_gates, "c_forward")}


def offset_sensitivities(tag, fits, node, source_gate, source_drain):
    """Relative change of each node device's gm for a threshold offset of
    that device in the model (1/V), at the operating point."""
    step = 1e-4
    controls = {
        "re": lambda v, offset: fits["re"].current(v - offset),
        "neg": lambda v, offset: fits["neg"].current(v - offset, node - v),
        "im": lambda v, offset: fits["im"].current(v - offset, node - v),
        "in": lambda v, offset: fits["in"].current(v - offset, source_drain),
    }
    found = {}
    for group, current in controls.items():
        centre = source_gate if group == "in" else node
        def gm(offset):
            return (current(centre + step, offset) - current(centre - step, offset)) / (2 * step)
        found[f"{tag}_gm_offset_{group}"] = (gm(-step) - gm(step)) / (2 * step * gm(0.0))
    return found


def mode_check(work, tag, cell_name, vdd, vbp, node_dc, split):
    """Node admittance of the transistors in each mode at that mode's f_p,
    the wide f_p twice the narrow, against the change that the model's split
    branches give. The rest of the node is the same element in both modes in
    the model, so what the branches miss shows up here."""
    pole_hz = POLES[tag][1]
    steps = ["alter vnode_ip ac = 1"]
    for mode, level, freq in (("narrow", 0, pole_hz), ("wide", vdd, 2 * pole_hz)):
        steps += [f"alter vwide dc = {level}", f"ac lin 1 {freq} {freq}",
                  f"write {tag}_mode_{mode}.raw i(vnode_ip)"]
    body = (pole_sources(vdd, vbp, node_dc) + "\nvwide wide 0 dc 0\n"
            + pole_instance(cell_name, wide="wide"))
    body += "\n.control\n" + "\n".join(steps) + "\n.endc"
    run(work, f"{tag}_mode", body, f"{tag}_mode_wide.raw")
    omega = 2 * np.pi * pole_hz
    measured = {mode: -rawfile.read(work / f"{tag}_mode_{mode}.raw").vector("i(vnode_ip)")[0]
                for mode in ("narrow", "wide")}
    change = measured["wide"] - measured["narrow"]
    branches = (split_admittance(split, 2 * omega, closed=False)
                - split_admittance(split, omega, closed=True))
    return {f"{tag}_mode_g_transistors_us": change.real * 1e6,
            f"{tag}_mode_g_branches_us": branches.real * 1e6,
            f"{tag}_mode_c_transistors_pf": (measured["wide"].imag / (2 * omega)
                                             - measured["narrow"].imag / omega) * 1e12,
            f"{tag}_mode_c_branches_pf": ((split_admittance(split, 2 * omega, closed=False).imag
                                           / (2 * omega))
                                          - split_admittance(split, omega, closed=True).imag
                                          / omega) * 1e12}


def input_network(current, gate, omega):
    """Coupling MIM, gate capacitance, bias conductance and bottom plate
    from the current into the input pin and the gate voltage, both per volt
    at the pin, with everything else held."""
    charge = current / (1j * omega)
    c_input = -charge.imag / gate.imag
    inverse = 1 / gate
    return {"c_input": c_input,
            "c_plate": charge.real - c_input * (1 - gate.real),
            "c_gate_total": c_input * (inverse.real - 1),
            "g_bias": -omega * c_input * inverse.imag}


# ============================================================================
# Buffer
# ============================================================================

def characterise_buffer(work, vdd, vt, vbn, node_dc):
    cell = netlist.read_cell("lowifpole_buffer")
    followers = [device for device in cell.devices
                 if netlist.MOS_MODELS.get(device.model) == "nmos"
                 and sorted(device.nets[0:3:2]) == ["outip", "vdd"]]
    gates = {device.nets[1] for device in followers}
    if len(gates) != 1:
        raise CharacterisationError(f"buffer: follower of outip has gates {sorted(gates)}")
    gate = gates.pop()
    sinks = devices(cell, "nmos", "vbn_buf", ("outip", "vss"))
    every = [device.probe("xdut") for device in cell.devices
             if netlist.MOS_MODELS.get(device.model) == "nmos"
             and "vdd" in device.nets[0:3:2]]
    probes_follower = [device.probe("xdut") for device in followers]
    probes_sink = [device.probe("xdut") for device in sinks]
    instance = ("vpd pd 0 dc 0\n"
                "xdut ip in qp qn outip outin outqp outqn vbn_buf pd vdd 0 lowifpole_buffer")
    inputs = "\n".join(f"vinput_{pin} {pin} 0 dc {node_dc} ac 0" for pin in ("ip", "in", "qp", "qn"))

    # operating point, outputs free
    body = f"""vsupply vdd 0 dc {vdd}
vbias vbn_buf 0 dc {vbn}
{inputs}
{instance}
.control
save v(vdd) v(outip) v(xdut.{gate}) i(vsupply) {' '.join(every)}
op
{chr(10).join(summed('i_followers', every))}
write buffer_op.raw v(outip) v(xdut.{gate}) i(vsupply) i_followers
.endc"""
    run(work, "buffer_op", body, "buffer_op.raw")
    data = rawfile.read(work / "buffer_op.raw")
    v_out = data.vector("v(outip)")[0].real
    v_gate = data.vector(f"v(xdut.{gate})")[0].real
    divider = -data.vector("i(vsupply)")[0].real - data.vector("i_followers")[0].real
    if not divider > 0:
        raise CharacterisationError("buffer: no divider current left over")

    # follower against gate and source, sink against vbn_buf and drain
    out_sweep = sweep_values(v_out - BUFFER_YMAX - 0.01, v_out + BUFFER_YMAX + 0.01, 0.02)
    gate_span = 1.4 * BUFFER_YMAX + FOLLOWER_SCALE + 0.02
    gate_sweep = sweep_values(v_gate - gate_span, v_gate + gate_span, 0.01)
    vbn_sweep = sweep_values(vbn - SINK_SCALE - 0.005, vbn + SINK_SCALE + 0.005, 0.005)
    lines = [f"save v(outip) v(xdut.{gate}) v(vbn_buf) {' '.join(probes_follower + probes_sink)}",
             f"dc voutput {' '.join(map(str, out_sweep))} vgate {' '.join(map(str, gate_sweep))}"]
    lines += summed("i_follower", probes_follower)
    lines += [f"write buffer_follower.raw v(outip) v(xdut.{gate}) i_follower",
              f"dc voutput {' '.join(map(str, out_sweep))} vbias {' '.join(map(str, vbn_sweep))}"]
    lines += summed("i_sink", probes_sink)
    lines += ["write buffer_sink.raw v(outip) v(vbn_buf) i_sink"]
    body = f"""vsupply vdd 0 dc {vdd}
vbias vbn_buf 0 dc {vbn}
{inputs}
voutput outip 0 dc {v_out}
vgate xdut.{gate} 0 dc {v_gate}
{instance}
.control
{chr(10).join(lines)}
.endc"""
    run(work, "buffer_curves", body, "buffer_sink.raw")
    data = rawfile.read(work / "buffer_follower.raw")
    source = data.vector("v(outip)").real
    gate_voltage = data.vector(f"v(xdut.{gate})").real
    follower, body_factor = fit_follower(gate_voltage, source, data.vector("i_follower").real,
                                  v_gate, v_out, model.drain_factor(vdd - source, vt))
    data = rawfile.read(work / "buffer_sink.raw")
    drain = data.vector("v(outip)").real
    sink, _ = model.fit_curve(data.vector("v(vbn_buf)").real, drain, data.vector("i_sink").real,
                              vbn, SINK_SCALE, reference=v_out, ymax=BUFFER_YMAX,
                              factor=model.drain_factor(drain, vt), name="sink")

    # gate network and output at 2 MHz, output held
    body = f"""vsupply vdd 0 dc {vdd}
vbias vbn_buf 0 dc {vbn}
{inputs}
voutput outip 0 dc {v_out} ac 0
{instance}
.control
op
alter vinput_ip ac = 1
ac lin 1 {BUFFER_HZ} {BUFFER_HZ}
write buffer_ac_input.raw i(vinput_ip) v(xdut.{gate})
alter vinput_ip ac = 0
alter voutput ac = 1
ac lin 1 {BUFFER_HZ} {BUFFER_HZ}
write buffer_ac_output.raw i(voutput) v(xdut.{gate})
.endc"""
    run(work, "buffer_ac", body, "buffer_ac_output.raw")
    omega = 2 * np.pi * BUFFER_HZ
    data = rawfile.read(work / "buffer_ac_input.raw")
    network = input_network(-data.vector("i(vinput_ip)")[0],
                            data.vector(f"v(xdut.{gate})")[0], omega)
    data = rawfile.read(work / "buffer_ac_output.raw")
    y_out = -data.vector("i(voutput)")[0]
    gate_from_out = data.vector(f"v(xdut.{gate})")[0]
    c_gate_source = (gate_from_out * (network["g_bias"] + 1j * omega
                     * (network["c_input"] + network["c_gate_total"])) / (1j * omega)).real
    c_output = (y_out.imag - (1j * omega * c_gate_source * (1 - gate_from_out)).imag) / omega

    r_total = vdd / divider
    r_bottom = r_total * v_gate / vdd
    r_top = r_total - r_bottom
    r_gate = 1 / network["g_bias"] - r_top * r_bottom / r_total
    parameters = {}
    parameters.update(follower.parameters("follower"))
    parameters["follower_body"] = body_factor
    parameters.update(sink.parameters("sink"))
    parameters.update({
        "r_top": r_top, "r_bottom": r_bottom, "r_gate": r_gate,
        "c_input": network["c_input"], "c_plate": network["c_plate"],
        "c_gate": network["c_gate_total"] - c_gate_source, "c_gate_source": c_gate_source,
        "c_output": c_output,
    })
    for name in ("r_gate", "c_input", "c_gate", "c_output"):
        if not parameters[name] > 0:
            raise CharacterisationError(f"buffer: {name} came out as {parameters[name]:.4g}")
    report = {"buffer_output_v": v_out, "buffer_gate_v": v_gate}
    return parameters, report


def fit_follower(gate, source, current, gate_dc, source_dc, factor):
    """Follower curve against v_gate - k v_source, with the k of the best
    fit, so that the body effect does not load the polynomial in y."""
    best = None
    for body in np.arange(1.0, 1.41, 0.02):
        try:
            curve, error = model.fit_curve(gate - body * source, source, current,
                                           gate_dc - body * source_dc, FOLLOWER_SCALE,
                                           reference=source_dc, ymax=BUFFER_YMAX,
                                           factor=factor, tolerance=1.0, name="follower")
        except model.FitError:
            continue
        if best is None or error < best[1]:
            best = (curve, error, body)
    if best is None or best[1] > 0.005:
        raise CharacterisationError("follower: no fit within 0.5 %")
    return best[0], float(best[2])


# ============================================================================
# Whole model
# ============================================================================

def characterise(work):
    """Parameters of the four model cards at the corner of the header."""
    work = pathlib.Path(work)
    vdd = runner.supply()
    vt = model.thermal_voltage(temperature())
    parameters = {}
    bias, points, report, input_window = characterise_bias(work, vdd, vt)
    parameters["bias"] = bias
    for tag in POLES:
        parameters[tag], pole_report = characterise_pole(work, tag, vdd, vt, points["vbp"],
                                                         input_window)
        report.update(pole_report)
    parameters["buffer"], buffer_report = characterise_buffer(
        work, vdd, vt, points["vbn"][trim.RESET_CODE], report["pole2_node_v"])
    report.update(buffer_report)
    return parameters, report


# ============================================================================
# Mismatch
# ============================================================================

def node_devices(cell):
    """Devices of each group at each node, as sample_currents sums them."""
    found = {}
    for pin, (node, opposite, cross) in NODES.items():
        found[pin] = {"re": devices(cell, "nmos", node, (node, "vss")),
                      "neg": devices(cell, "nmos", opposite, (node, "vss")),
                      "im": devices(cell, "nmos", cross, (node, "vss")),
                      "in": input_devices(cell, node)[0]}
    return found


def pole_sample(work, tag, vdd, vbp, node_dc):
    """Conductances and capacitance of all four nodes of one mismatch
    sample, and the DC current and gm of each node device, nodes held at
    the nominal operating point."""
    cell_name, pole_hz = POLES[tag]
    pins = list(NODES)
    found = node_devices(netlist.read_cell(cell_name))
    probes = {(pin, group, quantity): [device.probe("xdut").replace("[ids]", f"[{quantity}]")
                                       for device in group_devices]
              for pin, groups in found.items() for group, group_devices in groups.items()
              for quantity in ("ids", "gm")}
    every = sorted({probe for found_probes in probes.values() for probe in found_probes})
    saved = " ".join(f"i(vnode_{pin})" for pin in pins)
    steps = [f"save {saved} {' '.join(every)}", "op"]
    names = []
    for (pin, group, quantity), found_probes in probes.items():
        name = f"{quantity}_{group}_{pin}"
        steps += summed(name, found_probes)
        names.append(name)
    steps.append(f"write {tag}_sample_op.raw {' '.join(names)}")
    drives = [f"vnode_{pin}" for pin in pins] + [f"vcross_{pin}" for pin in pins]
    drives += [f"vinput_{pin}" for pin in pins]
    for source in drives:
        steps += [f"alter {source} ac = 1", f"ac lin 1 {pole_hz} {pole_hz}",
                  f"write {tag}_sample_{source}.raw {saved}", f"alter {source} ac = 0"]
    body = pole_sources(vdd, vbp, node_dc) + "\n" + pole_instance(cell_name)
    body += "\n.control\n" + "\n".join(steps) + "\n.endc"
    run(work, f"{tag}_sample", body, f"{tag}_sample_{drives[-1]}.raw")
    omega = 2 * np.pi * pole_hz
    values = {group: [] for group in model.MISMATCH_GROUPS}
    for pin, (node, opposite, cross) in NODES.items():
        def current(source):
            data = rawfile.read(work / f"{tag}_sample_{source}.raw")
            return data.vector(f"i(vnode_{pin})")[0]
        y_node = -current(f"vnode_{pin}")
        values["re"].append(y_node.real)
        values["c"].append(y_node.imag / omega)
        values["neg"].append(-current(f"vnode_{opposite[1:]}").real)
        values["im"].append(-current(f"vcross_{pin}").real)
        values["in"].append(abs(current(f"vinput_{pin}")))
    data = rawfile.read(work / f"{tag}_sample_op.raw")
    devices_dc = {name: abs(data.vector(name)[0].real) for name in names}
    return values, devices_dc


def mismatch_sigmas(work, corner, samples):
    """Relative sigma of each node's conductances, gm_IM, input gain and
    capacitance over fixed-seed mismatch samples of the poles, and the
    sigma of each node device's threshold offset, its DC current error over
    its gm at the held operating point."""
    with runner.corner_environment(corner, runner.corner_header(corner), work):
        vdd = runner.supply()
        vt = model.thermal_voltage(temperature())
        _, points, _, _ = characterise_bias(work, vdd, vt)
        vbp = points["vbp"][trim.RESET_CODE]
        levels = {tag: pole_operating_points(work, tag, POLES[tag][0], vdd, points["vbp"])
                  for tag in POLES}
        nominal = {tag: pole_sample(work, tag, vdd, vbp, levels[tag][trim.RESET_CODE])[1]
                   for tag in POLES}
        _, report = characterise(work)
    readings = {tag: {group: [] for group in model.MISMATCH_GROUPS + model.OFFSET_GROUPS}
                for tag in POLES}
    for seed in range(1, samples + 1):
        with runner.corner_environment(corner, runner.corner_header(corner, seed), work):
            for tag in POLES:
                sample, devices_dc = pole_sample(work, tag, vdd, vbp,
                                                 levels[tag][trim.RESET_CODE])
                for group, values in sample.items():
                    readings[tag][group] += values
                for group in ("in", "re", "neg", "im"):
                    for pin in NODES:
                        error = (devices_dc[f"ids_{group}_{pin}"]
                                 - nominal[tag][f"ids_{group}_{pin}"])
                        readings[tag][f"vt_{group}"].append(
                            -error / nominal[tag][f"gm_{group}_{pin}"])
    # The model's offsets move each gm along its fitted curve, so the relative
    # groups keep only the spread that the offsets leave unexplained. Counted
    # twice, they widened the model's irr sigma by a fifth at tt.
    sigmas = {}
    for tag, groups in readings.items():
        offsets = {group: float(np.sqrt(np.mean(np.square(groups[group]))))
                   for group in model.OFFSET_GROUPS}
        sigmas[tag] = {}
        for group in model.MISMATCH_GROUPS:
            total = float(np.std(groups[group]) / np.mean(groups[group]))
            explained = 0.0
            if f"vt_{group}" in offsets:
                explained = report[f"{tag}_gm_offset_{group}"] * offsets[f"vt_{group}"]
            sigmas[tag][group] = float(np.sqrt(max(0.0, total ** 2 - explained ** 2)))
        sigmas[tag].update(offsets)
    return sigmas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of the locked limits")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--mismatch", type=int, metavar="SAMPLES",
                        help="write mismatch sigmas from this many seeds instead")
    args = parser.parse_args(argv)
    try:
        work = runner.ROOT / "build" / "characterise" / args.corner
        work.mkdir(parents=True, exist_ok=True)
        runner.write_spiceinit(work)
        if args.mismatch:
            command = (f"python3 -m lowifpole.characterise --corner {args.corner} "
                       f"--mismatch {args.mismatch} --out {args.out}")
            sigmas = mismatch_sigmas(work, args.corner, args.mismatch)
            pathlib.Path(args.out).write_text(model.sigma_text(sigmas, args.corner, command))
            report = {f"{tag}_{group}": value for tag, groups in sigmas.items()
                      for group, value in groups.items()}
        else:
            header = runner.corner_header(args.corner)
            with runner.corner_environment(args.corner, header, work):
                parameters, report = characterise(work)
            command = f"python3 -m lowifpole.characterise --corner {args.corner} --out {args.out}"
            text = model.parameter_text(parameters,
                                        f"lowifpole model cards, corner {args.corner}", command)
            pathlib.Path(args.out).write_text(text)
    except (CharacterisationError, model.ModelError, netlist.NetlistError,
            runner.SimulationError, rawfile.RawError, OSError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
