"""Run ngspice for the command benches and read back what it printed."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .measure import read_wrdata

FAIL_PATTERNS = [
    r"Timestep too small",
    r"\baborted\b",
    r"simulation\(s\) aborted",
    r"doAnalyses: (?!pause requested)",
    r"Error:",
    r"error on line",
    r"Could not find",
    r"unknown subckt",
    r"no such vector",
    r"measure .* failed",
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    """What signoff hands a command bench: the corner header, the cells and a run folder."""

    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, environ=None):
        env = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
        if missing:
            raise SimulationError("run this bench through signoff sim; missing " + ", ".join(missing))
        corner = cls(env["SIGNOFF_CORNER"], Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                     Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        corner.folder.mkdir(parents=True, exist_ok=True)
        return corner

    def param(self, name, environ=None):
        """A corner parameter such as res_scale, as signoff set it."""
        env = os.environ if environ is None else environ
        value = env.get(f"SIGNOFF_{name.upper()}")
        if value in (None, ""):
            raise SimulationError(f"signoff set no {name} for this run")
        return float(value)


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?", re.MULTILINE | re.IGNORECASE)


def osdi_library(deck, depth=2):
    """The kit's BSIM-CMG library, found beside the model file that the deck or its corner header includes."""
    deck = Path(deck)
    for name in INCLUDE.findall(deck.read_text(errors="replace")):
        path = Path(name) if Path(name).is_absolute() else deck.parent / name
        if path.suffix == ".pm":
            osdi = path.resolve().parent.parent / "osdi" / "bsimcmg.osdi"
            if not osdi.is_file():
                raise SimulationError(f"no OSDI library at {osdi}")
            return osdi
        if depth > 1 and path.is_file() and path.suffix in (".spice", ".sp", ".cir", ""):
            try:
                return osdi_library(path, depth - 1)
            except SimulationError:
                continue
    raise SimulationError(f"{deck} includes no model file")


def prepare(folder, deck):
    """A run folder whose .spiceinit loads the models of the deck's corner and keeps ngspice to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_library(deck)}\n")
    return folder


def child_cpu_seconds():
    """Core time of every finished child process so far (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, allow=()):
    """Run one deck in batch mode in `folder`; return the log text.

    Raises SimulationError when ngspice fails, aborts or a measure fails,
    since ngspice itself often exits 0 after an abort.
    """
    deck = Path(deck)
    folder = prepare(folder, deck)
    log = folder / (deck.stem + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    problems = check_log(text, allow)
    if proc.returncode != 0:
        problems.insert(0, f"exit code {proc.returncode}")
    if problems:
        raise SimulationError(f"{deck.name} in {folder}: " + "; ".join(problems[:5]))
    return text


def check_log(text, allow=()):
    found = []
    for line in text.splitlines():
        for pat in FAIL_PATTERNS:
            if re.search(pat, line, re.IGNORECASE) and not any(a in line for a in allow):
                found.append(line.strip())
                break
    return found


def measures(text):
    """name = value lines, as .meas and print write them."""
    values = {}
    for m in re.finditer(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})", text, re.MULTILINE):
        values[m.group(1).lower()] = float(m.group(2))
    return values


def timepoints(log):
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not m:
        raise SimulationError("no transient timepoint count in the log (.options acct missing?)")
    return int(m.group(1))


def device_timepoints(text, devices):
    return timepoints(text) * devices


def count_devices(netlist_text):
    """Transistor cards (names starting with N) in a netlist."""
    return sum(1 for line in netlist_text.splitlines() if re.match(r"^\s*N\S*\s", line, re.IGNORECASE))


def count_expanded_devices(listing):
    """Transistors in the output of `listing expand`."""
    count = sum(1 for line in listing.splitlines() if re.match(r"^\s*\d+\s*:\s*n\S*\s", line, re.IGNORECASE))
    if count == 0:
        raise SimulationError("no transistor found in the expanded listing")
    return count


class Session:
    """ngspice driven command by command through a pipe (`ngspice -p`).

    A bench uses it where it must look at the waveforms during the run and
    change sources while the run is stopped. Everything ngspice prints goes
    to `log_name` in the folder.
    """

    MARK = "@@rungyro-done@@"

    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = prepare(folder, deck)
        self.log = open(self.folder / log_name, "w")
        self.started = False
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, env=env, bufsize=1)
        try:
            self.command("set wr_singlescale")
            self.command("set wr_vecnames")
            self.command("option numdgt=12")
        except SimulationError:
            self.close()
            raise

    def command(self, text, allow=()):
        self.log.write(f"-> {text}\n")
        try:
            self.proc.stdin.write(f"{text}\necho {self.MARK}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            self.log.flush()
            raise SimulationError(f"ngspice is gone, at '{text}'") from exc
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.flush()
                raise SimulationError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        problems = check_log(output, allow)
        if problems:
            self.log.flush()
            raise SimulationError(f"'{text}': " + "; ".join(problems[:5]))
        return output

    def advance(self, until, tran):
        """Run the transient on to `until`; the first call starts it with the command `tran`.

        ngspice ends a `stop when` past the end of the tran silently, and a
        later resume only warns, so the time reached is read back and a run
        that stops short raises.
        """
        self.command("delete all")
        self.command(f"stop when time > {until:.9e}")
        self.command("resume" if self.started else tran)
        self.started = True
        reached = self.time_reached()
        if reached < until:
            raise SimulationError(f"the run stopped at {reached:.6e} s, short of {until:.6e} s")
        return reached

    def time_reached(self):
        output = self.command("let rungyro_now = time[length(time) - 1]\nprint rungyro_now")
        match = re.search(rf"rungyro_now\s*=\s*({NUMBER})", output)
        if not match:
            raise SimulationError(f"no time read back from the run: {output.strip()[:200]!r}")
        return float(match.group(1))

    def wave(self, vectors, name="wave.txt"):
        """The vectors from time zero to now, as a dict of arrays keyed by their lower-case names."""
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path} {' '.join(vectors)}")
        return read_wrdata(path)

    def timepoints(self):
        return timepoints(self.command("rusage all"))

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
