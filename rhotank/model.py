"""rhotank VCO model"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rhotank import benches, measure
from rhotank.measure import MeasureError

BOLTZMANN = 1.380649e-23
BANDS = tuple(range(16))
TUNE = (0.2, 0.4, 0.6, 0.8, 1.0)
CENTRE_BAND = 8
CENTRE_BIAS = 4
CENTRE_TUNE = 0.6
# Common-mode current into the tank, half at each pin, either way
COMMON_CURRENT = 25e-6
COVERAGE_ENDS = {"low": (0, 1.0), "high": (15, 0.2)}
COVERAGE_LIMITS = {"low": 2.38e9, "high": 2.50e9}
SUPPLY_RANGE = (1.08, 1.32)
SUPPLY_STEP = 0.05
TEMPERATURES = (-40.0, 27.0, 85.0)
AC_SWEEP = (1.6e9, 3.6e9, 41)
VARACTOR_SWEEP = np.round(np.arange(-2.5, 2.0 + 1e-9, 0.025), 3)
VARACTOR_TEST_FREQUENCY = 2.4e9
OFFSETS = np.logspace(4, 7, 31)
OFFSET = 1e6

# An LC tank's impulse sensitivity is close to a sine, whose mean square is 1/2
ISF_RMS_SQUARED = 0.5

# The varactor and its coupling as placed in the core
VARACTOR = "sg13_lv_pmos w=24u l=0.5u ng=12"
VARACTOR_COUPLING = "cap_cmim w=16u l=16u"

# Nets of vco_bias that belong to the vvar generator, and those of the mirror
# and its control where the generator's inner nets stop. Both the schematic
# and the drawn bias carry these names.
GENERATOR_NETS = frozenset({"pg", "lvl", "vraw", "sg", "vvar", "dly2", "c1", "c2", "c4"})
MIRROR_NETS = frozenset({"vdd", "vss", "iref", "en", "bias0", "bias1", "bias2", "vbn", "enb", "dg",
                         "b0n", "b1n", "b2n", "gsrc", "g1", "g2", "g4", "trk", "dlyn", "boostn"})
NOISE_GROUPS = ("inductor", "varactor", "switches", "pair", "bias", "buffers", "bench")

# Paths of the phase-noise budget: (name, term, device test)
# The drive term is noise on the varactor gates against vtune, the common
# term noise on the tank common mode, and the white term noise at the carrier.
NOISE_PATHS = (
    ("tune_line", "drive", lambda name, group: name == "rtune"),
    ("gate_resistors", "drive",
     lambda name, group: group == "varactor" and ".xcore." in name and name.split(".")[-1].startswith("nr")),
    ("vvar", "drive", lambda name, group: ".xbias." in name),
    ("pair_common_mode", "common", lambda name, group: group == "pair"),
    ("bias_common_mode", "common", lambda name, group: ".xbias." in name),
    ("white", "white", lambda name, group: True),
)


# Tank equations

def inductor_admittance(omega, inductance, resistance):
    """Y_L = 1 / (R + j w L)."""
    return 1.0 / (resistance + 1j * omega * inductance)


def series_resonance(inductance, resistance, capacitance):
    """Resonance of L with R in series, across C, in hertz.

    w0^2 = 1 / (L C) - (R / L)^2
    """
    square = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2
    if not square > 0:
        raise MeasureError(
            f"no resonance: R = {resistance:g} ohm overdamps L = {inductance:g} H "
            f"with C = {capacitance:g} F")
    return math.sqrt(square) / (2 * math.pi)


def tank_capacitance(frequency, inductance, resistance):
    """Capacitance that resonates with the lossy inductor at frequency.

    C = -Im(Y_L) / w = L / (R^2 + w^2 L^2)
    """
    omega = 2 * math.pi * frequency
    return inductance / (resistance ** 2 + (omega * inductance) ** 2)


def oscillation_frequency(frequencies, core_admittance, inductance, resistance,
                          coupling_phase=None, added_capacitance=0.0):
    """Frequency at which the tank's susceptance sums to zero.

    B(w) = Im Y_core - Re(Y_core + Y_L) tan(phi) + w dC + Im Y_L = 0

    Y_core is the small-signal admittance of everything but the inductor at
    the operating point. There the pair's conductance exceeds the loss of the
    core and the inductor; in steady state its fundamental just cancels that
    loss, so the quadrature current that the coupling lead phi adds shrinks
    in proportion, which the second term carries. dC corrects the varactor
    from its small-signal to its large-signal capacitance.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    core_admittance = np.asarray(core_admittance, dtype=complex)
    omega = 2 * np.pi * frequencies
    coil = inductor_admittance(omega, inductance, resistance)
    phase = np.zeros_like(frequencies) if coupling_phase is None else np.asarray(coupling_phase)
    susceptance = (core_admittance.imag - (core_admittance + coil).real * np.tan(phase)
                   + omega * np.broadcast_to(added_capacitance, omega.shape)
                   + coil.imag)
    return _single_root(frequencies, susceptance, "tank susceptance")


