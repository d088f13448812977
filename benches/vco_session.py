"""The vco bench's deck, its run folders and one ngspice session on it."""

import re
import resource
import threading
from pathlib import Path

import numpy as np

from rungyro import logic_codes, ngspice
from rungyro.measure import MeasureError, read_wrdata

from vco_modes import Q_MAX, tank_modes
from vco_waves import vdsat

BANDS = tuple(range(16))
MARGIN = logic_codes.TRIM_MARGIN
CONTROL = (0.0, 0.12, -0.12)
PUSH_VOLTS = 0.035
CONFIRM_BANDS = (0, 8, 15)
POWER_UP_BANDS = (0, 15)
VTOI_BANDS = (0, 8, 15)
RANGE = (3.9, 6.2)
COUNT_SHARE = 1.6

# transient timing: at most the loop deck's own step (4 ps, 50 a cycle at
# 5 GHz), and 50 steps a cycle above 5 GHz
MAX_STEP = 4e-12
ENABLE_AT = 0.5e-9
Q31_RUN = 4e-9
Q31_MAX = 12e-9
SETTLE_CHUNK = 2e-9
SETTLE_MAX = 16e-9
SETTLE_SPREAD = 0.02
# each control point is held 0.5 ns, 4.7 time constants of the V-to-I pole
# at its lowest (1.5 GHz, band 8 at ss), before f and swing are read over 1 ns
HOLD = 1.5e-9
WINDOW = 1.0e-9
CYCLES = 4
START_LIMIT = 30e-9
START_TAIL = 10e-9
PULSE = 4e-9
DECAY_SHARE = 0.1
DIVIDER_QUIET = 2e-9
# en's release kicks the tank for about 1.5 ns, so the growth fit starts later
CONFIRM_SKIP = 3e-9
CONFIRM_SPAN = 6e-9
POWER_UP_EN = 15e-9
POWER_UP_RUN = 10e-9

AC_SWEEP = "ac dec 60 1e3 3e10"
CM_BELOW = 3e9
OFFSET_LIMIT = 0.01
# ngspice's last resort for an .op is a transient from zero; its default 100 ns
# step fails slowly on this deck, so it runs at the bench's own step.
OP_OPTIONS = "optran 1 1 1 2p 5n 0"
OP_FALLBACKS = ("", "gminsteps=0", "rshunt=1e9")
OP_RESTORE = "gminsteps=1 rshunt=1e10"

# current sources of the core: name, polarity, drain and source nets inside xvco
HEADROOM = (
    ("ntail", "n", "tail", "vss"),
    ("nptf_p", "p", "ptail", "vdd"),
    ("ncmc_p", "p", "comp_p", "vdd"),
    ("ncm_t", "n", "cmt", "vss"),
    ("nsfs_p", "n", "gp_p", "vss"),
    ("nsfs_n", "n", "gp_n", "vss"),
    ("nrts", "n", "von", "vss"),
    ("nb0m", "n", "p1", "vss"),
    ("nb1m", "p", "n2", "vdd"),
    ("nb2m", "n", "p3", "vss"),
    ("nb3m", "p", "n4", "vdd"),
    ("npu_p", "p", "outp", "vdd"),
    ("npair_p", "n", "inner_p", "tail"),
    ("npair_n", "n", "inner_n", "tail"),
    ("nppair_p", "p", "comp_p", "ptail"),
    ("nppair_n", "p", "comp_n", "ptail"),
    ("nmp_p", "p", "outn", "vdd"),
    ("nmp_n", "p", "outp", "vdd"),
    ("nmn_p", "n", "outn", "vss"),
    ("nmn_n", "n", "outp", "vss"),
)
# the same sources through the oscillation: drain and source waveforms
SWING = (
    ("ntail", "tail", "0"),
    ("nptf_p", "vdd", "ptail"),
    ("nsfs_p", "gp_p", "0"),
    ("nsfs_n", "gp_n", "0"),
    ("npair_p", "inner_p", "tail"),
    ("npair_n", "inner_n", "tail"),
    ("nppair_p", "ptail", "comp_p"),
    ("nppair_n", "ptail", "comp_n"),
    ("nmp_p", "vdd", "outn"),
    ("nmp_n", "vdd", "outp"),
    ("nmn_p", "outn", "0"),
    ("nmn_n", "outp", "0"),
)
MEXP = {"n": 4.0, "p": 2.491}
TAILS = ("ntail", "nptf_p")
TAIL_GATE = "n4"
TAIL_DEVICE = "ntail"
# half-circuit devices for the static coefficient d: inner diode and cross
# load, NMOS pair, PMOS merge, follower and its sink, PMOS pair, comp diode,
# NMOS merge, pull-up
HALF = ("nld_n", "nlx_n", "npair_n", "nmp_n", "nsf_n", "nsfs_n", "nppair_n", "ncd_n", "nmn_n", "npu_n")

