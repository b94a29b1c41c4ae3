import os
import re
import subprocess
from pathlib import Path

from lenif.measure import MeasureError

ERROR = re.compile(
    r"^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|icarus shim failed|no such command|unable to open|undefined parameter|"
    r"can't find|cannot find|could not find|not found",
    re.I | re.M)
SEED_OPTION = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.I | re.M)


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def spiceinit():
    lines = []
    inherited = os.environ.get("SPICE_USERINIT_DIR")
    if inherited and Path(inherited, ".spiceinit").is_file():
        lines = Path(inherited, ".spiceinit").read_text().splitlines()
    else:
        lines = ["set ngbehavior=hsa", "set ng_nomodcheck"]
    lines = [line for line in lines if "num_threads" not in line]
    return "\n".join(["set num_threads=1", *lines]) + "\n"


def settings_from_environment(root):
    """What a command bench gets from signoff: the corner's header, the cells and its folder."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    header = (root / os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = (root / os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    return {
        "root": root,
        "header": header,
        "header_text": header.read_text(),
        "netlist": netlist,
        "folder": (root / os.environ["SIGNOFF_DIR"]).resolve(),
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "vdd": vdd,
    }


def seed_line(settings):
    """A seed option unless the header already sets one."""
    if settings["seed"] and not SEED_OPTION.search(settings["header_text"]):
        return f".option seed={settings['seed']}"
    return ""


def deck_fields(settings):
    """Template fields that every deck of a command bench takes from its corner."""
    return {
        "corner": settings["corner"],
        "header": settings["header"],
        "netlist": settings["netlist"],
        "root": settings["root"],
        "seed": seed_line(settings),
        "vdd": f"{settings['vdd']:g}",
    }


def run(folder, name, text, errors=log_errors):
    """Run one deck in its own folder on one thread; the log's text, or why it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        code = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, env=environment).returncode
    log_text = log_path.read_text(errors="replace")
    found = errors(log_text)
    if code != 0 or found:
        first = found[0] if found else f"exit code {code}"
        raise MeasureError(f"ngspice failed on {name} ({first[:160]}); see {log_path}")
    return log_text
