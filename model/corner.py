"""The corner a model run is made at, with the core time its ngspice runs took."""

import dataclasses
import re
import shutil
from pathlib import Path

from rungyro import ngspice

PARAMS = ("res_scale", "cap_scale", "wire_scale")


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


class Cost:
    """Core time and device-timepoints of the runs of one bench, by item."""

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
    """A signoff corner (rungyro.ngspice.Corner) with its R, C and wire parameters and a cost book.

    Every deck includes the header and the cells as given, so a planted
    fault in a cell reaches every measurement, and every run goes through
    rungyro.ngspice.
    """

    def __init__(self, base, params, cost=None, report_folder=None):
        self.base = base
        self.report_folder = Path(report_folder or base.folder)
        self.params = dict(params)
        for name in PARAMS:
            if name not in self.params:
                raise CornerError(f"no {name} for corner {base.name}")
        self.cost = cost or Cost()
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_signoff(cls, subfolder="model", environ=None):
        """The corner signoff hands the bench, with its parameters from $SIGNOFF_<PARAM>."""
        base = ngspice.Corner.from_environment(environ)
        params = {name: base.param(name, environ) for name in PARAMS}
        return cls(dataclasses.replace(base, folder=base.folder / subfolder), params, report_folder=base.folder)

    @classmethod
    def from_header(cls, header, netlist, folder, name):
        """A corner read from a header that signoff wrote (the loop bench hands the model its own)."""
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise CornerError(f"{path} does not exist")
        text = header.read_text()
        base = ngspice.Corner(name, header, netlist, Path(folder), header_param(text, "vdd"),
                              header_temperature(text))
        return cls(base, {p: header_param(text, p) for p in PARAMS})

    name = property(lambda self: self.base.name)
    header = property(lambda self: self.base.header.resolve())
    netlist = property(lambda self: self.base.netlist.resolve())
    folder = property(lambda self: self.base.folder)
    vdd = property(lambda self: self.base.vdd)
    temp = property(lambda self: self.base.temp)
    res_scale = property(lambda self: self.params["res_scale"])
    cap_scale = property(lambda self: self.params["cap_scale"])

    def at_temperature(self, temp):
        """The same corner at another temperature: process, supply and parameters kept."""
        folder = self.folder / f"temp{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        text = self.header.read_text()
        if not re.search(r"^\s*\.temp\s", text, re.MULTILINE):
            raise CornerError("the corner header sets no .temp")
        header = folder / "header.spice"
        header.write_text(re.sub(r"^\s*\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE))
        base = dataclasses.replace(self.base, name=f"{self.name}@{temp:g}C", header=header, folder=folder,
                                   temp=float(temp))
        return Corner(base, self.params, self.cost, self.report_folder)

    def run(self, name, text, devices, cost_key, allow=()):
        """Run one batch deck in its own folder; returns the log text."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = ngspice.child_cpu_seconds()
        try:
            log = ngspice.run(deck, folder, allow=allow)
        finally:
            self.cost.add(cost_key, ngspice.child_cpu_seconds() - before)
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
        if points:
            self.cost.add(cost_key, 0.0, int(points.group(1)) * devices)
        return log

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'