DECK = """* vco bench: {title}
.include {header}
.include {netlist}

vsupply vdd 0 {supply}
* the bias block's own source lets the supply figures move either side alone
vsupply_bias vdd_bias 0 {bias_supply}

* real bias block, filter bypassed as in calibration
vpd pd 0 0
vfast fast 0 {fast}
xbias vdd_bias 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_vco ib_vco 0 {{1f*wire_scale}}
Cw_ib_cp ib_cp 0 {{1f*wire_scale}}
Cw_vb_cml vb_cml 0 {{1f*wire_scale}}
Cw_ib_buf ib_buf 0 {{1f*wire_scale}}

* control at 0.45 V common mode behind the filter's R1
vctl_p vcp_src 0 dc 0.45 ac 0
vctl_n vcn_src 0 dc 0.45 ac 0
Rctl_p vcp_src vcp {{15k*res_scale}}
Rctl_n vcn_src vcn {{15k*res_scale}}
Cw_vcp vcp 0 {{1f*wire_scale}}
Cw_vcn vcn 0 {{1f*wire_scale}}

* codes and enable are DC levels that the bench alters between runs
venable en 0 {enable}
{codes}
xvco vdd 0 en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco
Cw_outp outp 0 {{2f*wire_scale}}
Cw_outn outn 0 {{2f*wire_scale}}

* loads: the divide-by-2 and the output buffer
xdiv vdd 0 outp outn div_p div_n vb_cml div2
Cw_div_p div_p 0 {{1f*wire_scale}}
Cw_div_n div_n 0 {{1f*wire_scale}}
xbuf vdd 0 outp outn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {{10f*wire_scale}}

* tank impedance: 1 A differential into outp and out of outn
iac_p 0 outp dc 0 ac 0.5
iac_n outn 0 dc 0 ac 0.5

* rshunt (0.1 nS on every node) lets the .op at -40 C converge, where the
* first Newton step otherwise gives NaN.
.options acct method=trap rshunt=1e10

{extra}
.end
"""

# The divider's clock preamplifier and latches are bistable. With a still tank
# every .op lands on their balanced, metastable solution (a real pole near
# +7 GHz), whatever the nodesets, because gmin stepping loses them. Transients
# therefore start the divider in one consistent latched state, with the levels
# it holds at rest (tt): clock high, master tracking.
DIVIDER_STATE = {"div_p": 0.97, "div_n": 0.61, "xdiv.mp": 0.58, "xdiv.mn": 0.99, "xdiv.cp": 0.83, "xdiv.cn": 0.66}
DIVIDER_NODESET = ".nodeset " + " ".join(f"v({name})={{{share}*vdd}}" for name, share in DIVIDER_STATE.items())

TRAN_SAVE = (".save v(outp) v(outn) v(vdd) i(vsupply) v(div_p) v(div_n) "
             + " ".join(f"v(xvco.{n})" for n in ("tail", "ptail", "gp_p", "gp_n", "comp_p", "comp_n",
                                                    "inner_p", "inner_n")))

class BenchError(RuntimeError):
    pass


def subckt_devices(text):
    """Transistor count of each subcircuit defined in a netlist text."""
    count = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        count[match.group(1).lower()] = ngspice.count_devices(match.group(2))
    return count


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def read_param(header_text, name):
    match = re.search(rf"^\.param {name}=([-+\d.eE]+)", header_text, re.MULTILINE)
    if not match:
        raise BenchError(f"the corner header sets no {name}")
    return float(match.group(1))


def read_temp(header_text):
    match = re.search(r"^\.temp\s+([-+\d.eE]+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the corner header sets no temperature")
    return float(match.group(1))


