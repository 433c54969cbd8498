# ----------------------------------------------------------------------------
# runner.py : ngspice decks and runs for the benches
# ----------------------------------------------------------------------------

import contextlib
import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAF_CELLS = ["lowifpole_bias", "lowifpole_inject", "lowifpole_pole1", "lowifpole_pole2",
              "lowifpole_detector", "lowifpole_buffer"]

# drawn cells, simulated from their extraction as in the sign-off
EXTRACTED = {"lowifpole_pole2": ROOT / "build" / "extracted" / "lowifpole_pole2.spice"}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
NGSPICE_TIMEOUT_S = 1800


class SimulationError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SimulationError(f"kit not found: {path}")
    return path


def model_lib(name):
    return str(kit() / "libs.tech" / "ngspice" / "models" / name)


def write_spiceinit(folder, extra=()):
    """OSDI device models, and any compiled model in extra; the header that
    signoff writes loads none."""
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    lines += [f"osdi '{path}'" for path in extra]
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# ============================================================================
# Header and netlist
# ============================================================================

def typical_header(temp=27, vdd=1.2):
    """Header of the tt corner, used outside signoff (make, tools)."""
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ")]
    lines = ["* tt"] + [f".lib {model_lib(f)} {s}" for f, s in libs]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


LIMITS = ROOT / "signoff" / "lowifpole.limits.toml"


def corner_header(name, seed=None):
    """Header of a corner of the locked limits, written as signoff writes
    its own, for runs outside signoff; with a seed, one mismatch sample."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name} in {LIMITS.name}")
    corner = corners[name]
    process = corner["process"]
    passive = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    libs = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
            ("cornerRES.lib", f"res_{passive['res']}"), ("cornerCAP.lib", f"cap_{passive['cap']}"),
            ("cornerHBT.lib", f"hbt_{passive['hbt']}"), ("cornerDIO.lib", f"dio_{process}")]
    if seed is not None:
        libs = [(f, s + "_mismatch" if f[6:9] in ("MOS", "RES", "CAP") else s) for f, s in libs]
    lines = [f"* {name}"] + [f".lib {model_lib(f)} {s}" for f, s in libs]
    lines += [f".include {model_lib('sg13g2_bondpad.lib')}", f".option seed={seed or 1}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n", corner


@contextlib.contextmanager
def corner_environment(name, header, folder):
    """Environment of a command bench at one corner, outside signoff."""
    text, corner = header
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(text)
    values = {"SIGNOFF_HEADER": str(path), "SIGNOFF_CORNER": name,
              "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"])}
    saved = {key: os.environ.get(key) for key in values}
    os.environ.update(values)
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def cell_netlist(cell):
    extracted = EXTRACTED.get(cell)
    if extracted is None:
        return ROOT / "ip" / (cell + ".sp")
    if not extracted.is_file():
        raise SimulationError(f"no extracted netlist of {cell}: run make extract")
    return extracted


def netlist_lines():
    """Cells for the deck: signoff's netlist when it runs us, else ip/ and
    the extracted drawn cells."""
    lines = []
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        lines.append(f".include {path}")
    else:
        for cell in LEAF_CELLS:
            lines.append(f".include {cell_netlist(cell)}")
    lines.append(f".include {ROOT / 'ip' / 'lowifpole.sp'}")
    return lines


def header_lines():
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        if not os.path.isfile(path):
            raise SimulationError(f"SIGNOFF_HEADER names no file: {path}")
        return [f".include {path}"]
    return [typical_header()]


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def work_dir(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = pathlib.Path(folder)
    else:
        path = ROOT / "build" / "runs" / name
    path.mkdir(parents=True, exist_ok=True)
    write_spiceinit(path)
    return path


# ============================================================================
# Run
# ============================================================================

def run_ngspice(deck_path, raw_path, work, timeout=NGSPICE_TIMEOUT_S):
    """Batch run of a deck that writes raw_path itself; a non-zero exit, an
    error line or no raw file fails."""
    deck_path = pathlib.Path(deck_path)
    raw_path = pathlib.Path(raw_path)
    if raw_path.exists():
        raw_path.unlink()
    log_path = deck_path.with_suffix(".log")
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    try:
        proc = subprocess.run(
            ["ngspice", "-b", str(deck_path)],
            cwd=work, env=env, capture_output=True, text=True,
            timeout=timeout)
    except FileNotFoundError as err:
        raise SimulationError("ngspice is not on PATH") from err
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"ngspice timed out on {deck_path.name}") from err
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line
           or "no convergence" in line.lower()
           or "could not find" in line.lower()]
    if proc.returncode != 0 or bad:
        tail = "\n".join((bad or log.splitlines())[-8:])
        raise SimulationError(f"ngspice failed on {deck_path.name}:\n{tail}")
    if not raw_path.is_file() or raw_path.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no raw file for {deck_path.name}")
    return log


def print_figures(figures):
    """Figures as "name = number", the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