def describing_capacitance(voltages, capacitance, bias, amplitude):
    """Large-signal capacitance of a nonlinear capacitor driven by a sine.

    C_eff = (2 / pi) integral from 0 to pi of C(V0 + A cos t) sin^2 t dt

    This is the fundamental of the charge over the amplitude, so it equals
    C(V0) for a small amplitude and the mean of C over the swing, weighted
    towards its middle, for a large one.
    """
    voltages = np.asarray(voltages, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if amplitude < 0:
        raise MeasureError(f"amplitude {amplitude:g} V is negative")
    if bias - amplitude < voltages[0] or bias + amplitude > voltages[-1]:
        raise MeasureError(
            f"swing {bias - amplitude:.3f} to {bias + amplitude:.3f} V leaves the "
            f"C-V sweep of {voltages[0]:.3f} to {voltages[-1]:.3f} V")
    angle = np.linspace(0.0, np.pi, 721)
    weight = np.sin(angle) ** 2
    values = np.interp(bias + amplitude * np.cos(angle), voltages, capacitance)
    return float(2.0 / np.pi * np.trapezoid(values * weight, angle))


def series_capacitance(first, second):
    """Two capacitors in series."""
    return first * second / (first + second)


# Tuning

def tuning_slopes(tune, frequencies):
    """Slope of each tuning step in hertz per volt."""
    return np.diff(np.asarray(frequencies, dtype=float)) / np.diff(np.asarray(tune, dtype=float))


def centre_slope(slopes):
    """Mean of the two tuning steps on either side of the centre tune voltage."""
    index = TUNE.index(CENTRE_TUNE)
    return float(np.mean(slopes[index - 1:index + 1]))


def band_overlap(first, second):
    """Overlap in hertz of the frequency ranges that two codes tune over.

    Negative values are gaps. The order of the codes does not matter.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size < 2 or second.size < 2:
        raise MeasureError("a tuning curve needs at least two points")
    return float(min(first.max(), second.max()) - max(first.min(), second.min()))


def least_overlap(curves):
    """Least overlap of adjacent codes, and the lower code of that pair."""
    overlaps = [band_overlap(curves[code], curves[code + 1]) for code in range(len(curves) - 1)]
    code = int(np.argmin(overlaps))
    return overlaps[code], code


# Phase noise

def white_phase_noise(current_density, charge, offset):
    """Phase noise, as a ratio per hertz, from a white current across the tank.

    L(df) = Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 (2 pi df)^2)

    current_density is the one-sided density in A^2/Hz, and q_max the charge
    swing C V of the tank at its amplitude.
    """
    ratio = ISF_RMS_SQUARED * current_density / (2 * charge ** 2 * (2 * np.pi * offset) ** 2)
    return ratio


def frequency_noise_phase_noise(frequency_density, offset):
    """Phase noise (as a ratio) from a frequency noise density in Hz^2/Hz.

    L(df) = S_f(df) / (2 df^2)
    """
    return frequency_density / (2 * np.asarray(offset, dtype=float) ** 2)


def leeson(noise_factor, temperature, power, frequency, quality, offset):
    """Leeson's phase noise (as a ratio) without its flicker corner.

    L(df) = (2 F k T / P) (f0 / (2 Q df))^2
    """
    return (2 * noise_factor * BOLTZMANN * temperature / power
            * (frequency / (2 * quality * np.asarray(offset, dtype=float))) ** 2)


def dbc(ratio):
    return 10.0 * np.log10(ratio)


# Records

def read_raw(path):
    """Read the plots of an ngspice ASCII raw file as (name, {vector: array})."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            names = [lines[index + 1 + k].split()[1] for k in range(count)]
        except (KeyError, ValueError, IndexError):
            raise MeasureError(f"{path}, line {index + 1}: garbled raw header") from None
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise MeasureError(f"{path}, line {index + 1}: no values")
        index += 1
        tokens = []
        while index < len(lines) and not lines[index].startswith("Title:"):
            tokens.extend(lines[index].split())
            index += 1
        if len(tokens) != points * (count + 1):
            raise MeasureError(
                f"{path}: plot {header.get('Plotname', '?')} holds {len(tokens)} "
                f"fields, {points * (count + 1)} expected, so it looks cut short")
        try:
            values = np.array([float(token.split(",")[0]) for token in tokens]).reshape(points, count + 1)
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: a value is not finite")
        columns = {}
        for k, name in enumerate(names):
            columns.setdefault(name, []).append(values[:, k + 1])
        plots.append((header.get("Plotname", ""), columns))
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def device_noise(columns, prefix="onoise_"):
    """Noise of each device in V^2/Hz, from the vectors of a noise1 plot.

    ngspice lists every device once in total and once for each of its noise
    generators, under the device's name with a suffix; only the totals are
    taken. A name listed twice is added up.
    """
    names = {name for name in columns if name.startswith(prefix) and name != prefix + "spectrum"}
    parts = {name for name in names
             if any(name != other and name.startswith(other + "_") for other in names)}
    noise = {}
    for name in sorted(names - parts):
        noise[name[len(prefix):]] = sum(np.asarray(column) ** 2 for column in columns[name])
    if not noise:
        raise MeasureError("the noise record lists no device")
    return noise