def initial_lines(text, vdd, card=".ic"):
    """Lines of `card` from the node voltages of `print all` after an .op.

    The divider's nodes take DIVIDER_STATE, so every run starts it latched.
    """
    lines = []
    for name, value in re.findall(rf"^(\S+) = ({ngspice.NUMBER})\s*$", text, re.MULTILINE):
        if "#" in name or "(" in name or name in DIVIDER_STATE:
            continue
        lines.append(f"{card} v({name})={value}")
    if not lines:
        raise BenchError("no node voltages to start the transients from")
    lines += [f"{card} v({name})={share * vdd:.6g}" for name, share in DIVIDER_STATE.items()]
    return "\n".join(lines)


class Bench:
    """Run folders, decks and the cost count of one corner."""

    def __init__(self, folder, header, netlist, temp=None, supply=None, bias_supply=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = read_param(self.header.read_text(), "vdd")
        self.temp = temp
        self.supply = self.vdd if supply is None else supply
        self.bias_supply = self.vdd if bias_supply is None else bias_supply
        self.devices = self._count_devices()
        self.nodesets = {}
        self.timepoints = 0
        self.fallbacks = 0
        self.core_seconds = 0.0
        self.lock = threading.Lock()
        self.root = self

    def _count_devices(self):
        """Transistors of the bench: bias, VCO, divider and buffer, read from the netlist."""
        count = {}
        for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', self.netlist.read_text(), re.MULTILINE):
            count.update(subckt_devices(Path(name).read_text()))
        for cell in ("bias", "vco", "div2", "cml2cmos"):
            if cell not in count:
                raise BenchError(f"the netlist holds no subcircuit {cell}")
        self.vco_devices = count["vco"]
        return count["bias"] + count["vco"] + count["div2"] + count["cml2cmos"]

    def deck(self, name, band, q, enable, transient, ramp=False, nodesets=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        codes = [f"vband{k} band{k} 0 {self.supply * b:g}" for k, b in enumerate(bits(band, 4))]
        codes += [f"vtrim{k} trim{k} 0 {self.supply * b:g}" for k, b in enumerate(bits(q, 5))]
        extra = []
        if transient:
            extra.append(TRAN_SAVE)
        if nodesets is not None:
            extra.append(nodesets)
        elif transient and not ramp:
            if band not in self.nodesets:
                raise BenchError(f"no en-low operating point of band {band} to start from")
            extra.append(self.nodesets[band])
        else:
            extra.append(DIVIDER_NODESET)
        if self.temp is not None:
            extra.append(f".temp {self.temp:g}")
        supply, bias_supply = ((f"pwl(0 0 1n {v:g})" if ramp else f"{v:g}") for v in (self.supply, self.bias_supply))
        text = DECK.format(title=name, header=self.header, netlist=self.netlist, fast=f"{self.bias_supply:g}",
                           supply=supply, bias_supply=bias_supply, enable=f"{self.supply if enable else 0:g}",
                           codes="\n".join(codes),
                           extra="\n".join(extra))
        path = folder / f"{name}.sp"
        path.write_text(text)
        return path, folder

    def variant(self, name, temp=None, supply=None, bias_supply=None):
        """The same deck in a folder of its own at another temperature or supply; its cost counts here."""
        other = Bench(self.folder / name, self.header, self.netlist, temp, supply, bias_supply)
        other.root = self.root
        return other

    def account(self, session):
        text = session.command("rusage all")
        seconds = re.search(rf"Total analysis time \(seconds\)\s*=\s*({ngspice.NUMBER})", text)
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
        root = self.root
        with root.lock:
            if seconds:
                root.core_seconds += float(seconds.group(1))
            if points:
                root.timepoints += int(points.group(1)) * self.devices


class Run:
    """One ngspice session with the bench deck: codes, .op, .ac and transient advances."""

    def __init__(self, bench, name, band, q=Q_MAX, enable=True, transient=False, length=None, ramp=False,
                 nodesets=None):
        self.bench = bench
        self.band = band
        self.q = q
        self.length = length
        self.ramp = ramp
        self.transient = transient
        self.enabled = enable
        self.level = bench.supply
        deck, self.folder = bench.deck(name, band, q, enable, transient, ramp, nodesets)
        self.session = ngspice.Session(deck, self.folder)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command("option numdgt=8")
        self.session.command(OP_OPTIONS)
        self.now = 0.0
        self.step = None
        self.alters = {}

    def close(self):
        try:
            self.bench.account(self.session)
        except ngspice.SimulationError:
            pass
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def alter(self, key, command):
        """Send an alter and keep it, so that it can be sent again after a reset."""
        self.alters[key] = command
        self.session.command(command)

    def set_band(self, band):
        for k, b in enumerate(bits(band, 4)):
            self.alter(f"band{k}", f"alter vband{k} = {self.level * b:g}")
        self.band = band

    def set_trim(self, q):
        if not 0 <= q <= Q_MAX:
            raise BenchError(f"trim code {q} is out of range")
        for k, b in enumerate(bits(q, 5)):
            self.alter(f"trim{k}", f"alter vtrim{k} = {self.level * b:g}")
        self.q = q

    def set_enable(self, high):
        self.alter("enable", f"alter venable = {self.level if high else 0:g}")
        self.enabled = high

    def set_control(self, vdiff):
        self.alter("vcp", f"alter vctl_p = {0.45 + vdiff / 2:.5f}")
        self.alter("vcn", f"alter vctl_n = {0.45 - vdiff / 2:.5f}")

    def set_supply(self, volts):
        """Move the supply of the VCO and its loads, with the code and enable levels, and leave the bias block's."""
        self.level = volts
        self.alter("supply", f"alter vsupply = {volts:.5f}")
        self.set_band(self.band)
        self.set_trim(self.q)
        self.set_enable(self.enabled)

    # small signal

    def analyse(self, command, option=None):
        """Run an analysis that needs the operating point, from a reset circuit.

        A second .op in one session starts from the last solution and can fail
        at -40 C where a fresh one converges, so each analysis begins with
        reset (which drops the alters, sent again here). It falls back on
        OP_FALLBACKS in turn, or takes only `option` when that is given.
        """
        choices = OP_FALLBACKS if option is None else (option,)
        for k, fallback in enumerate(choices):
            self.session.command("reset")
            for line in self.alters.values():
                self.session.command(line)
            if fallback:
                self.session.command(f"option {fallback}")
            try:
                self.session.command(command)
                break
            except ngspice.SimulationError:
                if k == len(choices) - 1:
                    raise
                with self.bench.root.lock:
                    self.bench.root.fallbacks += 1
        if fallback:
            self.session.command(f"option {OP_RESTORE}")

    def op(self, option=None):
        self.analyse("op", option)

    def values(self, expressions):
        """Print expressions of the last analysis and read them back by name."""
        for name, expr in expressions.items():
            self.session.command(f"let rg_{name} = {expr}")
        out = self.session.command("print " + " ".join(f"rg_{name}" for name in expressions))
        values = {}
        for name in expressions:
            match = re.search(rf"^rg_{name}\s*=\s*({ngspice.NUMBER})", out, re.MULTILINE)
            if not match:
                raise BenchError(f"no value read for {expressions[name]}")
            values[name] = float(match.group(1))
        return values

    def impedance(self, tag, common=False, option=None):
        """Differential (or common-mode) tank impedance over AC_SWEEP at the operating point."""
        self.alter("iac_n", f"alter iac_n acphase = {180 if common else 0}")
        self.analyse(AC_SWEEP, option)
        path = self.folder / f"z_{tag}.txt"
        self.session.command(f"wrdata {path} {'v(outp)+v(outn)' if common else 'v(outp)-v(outn)'}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 50 or data.shape[1] < 3:
            raise BenchError(f"{path.name}: no impedance written")
        self.session.command("destroy all")
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def modes(self, tag, common=False):
        freq, z = self.impedance(tag, common)
        return tank_modes(freq, z, resonance=not common)

    def headroom(self):
        """Vds - Vdsat and Vdsat (V) of each current source of the core at the operating point."""
        expressions = {}
        for name, _, drain, source in HEADROOM:
            d = "v(vdd)" if drain == "vdd" else ("0" if drain == "vss" else f"v(xvco.{drain})")
            d = "v(outp)" if drain == "outp" else ("v(outn)" if drain == "outn" else d)
            s = "v(vdd)" if source == "vdd" else ("0" if source == "vss" else f"v(xvco.{source})")
            expressions[f"{name}_vds"] = f"{d} - {s}"
            expressions[f"{name}_eff"] = f"@n.xvco.{name}[vdseff]"
        values = self.values(expressions)
        margins, saturation = {}, {}
        for name, kind, _, _ in HEADROOM:
            vds = values[f"{name}_vds"]
            saturation[name] = vdsat(vds, values[f"{name}_eff"], MEXP[kind])
            margins[name] = abs(vds) - saturation[name]
        return margins, saturation

    def half_circuit(self):
        """Static-coefficient margins of the half-circuit from the devices' gm and gds.

        Returns (d margin, averaged-gain ratio): the latch limit on -G_i over
        -G_i at this code, and G_c P_n / (-G_i P_p).
        """
        expressions = {}
        for name in HALF:
            for item in ("gm", "gds"):
                expressions[f"{name}_{item}"] = f"abs(@n.xvco.{name}[{item}])"
        g = self.values(expressions)
        inner = g["nld_n_gm"] + g["nld_n_gds"] + g["nlx_n_gds"] + g["npair_n_gds"] - g["nlx_n_gm"]
        comp = g["ncd_n_gm"] + g["ncd_n_gds"] + g["nppair_n_gds"]
        tank = g["nmp_n_gds"] + g["nmn_n_gds"] + g["npu_n_gds"]
        follower = g["nsf_n_gm"] / (g["nsf_n_gm"] + g["nsf_n_gds"] + g["nsfs_n_gds"])
        product_n = g["npair_n_gm"] * g["nmp_n_gm"]
        product_p = follower * g["nppair_n_gm"] * g["nmn_n_gm"]
        if inner >= 0:
            raise BenchError(f"the inner nodes have no negative conductance at q = {self.q}")
        latch = comp * product_n / (product_p + comp * tank)
        return latch / -inner, comp * product_n / (-inner * product_p)

    def tank_point(self):
        values = self.values({"cm": "(v(outp) + v(outn)) / 2", "vd": "v(outp) - v(outn)"})
        return values["cm"], values["vd"]

    # transient

    def advance(self, until):
        if self.step is None or self.length is None:
            raise BenchError("the transient step and length are not set")
        if until > self.length + 1e-15:
            raise BenchError(f"{until * 1e9:.1f} ns is beyond the run's length")
        # a supply ramp starts from zero everywhere, so only it runs with uic
        uic = " uic" if self.ramp else ""
        self.session.advance(until, f"tran {self.step:g} {self.length:g} 0 {self.step:g}{uic}")
        self.now = until

    def wave(self):
        path = self.folder / "wave.txt"
        self.session.command("let vd = v(outp) - v(outn)")
        self.session.command("let cm = (v(outp) + v(outn)) / 2")
        self.session.command("let dd = v(div_p) - v(div_n)")
        self.session.command(f"wrdata {path} vd cm dd")
        data = read_wrdata(path)
        return data["time"], data["vd"], data["cm"], data["dd"]

    def swing(self, start, stop, saturation):
        """Least Vds - Vdsat of each source in SWING over [start, stop], Vdsat from the .op."""
        names = sorted({n for _, d, s in SWING for n in (d, s) if n != "0"})
        path = self.folder / "swing.txt"
        vectors = " ".join("v(vdd)" if n == "vdd" else (f"v({n})" if n.startswith("out") else f"v(xvco.{n})")
                           for n in names)
        self.session.command(f"wrdata {path} {vectors}")
        data = read_wrdata(path)
        t = data["time"]
        sel = (t >= start) & (t <= stop)
        if np.count_nonzero(sel) < 4:
            raise MeasureError(f"fewer than four samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        wave = {}
        for n in names:
            key = "v(vdd)" if n == "vdd" else (f"v({n})" if n.startswith("out") else f"v(xvco.{n})")
            wave[n] = data[key][sel]
        margins = {}
        for device, drain, source in SWING:
            vds = wave[drain] - (0.0 if source == "0" else wave[source])
            margins[device] = float(np.min(vds)) - saturation[device]
        return margins


def cpu_seconds():
    """User and system time of this process and of every ngspice session it has closed."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def step_for(frequency_hz):
    """Time step of a run: at least 50 steps a cycle and at most MAX_STEP."""
    return min(MAX_STEP, 1 / (50 * frequency_hz))


def window_for(frequency_hz):
    return max(WINDOW, CYCLES / frequency_hz)

