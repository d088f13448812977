"""Run ngspice in a folder of its own and read back what it printed."""

import os
import re
import subprocess
from pathlib import Path

from .corners import pdk_root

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


def spiceinit_text():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise FileNotFoundError(osdi)
    return f"set ngbehavior=hs\nosdi {osdi}\nset num_threads=1\n"


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    return folder


def run(deck, folder, timeout=3600, allow=()):
    """Run one deck in batch mode in `folder`; return the log text.

    Raises SimulationError when ngspice fails, aborts or a measure fails,
    since ngspice itself often exits 0 after an abort.
    """
    folder = prepare(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                                  stdout=out, stderr=subprocess.STDOUT, env=env,
                                  timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise SimulationError(f"{deck.name}: timed out after {timeout} s") from exc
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


def device_timepoints(text, devices):
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    if not m:
        raise SimulationError("no transient timepoint count in the log (.options acct missing?)")
    return int(m.group(1)) * devices


def count_devices(netlist_text):
    """Transistor instances after flattening, read from a 'listing' is costly, so count N cards."""
    return sum(1 for line in netlist_text.splitlines() if re.match(r"^\s*N\S*\s", line, re.IGNORECASE))


class Session:
    """ngspice driven command by command through a pipe (`ngspice -p`).

    Used where a bench must look at the waveforms during the run, for example
    to place the first reference edge on an fb edge and to stop once the loop
    has settled. Everything ngspice prints goes to `log`.
    """

    MARK = "@@rungyro-done@@"

    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = prepare(folder)
        self.log = open(self.folder / log_name, "w")
        self.started = False
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, env=env, bufsize=1)

    def command(self, text, allow=()):
        self.log.write(f"-> {text}\n")
        self.proc.stdin.write(f"{text}\necho {self.MARK}\n")
        self.proc.stdin.flush()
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

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
