"""One corner's header and cells, and the ngspice runs made there, with their cost."""

import re
import resource
import shutil
import time
from pathlib import Path

from rungyro import ngspice


class CornerError(RuntimeError):
    pass


def header_param(text, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+\d.eE]+)", text, re.MULTILINE)
    if not match:
        raise CornerError(f"the corner header sets no {name}")
    return float(match.group(1))


def header_temperature(text):
    match = re.search(r"^\s*\.temp\s+([-+\d.eE]+)", text, re.MULTILINE)
    if not match:
        raise CornerError("the corner header sets no .temp")
    return float(match.group(1))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Cost:
    """Device-timepoints and core time of the runs of one bench."""

    def __init__(self):
        self.items = {}

    def add(self, name, seconds, device_timepoints=0):
        seconds0, points0 = self.items.get(name, (0.0, 0))
        self.items[name] = (seconds0 + seconds, points0 + device_timepoints)

    def seconds(self):
        return sum(s for s, _ in self.items.values())

    def device_timepoints(self):
        return sum(p for _, p in self.items.values())


class Corner:
    """The corner header and cells a bench was given, and a folder to run in.

    Every deck includes the header and the cells as given, so a planted
    fault in a cell reaches every measurement.
    """

    def __init__(self, header, netlist, folder, name, cost=None):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        text = self.header.read_text()
        self.vdd = header_param(text, "vdd")
        self.res_scale = header_param(text, "res_scale")
        self.cap_scale = header_param(text, "cap_scale")
        self.wire_scale = header_param(text, "wire_scale")
        self.temp = header_temperature(text)
        self.cost = cost or Cost()

    def at_temperature(self, temp):
        """The same corner at another temperature: process, supply and parameters kept."""
        folder = self.folder / f"temp{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        text = re.sub(r"^\s*\.temp\s+\S+", f".temp {temp:g}", self.header.read_text(), flags=re.MULTILINE)
        header = folder / "header.spice"
        header.write_text(text)
        return Corner(header, self.netlist, folder, f"{self.name}@{temp:g}C", self.cost)

    def run(self, name, text, devices, cost_key, allow=()):
        """Run one batch deck in its own folder; returns the log text."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        ngspice.prepare(folder)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = child_cpu_seconds()
        start = time.time()
        try:
            log = ngspice.run(deck, folder, allow=allow)
        finally:
            cpu = child_cpu_seconds() - before
            self.cost.add(cost_key, cpu if cpu > 0 else time.time() - start)
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
        if points:
            self.cost.add(cost_key, 0.0, int(points.group(1)) * devices)
        return log

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'