# Netlist

def subcircuits(text):
    """Subcircuits of a SPICE text: name -> (ports, [(instance, nets, model)])."""
    cells = {}
    current = None
    for line in _joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            cells[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            cells[current][1].append((keyword, nodes[:-1], nodes[-1]))
        elif current and keyword[0] == "r":
            cells[current][1].append((keyword, [field.lower() for field in fields[1:3]], "r"))
    return cells


def flatten(cells, top, prefix="", mapping=None):
    """Leaf devices under top as (path, nets, model), nets named in top."""
    ports, instances = cells[top]
    mapping = mapping or {}
    leaves = []
    for name, nodes, model in instances:
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in cells:
            inner_ports = cells[model][0]
            leaves += flatten(cells, model, f"{prefix}{name}.", dict(zip(inner_ports, nets)))
        else:
            leaves.append((prefix + name, nets, model))
    return leaves


def core_groups(netlist_text):
    """Noise group of each device of vco_core, by the nets that it touches."""
    cells = subcircuits(netlist_text)
    if "vco_core" not in cells:
        raise MeasureError("the netlist holds no vco_core")
    groups = {}
    for path, nets, model in flatten(cells, "vco_core"):
        names = [net.replace(".", "_") for net in nets]
        if any(name.endswith(("gate_p", "gate_n")) for name in names):
            group = "pair"
        elif any(name.endswith(("gate_vp", "gate_vn")) for name in names):
            group = "varactor"
        else:
            group = "switches"
        groups[path] = group
    return groups


def bias_groups(netlist_text):
    """Noise group of each device of vco_bias: varactor for the vvar generator.

    A device belongs to the generator when a channel or resistor terminal
    lies on a generator net, or on a net outside the mirror's that a
    generator device reaches the same way, such as the inner nodes of the
    copy's stacks.
    """
    cells = subcircuits(netlist_text)
    if "vco_bias" not in cells:
        raise MeasureError("the netlist holds no vco_bias")
    devices = flatten(cells, "vco_bias")
    channels = {}
    for path, nets, model in devices:
        names = [net.replace(".", "_") for net in nets]
        channels[path] = [names[0], names[2]] if model.startswith("sg13_") and len(names) >= 3 else names[:2]
    generator = set(GENERATOR_NETS)
    members = set()
    while True:
        found = {path for path, terminals in channels.items() if generator.intersection(terminals)}
        if found == members:
            break
        members = found
        for path in members:
            generator.update(net for net in channels[path] if net not in MIRROR_NETS)
    return {path: "varactor" if path in members else "bias" for path in channels}


def noise_group(device, core, bias):
    """Group of a device named as in a noise record (n.xdut.xcore.x0.nsg13_lv_pmos)."""
    parts = device.split(".")
    path = ".".join(parts[1:-1])
    if path.startswith("xdut.xcoil"):
        return "inductor"
    if path == "xdut.xcore" or path.startswith("xdut.xcore."):
        inner = path[len("xdut.xcore."):] or parts[-1]
        for name, group in core.items():
            if inner == name or inner.startswith(name + "."):
                return group
        raise MeasureError(f"core device {device} is not in the netlist")
    if path.startswith("xdut.xbias."):
        leaf = path.split(".")[2]
        if leaf not in bias:
            raise MeasureError(f"bias device {device} is not in the netlist")
        return bias[leaf]
    if path.startswith(("xdut.xbuffer", "xdiv")):
        return "buffers"
    if parts[-1] == "rtune":
        return "varactor"
    return "bench"


# Simulation

class Corner:
    """The corner that signoff set, and the files that it gave."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise MeasureError(f"corner setting is not a number: {error}") from None
        except OSError as error:
            raise MeasureError(f"cannot read {error.filename}: {error.strerror}") from None
        self.root = Path.cwd()


def header_at(header, temperature=None, vdd=None, typical=False):
    """The corner's header with its temperature, supply or process replaced."""
    text = header
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", text)
        if count != 1:
            raise MeasureError("the header holds no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise MeasureError("the header holds no single .param vdd line")
    if typical:
        for pattern, typical_section in ((r"mos_(ss|ff|sf|fs|tt)\b", "mos_tt"),
                                         (r"res_(wcs|bcs|typ)\b", "res_typ"),
                                         (r"cap_(wcs|bcs|typ)\b", "cap_typ"),
                                         (r"hbt_(wcs|bcs|typ)\b", "hbt_typ"),
                                         (r"dio_(ss|ff|sf|fs|tt)\b", "dio_tt")):
            text = re.sub(pattern, typical_section, text)
    return text


def fixture(root, netlist):
    """bench/fixture.spice without its includes of cells that the netlist holds."""
    defined = set(subcircuits(netlist))
    lines = []
    for line in (root / "bench" / "fixture.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            included = (root / fields[1]).read_text()
            if set(subcircuits(included)) & defined:
                continue
            line = f".include {root / fields[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def schematic_netlist(root, netlist):
    """The netlist with the drawn core replaced by its schematic."""
    text = re.sub(r"(?ims)^\.subckt\s+vco_core\b.*?^\.ends\b[^\n]*\n", "", netlist)
    if "vco_core" in subcircuits(text):
        raise MeasureError("cannot remove vco_core from the netlist")
    schematic = root / "build" / "netlist" / "vco_core.spice"
    try:
        return text + "\n" + schematic.read_text()
    except OSError:
        raise MeasureError(f"{schematic} is missing (make layout builds it)") from None


def run_deck(corner, name, text):
    """Run one deck in the run folder; a failed run or an ngspice error fails.

    ngspice's notes go to stderr and can land inside a line of stdout, so the
    two are kept apart and only stdout is parsed.
    """
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    notes = corner.folder / f"{name}.err"
    with open(log, "w") as output, open(notes, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                                stdout=output, stderr=errors)
    text = log.read_text()
    both = text + notes.read_text()
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted|timestep too small", both):
        raise MeasureError(f"ngspice failed on {name}.sp; see {log} and {notes}")
    return text


def deck(title, header, netlist, root, parameters, body, test_current=True):
    """A deck of the macro in its bench fixture, with the AC test current."""
    probe = ["* Differential test current across the tank pins",
             "Iac ind_n ind_p dc 0 ac 1"] if test_current else []
    return "\n".join([title, header, netlist, f".param {parameters}",
                      fixture(root, netlist)] + probe + [body, ".end", ""])


def tank_points(corner, name, header, netlist, points, names):
    """Admittance of the tank pins at each (band, tune, vdd) point.

    Each point is an operating point and an AC run, with the sources altered
    in place so that the operating point starts from the one before.
    """
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    start, stop, count = AC_SWEEP
    for index, (band, tune, vdd) in enumerate(points):
        for bit in range(4):
            control.append(f"alter vband{bit} dc = {vdd * ((band >> bit) & 1):g}")
        control += [f"alter vtune dc = {tune:g}", f"alter vdd dc = {vdd:g}", "op",
                    f"let vgs_p = v({names['gate_vp']}) - v(vtune)",
                    f"let vgs_n = v({names['gate_vn']}) - v(vtune)",
                    f"echo model_op {index} $&vgs_p $&vgs_n",
                    f"ac lin {count} {start:g} {stop:g}",
                    "let vd = v(ind_p) - v(ind_n)",
                    "let y = 1 / vd",
                    "let y_re = real(y)", "let y_im = imag(y)",
                    f"let gvp = v({names['gate_vp']}) / v(ind_p)",
                    "let gvp_abs = abs(gvp)",
                    f"let gp = v({names['gate_p']}) / v(ind_n)",
                    f"let gn = v({names['gate_n']}) / v(ind_p)",
                    "let gp_phase = cph(gp)", "let gn_phase = cph(gn)",
                    f"wrdata {name}_{index}.txt y_re y_im gvp_abs gp_phase gn_phase",
                    "destroy all"]
    control.append(".endc")
    parameters = f"band={points[0][0]} bias={CENTRE_BIAS} vtune_v={points[0][1]} en_start=1 t_en=1n kick=0"
    log = run_deck(corner, name, deck(f"rhotank model tank {name}", header, netlist,
                                      corner.root, parameters, "\n".join(control)))
    operating = {}
    for match in re.finditer(r"(?m)^model_op (\d+) (\S+) (\S+)\s*$", log):
        operating[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    results = []
    for index, point in enumerate(points):
        if index not in operating:
            raise MeasureError(f"{name}: no operating point for point {index}")
        data = measure.read_wrdata(corner.folder / f"{name}_{index}.txt", scale="frequency")
        results.append({
            "point": point,
            "frequency": data["frequency"],
            "admittance": data["y_re"] + 1j * data["y_im"],
            "gate_ratio": data["gvp_abs"],
            "phase": 0.5 * (data["gp_phase"] + data["gn_phase"]),
            "vgs": operating[index],
        })
    return results


def devices(corner):
    """Varactor C-V, coupling capacitor and inductor at the corner."""
    lines = ["rhotank model devices", corner.header, corner.netlist,
             f".include {corner.root / 'spice' / 'inductor.spice'}",
             "Vgate gate 0 dc 0 ac 1", "Vtune tune 0 dc 0",
             f"Xvaractor tune gate tune tune {VARACTOR}",
             "Vcoupling coupling 0 dc 0 ac 1", f"Xcoupling coupling 0 {VARACTOR_COUPLING}",
             "Vcoil coil 0 dc 0 ac 1", "Xcoil coil 0 inductor",
             ".control", "set num_threads=1"]
    frequency = VARACTOR_TEST_FREQUENCY
    lines += ["op", f"ac lin 1 {frequency:g} {frequency:g}",
              "let zc = -1 / i(vcoupling)", "let zl = -1 / i(vcoil)",
              "print real(zc) imag(zc) real(zl) imag(zl)",
              "destroy all"]
    for index, voltage in enumerate(VARACTOR_SWEEP):
        lines += [f"alter vgate dc = {voltage:g}", "op", f"ac lin 1 {frequency:g} {frequency:g}",
                  "let c = -imag(i(vgate))", f"echo model_cv {index} $&c", "destroy all"]
    lines += [".endc", ".end", ""]
    log = run_deck(corner, "model_devices", "\n".join(lines))
    values = {}
    for name in ("real(zc)", "imag(zc)", "real(zl)", "imag(zl)"):
        match = re.search(rf"(?m)^{re.escape(name)} = (\S+)", log)
        if not match:
            raise MeasureError(f"model_devices: {name} is not printed")
        values[name] = float(match.group(1))
    omega = 2 * math.pi * frequency
    coupling = -1.0 / (omega * values["imag(zc)"])
    inductance = values["imag(zl)"] / omega
    resistance = values["real(zl)"]
    cv = {}
    for match in re.finditer(r"(?m)^model_cv (\d+) (\S+)\s*$", log):
        cv[int(match.group(1))] = float(match.group(2)) / omega
    if len(cv) != len(VARACTOR_SWEEP):
        raise MeasureError(f"model_devices: {len(cv)} of {len(VARACTOR_SWEEP)} C-V points")
    capacitance = np.array([cv[k] for k in range(len(VARACTOR_SWEEP))])
    return {"coupling": coupling, "inductance": inductance, "resistance": resistance,
            "cv": (VARACTOR_SWEEP.astype(float), capacitance)}


def transients(corner, supply):
    """Transistor transients at the centre codes.

    One runs as the corner has it, two with a common-mode current into the
    tank either way, and one at the second pushing supply.
    """
    records = [("centre", 0.0, corner.vdd), ("common_up", COMMON_CURRENT, corner.vdd),
               ("common_down", -COMMON_CURRENT, corner.vdd), ("supply", 0.0, supply)]
    body = ["* Common-mode test current, half at each tank pin",
            ".param common_current=0",
            "Icommon_p 0 ind_p dc {common_current/2}",
            "Icommon_n 0 ind_n dc {common_current/2}",
            "* Trapezoidal steps of 5 ps, as the frequency benches take",
            ".options method=trap",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save v(ind_p) v(ind_n) i(vdd)"]
    for index, (name, current, vdd) in enumerate(records):
        if index:
            body += [f"alterparam common_current={current:g}", f"alterparam vdd={vdd:g}", "reset"]
        body += ["tran 5p 23n 12n 5p", f"wrdata model_{name}.txt v(ind_p) v(ind_n) i(vdd)"]
    body.append(".endc")
    parameters = (f"band={CENTRE_BAND} bias={CENTRE_BIAS} vtune_v={CENTRE_TUNE} "
                  "en_start=1 t_en=1n kick=4m")
    run_deck(corner, "model_transients",
             deck("rhotank model transients", corner.header, corner.netlist, corner.root,
                  parameters, "\n".join(body), test_current=False))
    results = {}
    for name, current, vdd in records:
        data = measure.read_wrdata(corner.folder / f"model_{name}.txt")
        results[name] = dict(oscillation(data), current=current, vdd=vdd)
    return results


def oscillation(data):
    """Frequency, differential amplitude and mean common mode of a record."""
    time = data["time"]
    positive, negative = benches.vector(data, "v(ind_p)"), benches.vector(data, "v(ind_n)")
    frequency = benches.tank_frequency(data)
    edges = measure.crossings(time, positive - negative, 0.0, "rise")
    cycles = benches.FREQUENCY_CYCLES
    start, stop = edges[-(cycles + 1)], edges[-1]
    grid = np.linspace(start, stop, 64 * cycles, endpoint=False)
    differential = np.interp(grid, time, positive - negative)
    phasor = 2.0 / grid.size * np.sum(differential * np.exp(-2j * np.pi * frequency * (grid - start)))
    common = np.mean(np.interp(grid, time, 0.5 * (positive + negative)))
    return {"frequency": frequency, "amplitude": float(abs(phasor)), "common": float(common)}


def noise_runs(corner, frequency, names):
    """Noise of the centre point: at the carrier, and at low offsets."""
    start, stop = OFFSETS[0], OFFSETS[-1]
    per_decade = round((len(OFFSETS) - 1) / math.log10(stop / start))
    body = [
        "* Varactor drive: both gates against the tune line",
        f"Bcontrol control 0 v = v({names['gate_vp']}) + v({names['gate_vn']}) - 2 * v(vtune)",
        "Rcontrol control 0 1G",
        ".control", "set num_threads=1", "set filetype=ascii", "op",
        f"noise v(ind_p, ind_n) Iac lin 1 {frequency:g} {frequency:g} 1",
        "setplot noise1", "write model_noise_carrier.raw", "destroy all",
        f"noise v(control) Iac dec {per_decade} {start:g} {stop:g} 1",
        "setplot noise1", "write model_noise_control.raw", "destroy all",
        f"noise v(ind_p) Iac dec {per_decade} {start:g} {stop:g} 1",
        "setplot noise1", "write model_noise_common.raw",
        ".endc"]
    parameters = f"band={CENTRE_BAND} bias={CENTRE_BIAS} vtune_v={CENTRE_TUNE} en_start=1 t_en=1n kick=0"
    run_deck(corner, "model_noise", deck("rhotank model noise", corner.header, corner.netlist,
                                         corner.root, parameters, "\n".join(body)))
    records = {}
    for record in ("carrier", "control", "common"):
        plots = read_raw(corner.folder / f"model_noise_{record}.raw")
        records[record] = plots[0][1]
    return records


# The model

def node_names(netlist):
    """Flat names of the probed core nets, extracted or schematic."""
    cells = subcircuits(netlist)
    ports, instances = cells["vco_core"]
    nets = {node for _, nodes, _ in instances for node in nodes}
    if "xtank_gate_vp" in nets:
        inner = {"gate_vp": "xtank_gate_vp", "gate_vn": "xtank_gate_vn",
                 "gate_p": "xpair_gate_p", "gate_n": "xpair_gate_n"}
    else:
        inner = {"gate_vp": "xtank.gate_vp", "gate_vn": "xtank.gate_vn",
                 "gate_p": "xpair.gate_p", "gate_n": "xpair.gate_n"}
    return {key: f"xdut.xcore.{value}" for key, value in inner.items()}


def model_frequency(point, device, amplitude):
    """Model frequency of one tank point at a differential amplitude."""
    voltages, capacitance = device["cv"]
    frequencies = point["frequency"]
    core = point["admittance"] - inductor_admittance(2 * np.pi * frequencies,
                                                     device["inductance"], device["resistance"])
    small_signal = oscillation_frequency(frequencies, core, device["inductance"], device["resistance"])

    # Large-signal varactor capacitance on each side
    correction = 0.0
    for vgs in point["vgs"]:
        gate_amplitude = 0.5 * amplitude * np.interp(small_signal, frequencies, point["gate_ratio"])
        small = np.interp(vgs, voltages, capacitance)
        large = describing_capacitance(voltages, capacitance, vgs, gate_amplitude)
        correction += 0.25 * (series_capacitance(device["coupling"], large)
                             - series_capacitance(device["coupling"], small))
    return oscillation_frequency(frequencies, core, device["inductance"], device["resistance"],
                                 point["phase"], correction)


def run(corner):
    names = node_names(corner.netlist)
    device = devices(corner)
    supply = corner.vdd + SUPPLY_STEP
    if supply > SUPPLY_RANGE[1] + 1e-9:
        supply = corner.vdd - SUPPLY_STEP
    swing = transients(corner, supply)
    centre = swing["centre"]
    amplitude = centre["amplitude"]
    emit("amplitude_v", amplitude)
    emit("inductance_nh", device["inductance"] * 1e9)
    emit("inductor_resistance_ohm", device["resistance"])

    # Tuning curves of every code, and the centre point at the second supply
    points = [(band, tune, corner.vdd) for band in BANDS for tune in TUNE]
    points.append((CENTRE_BAND, CENTRE_TUNE, supply))
    results = tank_points(corner, "model_tank", corner.header, corner.netlist, points, names)
    frequencies = [model_frequency(result, device, amplitude) for result in results[:-1]]
    curves = np.array(frequencies).reshape(len(BANDS), len(TUNE))
    write_curves(corner.folder / "model_tuning.txt", curves)

    # Centre point against the transistors
    f_model = curves[CENTRE_BAND, TUNE.index(CENTRE_TUNE)]
    f_transistor = centre["frequency"]
    emit("freq_ghz", f_model / 1e9)
    emit("transistor_freq_ghz", f_transistor / 1e9)
    emit("freq_error_pct", abs(f_model / f_transistor - 1.0) * 100)

    # Overlap and KVCO
    overlap, code = least_overlap(curves)
    emit("overlap_mhz", overlap / 1e6)
    print(f"# least overlap between codes {code} and {code + 1}")
    slopes = tuning_slopes(TUNE, curves[CENTRE_BAND])
    emit("kvco_mhz_v", abs(curves[CENTRE_BAND, -1] - curves[CENTRE_BAND, 0]) / (TUNE[-1] - TUNE[0]) / 1e6)
    emit("kvco_min_mhz_v", np.abs(slopes).min() / 1e6)
    emit("kvco_max_mhz_v", np.abs(slopes).max() / 1e6)

    # Pushing and its causes
    pushing(results[CENTRE_BAND * len(TUNE) + TUNE.index(CENTRE_TUNE)], results[-1], f_model,
            device, swing, slopes)

    # Drift with temperature, supply, process and extraction at the coverage ends
    margins(corner, device, amplitude, names, curves)

    # Phase noise at the centre codes
    phase_noise(corner, device, swing, curves, f_model, names)


def pushing(point, other, here, device, swing, slopes):
    """Supply pushing of the centre point, split by cause, in MHz/V with sign.

    The tank points at the two supplies hold the amplitude of the centre
    transient. Of their difference, the part that vvar explains is its
    change of gate bias times the tuning slope, and the rest is the tank
    common mode through the junction capacitances. The amplitude part is the
    varactor's describing function at the amplitude of the second transient.
    Whatever the transistors show beyond these is the residual.
    """
    centre, second = swing["centre"], swing["supply"]
    step = second["vdd"] - centre["vdd"]
    amplitude, amplitude_second = centre["amplitude"], second["amplitude"]
    fixed = model_frequency(other, device, amplitude) - here
    slope = centre_slope(slopes)
    gate_bias = np.mean(other["vgs"]) - np.mean(point["vgs"])
    vvar = -slope * gate_bias
    swing_part = model_frequency(point, device, amplitude_second) - here
    transistor = second["frequency"] - centre["frequency"]
    emit("pushing_fixed_amplitude_mhz_v", abs(fixed / step) / 1e6)
    emit("pushing_transistor_mhz_v", transistor / step / 1e6)
    emit("pushing_model_mhz_v", (fixed + swing_part) / step / 1e6)
    emit("pushing_vvar_mhz_v", vvar / step / 1e6)
    emit("pushing_common_mode_mhz_v", (fixed - vvar) / step / 1e6)
    emit("pushing_amplitude_mhz_v", swing_part / step / 1e6)
    emit("pushing_residual_mhz_v", (transistor - fixed - swing_part) / step / 1e6)
    emit("amplitude_per_supply", (amplitude_second - amplitude) / step)


def margins(corner, device, amplitude, names, curves):
    """Split of each coverage end's margin among process, supply, temperature and extraction."""
    ends = [(band, tune) for band, tune in COVERAGE_ENDS.values()] + [(CENTRE_BAND, CENTRE_TUNE)]

    def at(name, header, netlist, vdd):
        points = [(band, tune, vdd) for band, tune in ends]
        names_here = node_names(netlist)
        return [model_frequency(r, device, amplitude)
                for r in tank_points(corner, name, header, netlist, points, names_here)]

    room = at("model_room", header_at(corner.header, temperature=27), corner.netlist, corner.vdd)
    nominal_supply = at("model_nominal", header_at(corner.header, temperature=27, vdd=1.2),
                        corner.netlist, 1.2)
    typical = at("model_typical", header_at(corner.header, temperature=27, vdd=1.2, typical=True),
                 corner.netlist, 1.2)
    schematic = at("model_schematic", corner.header, schematic_netlist(corner.root, corner.netlist),
                   corner.vdd)
    cold = at("model_cold", header_at(corner.header, temperature=TEMPERATURES[0]), corner.netlist, corner.vdd)
    hot = at("model_hot", header_at(corner.header, temperature=TEMPERATURES[-1]), corner.netlist, corner.vdd)

    here = [curves[band, TUNE.index(tune)] for band, tune in ends]
    for index, (end, limit) in enumerate((("low", COVERAGE_LIMITS["low"]), ("high", COVERAGE_LIMITS["high"]))):
        sign = 1.0 if end == "low" else -1.0
        emit(f"coverage_{end}_ghz", here[index] / 1e9)
        emit(f"margin_{end}_mhz", sign * (limit - here[index]) / 1e6)
        emit(f"margin_{end}_typical_mhz", sign * (limit - typical[index]) / 1e6)
        emit(f"margin_{end}_process_mhz", -sign * (nominal_supply[index] - typical[index]) / 1e6)
        emit(f"margin_{end}_supply_mhz", -sign * (room[index] - nominal_supply[index]) / 1e6)
        emit(f"margin_{end}_temperature_mhz", -sign * (here[index] - room[index]) / 1e6)
        emit(f"margin_{end}_extraction_mhz", -sign * (here[index] - schematic[index]) / 1e6)
    centre = here[-1]
    emit("temperature_drift_ppm_c", (hot[-1] - cold[-1]) / centre / (TEMPERATURES[-1] - TEMPERATURES[0]) * 1e6)
    emit("extraction_shift_pct", (centre / schematic[-1] - 1.0) * 100)


def phase_noise(corner, device, swing, curves, frequency, names):
    """Phase-noise estimate at the centre codes, with its budget."""
    centre = swing["centre"]
    kelvin = corner.temperature + 273.15
    records = noise_runs(corner, frequency, names)
    groups = core_groups(corner.netlist)
    bias_group = bias_groups(corner.netlist)

    # White noise at the carrier, as a current across the tank
    carrier = records["carrier"]
    gain = (np.asarray(carrier["onoise_spectrum"][0]) / np.asarray(carrier["inoise_spectrum"][0]))[0]
    tank_current = {name: float(value[0]) / gain ** 2 for name, value in device_noise(carrier).items()}
    capacitance = tank_capacitance(frequency, device["inductance"], device["resistance"])
    charge = capacitance * centre["amplitude"]

    # Low-frequency noise on the varactor drive and on the tank common mode
    slope = centre_slope(tuning_slopes(TUNE, curves[CENTRE_BAND]))
    drive_sensitivity = -0.5 * slope
    up, down = swing["common_up"], swing["common_down"]
    common_sensitivity = (up["frequency"] - down["frequency"]) / (up["common"] - down["common"])
    emit("common_mode_step_mv", (up["common"] - down["common"]) * 1e3)
    emit("kvco_centre_mhz_v", abs(slope) / 1e6)
    emit("common_mode_sensitivity_mhz_v", common_sensitivity / 1e6)
    control = device_noise(records["control"])
    common = device_noise(records["common"])
    offsets = np.asarray(records["control"]["frequency"][0])
    if not np.allclose(offsets, OFFSETS, rtol=1e-6):
        raise MeasureError("the low-frequency noise record does not hold the offsets asked for")

    # Phase noise of each device by term, grouped, and by path
    spectrum = {group: np.zeros_like(offsets) for group in NOISE_GROUPS}
    paths = {name: np.zeros_like(offsets) for name, _, _ in NOISE_PATHS}
    group_of = {name: noise_group(name, groups, bias_group)
                for name in set(tank_current) | set(control) | set(common)}
    for name, group in group_of.items():
        terms = {"white": white_phase_noise(tank_current.get(name, 0.0), charge, offsets),
                 "drive": frequency_noise_phase_noise(drive_sensitivity ** 2 * control.get(name, 0.0), offsets),
                 "common": frequency_noise_phase_noise(common_sensitivity ** 2 * common.get(name, 0.0), offsets)}
        spectrum[group] = spectrum[group] + sum(terms.values())
        for path, term, member in NOISE_PATHS:
            if member(name, group):
                paths[path] = paths[path] + terms[term]
    total = sum(spectrum.values())

    def at(density):
        return float(np.interp(np.log10(OFFSET), np.log10(offsets), density))

    at_offset = at(total)
    emit("pn_1mhz_dbc_hz", dbc(at_offset))
    print("# phase noise is an estimate from .noise at the operating point")
    for group in NOISE_GROUPS:
        emit(f"pn_share_{group}_pct", 100 * at(spectrum[group]) / at_offset)
    for path, _, _ in NOISE_PATHS:
        emit(f"pn_path_{path}_dbc_hz", dbc(max(at(paths[path]), 1e-30)))
    write_spectrum(corner.folder / "model_phase_noise.txt", offsets, total, spectrum)

    # Leeson from the amplitude, the tank conductance and the noise factor
    passive = sum(value for name, value in tank_current.items() if group_of[name] != "pair")
    conductance = passive / (4 * BOLTZMANN * kelvin)
    factor = sum(tank_current.values()) / passive
    power = centre["amplitude"] ** 2 / 2 * conductance
    quality = 2 * math.pi * frequency * capacitance / conductance
    emit("tank_conductance_ms", conductance * 1e3)
    emit("tank_q", quality)
    emit("noise_factor", factor)
    emit("leeson_1mhz_dbc_hz", dbc(leeson(factor, kelvin, power, frequency, quality, OFFSET)))


def write_curves(path, curves):
    lines = ["band " + " ".join(f"tune_{tune:.1f}" for tune in TUNE)]
    for band, row in zip(BANDS, curves):
        lines.append(f"{band} " + " ".join(f"{value:.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path, offsets, total, spectrum):
    lines = ["offset_hz total_dbc_hz " + " ".join(f"{group}_dbc_hz" for group in NOISE_GROUPS)]
    for k, offset in enumerate(offsets):
        values = [total[k]] + [spectrum[group][k] for group in NOISE_GROUPS]
        lines.append(f"{offset:.6e} " + " ".join(
            f"{dbc(value):.3f}" if value > 0 else "-inf" for value in values))
    path.write_text("\n".join(lines) + "\n")


def emit(name, value):
    benches.emit(name, float(value))


def _single_root(x, y, what):
    """The one sign change of y over x, by linear interpolation."""
    changes = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if len(changes) != 1:
        raise MeasureError(f"{what} changes sign {len(changes)} times over "
                           f"{x[0]:.4g} to {x[-1]:.4g}; one change needed")
    k = changes[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhotank.model")
    parser.parse_args(argv)
    return measure.exit_status(lambda: run(Corner()))


if __name__ == "__main__":
    sys.exit(main())
