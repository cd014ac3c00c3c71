# ------------------------------------------------------------------------------
# bbpll/spice.py    corner, header and ngspice runs for benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# ==============================================================================
# Corners
# ==============================================================================
# Standalone runs take the locked corners. Under signoff the SIGNOFF_*
# variables win.

CORNERS = {
    "tt":      dict(process="tt", vdd=0.7,   temp=25,  rscale=1.0,  cscale=1.0,  wire=1),
    "ss_hot":  dict(process="ss", vdd=0.665, temp=110, rscale=1.15, cscale=1.15, wire=1),
    "ff_cold": dict(process="ff", vdd=0.735, temp=0,   rscale=0.85, cscale=0.85, wire=1),
}


class SimulationError(RuntimeError):
    pass


def corner(name=None, **override):
    """The corner of this run: SIGNOFF_* variables, else the named locked corner."""
    name = name or os.environ.get("SIGNOFF_CORNER", "tt")
    if name not in CORNERS and "SIGNOFF_CORNER" not in os.environ:
        raise SimulationError(f"unknown corner {name}")
    values = dict(CORNERS.get(name, CORNERS["tt"]))
    for key in ("process", "vdd", "temp", "rscale", "cscale", "wire"):
        text = os.environ.get(f"SIGNOFF_{key.upper()}")
        if text not in (None, ""):
            values[key] = text if key == "process" else float(text)
    values.update(override)
    values["name"] = name
    return values


def header(values):
    """Models, temperature and corner parameters, as signoff's header gives them."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and not values.get("own_header"):
        text = Path(given).read_text()
        overrides = [f".param {key}={values[key]}" for key in ("rscale", "cscale", "wire") if key in values]
        return text + "\n".join(overrides) + "\n"
    model = PDK_ROOT / f"asap7/models/ngspice/7nm_{values['process'].upper()}.pm"
    return "\n".join([
        f".include {model}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".param rscale={values['rscale']} cscale={values['cscale']} wire={values['wire']}",
    ]) + "\n"


def netlist():
    """The leaf cells' netlist: signoff's copy, else the one make builds."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else ROOT / "build/netlist/cells.spice"
    if not path.is_file():
        raise SimulationError(f"no cell netlist at {path}; run make netlists")
    return path


def run_folder(bench, corner_name=None):
    """SIGNOFF_DIR under signoff, else build/run/BENCH_CORNER."""
    given = os.environ.get("SIGNOFF_DIR")
    corner_name = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(given) if given else ROOT / "build/run" / f"{bench}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ==============================================================================
# Device count
# ==============================================================================

def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def device_count(text, include_dirs=()):
    """Transistors in the flattened deck, following .include and subcircuits."""
    subckts, top = {}, []

    def read(body, base):
        current = None
        control = False
        for line in logical_lines(body):
            words = line.split()
            head = words[0].lower()
            # .control blocks hold commands such as noise, not devices
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            if control or head == ".endc":
                continue
            if head == ".include" or head == ".inc":
                path = Path(words[1].strip("'\""))
                if not path.is_absolute():
                    path = base / path
                if path.is_file() and "models" not in path.parts:
                    read(path.read_text(), path.parent)
            elif head == ".subckt":
                current = subckts.setdefault(words[1].lower(), [])
            elif head == ".ends":
                current = None
            elif not head.startswith("."):
                (current if current is not None else top).append(words)

    read(text, Path.cwd())
    memo = {}

    def count(lines, depth=0):
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind in "nm":
                total += 1
            elif kind == "x" and depth < 40:
                names = [word for word in words[1:] if "=" not in word]
                name = names[-1].lower() if names else ""
                if name in subckts:
                    if name not in memo:
                        memo[name] = count(subckts[name], depth + 1)
                    total += memo[name]
        return total

    return count(top)


# ==============================================================================
# Runs
# ==============================================================================

_MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)
_FATAL = re.compile(r"(?m)^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|incomplete or empty netlist|^Undefined parameter", re.I)


def spiceinit(folder, extra_osdi=()):
    # Runs of one folder can start side by side, so the file is replaced whole.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {OSDI}"]
    lines += [f"osdi {path}" for path in extra_osdi]
    text = "\n".join(lines) + "\n"
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, path)


def run(deck, folder, name, tstop=None, minutes=30, extra_osdi=()):
    """Run one ngspice deck in batch mode and return its measures and log.

    A log with an error line, a failed measure or a transient that stopped
    short of tstop raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, extra_osdi)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    wall = time.time()

    # The child is reaped by wait4, so that its CPU time stays its own when
    # a bench runs two decks at once.
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        late = threading.Event()

        def stop():
            late.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if late.is_set():
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    text = log_path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    problems = [line.strip() for line in text.split("\n") if _FATAL.search(line)]
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", text)
    if process.returncode != 0 or problems:
        error = SimulationError(f"{name}: ngspice exit {process.returncode}: {'; '.join(problems[:3])} "
                                f"(log {log_path})")
        error.cpu_s = cpu
        raise error
    if failed:
        raise SimulationError(f"{name}: measure failed: {failed[:3]} (log {log_path})")
    values = {key.lower(): float(value) for key, value in _MEASURE.findall(text)}
    if tstop is not None and values.get("t_end", 0.0) < 0.999 * tstop:
        raise SimulationError(f"{name}: transient stopped short of {tstop} s; a deck given tstop "
                              f"needs '.meas tran t_end find time at=0.9995*TSTOP' (log {log_path})")
    return dict(values=values, log=text, cpu_s=cpu, wall_s=time.time() - wall, deck=deck_path)
