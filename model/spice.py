"""ngspice runs of the deck templates in benches/model, inside the signoff run folder."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def mode_from_environment():
    text = os.environ.get("SIGNOFF_MODE")
    if text is None:
        raise SimulationError("SIGNOFF_MODE unset: the row must set at = {mode = ...}")
    mode = float(text)
    if mode not in (0.0, 1.0):
        raise SimulationError(f"mode {text} is neither 0 nor 1")
    return int(mode)


class Run:
    """An ngspice process started by start_deck, in a folder of its own."""

    def __init__(self, deck, log, handle, process):
        self.deck, self.log, self.handle, self.process = deck, log, handle, process

    def stop(self):
        """Ends this run's own process, for a caller that fails before it reads the run."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()


def subcircuit_body(netlist, name):
    """Lines of .subckt name in a netlist file, or None where it is not defined there."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    return None


def is_flat(netlist, name):
    """Whether the netlist holds name as one flat extraction, with no cell of the project inside."""
    body = subcircuit_body(netlist, name)
    return body is not None and not any(line.split()[-1].startswith("felspar_") for line in body
                                        if line[0] in "xX")


def flat_paths(text, netlist):
    """An extracted parent is flat, so the node xint1.xsc.csbot_p of its schematic is xint1.xsc_csbot_p."""
    for cell in ("felspar_int1", "felspar_int2"):
        if not is_flat(netlist, cell):
            continue
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{cell}[ \t]*$", text):
            text = re.sub(rf"(?<![\w.]){re.escape(instance)}\.(x\w+)\.", rf"{instance}.\1_", text)
    return text


def start_deck(template, folder, params, sources="", log_name=None):
    """Fill a template and start ngspice on it in folder, without waiting. Two runs at once must have
    folders of their own, since each writes the folder's .spiceinit as it starts."""
    env = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    text = (TEMPLATES / template).read_text()
    cells = f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}"
    param_lines = "\n".join(f".param {name} = {value!r}" if isinstance(value, float) else f".param {name} = {value}"
                            for name, value in params.items())
    for marker, value in (("@CELLS@", cells), ("@PARAMS@", param_lines), ("@SOURCES@", sources),
                          ("@ROOT@", str(ROOT))):
        text = text.replace(marker, value)
    deck = folder / template
    deck.write_text(flat_paths(text, env["SIGNOFF_NETLIST"]))

    log = folder / (log_name or Path(template).with_suffix(".log").name)
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return Run(deck, log, handle, process)


def finish_deck(run):
    """Waits for a started run and fails on any error that ngspice reports; returns its folder."""
    returncode = run.process.wait()
    run.handle.close()
    output = run.log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice failed on {run.deck} (exit {returncode}), see {run.log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{run.deck}: {line.strip()}")
    return run.deck.parent


def run_deck(template, folder, params, sources="", log_name=None):
    """Fill a template and run it in folder; returns the folder."""
    return finish_deck(start_deck(template, folder, params, sources, log_name))


def read_wrdata(path, columns):
    """wrdata with wr_singlescale and wr_vecnames: a header, then time and the vectors."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(columns) + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected time and {len(columns)} finite columns, got {data.shape}")
    if len(header) != data.shape[1]:
        raise SimulationError(f"{path}: header {header} does not match the data")
    record = {"time": data[:, 0]}
    for index, name in enumerate(columns, start=1):
        record[name] = data[:, index]
    return record


def printed_values(log_path, names):
    """name = value lines of an ngspice log."""
    values = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in names:
            try:
                values[fields[0].strip()] = float(fields[1].split()[0])
            except (ValueError, IndexError):
                pass
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{log_path}: no value printed for {', '.join(missing)}")
    return values
