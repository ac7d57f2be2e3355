"""Parameters of the model from block runs at one corner.

Each run includes the corner's models ($SIGNOFF_HEADER, which also sets vdd and the temperature)
and the configured cells ($SIGNOFF_NETLIST, where the bridge is its extraction when the
configuration draws it), so the model meets the transistors at the same corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import rfmeasure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SAMPLES_PER_CYCLE = 512


class BlockError(Exception):
    """A block run failed or gave no figure."""


# ngspice settings of the sign-off runs, for block runs made outside them
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def spice_environment(folder):
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        init = folder / "spice"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(init)
    return environment


def run_deck(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=spice_environment(folder))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if done.returncode != 0 or errors:
        raise BlockError(f"{name} run failed in {folder}: {errors[:2] or done.returncode}")
    return log


def printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise BlockError(f"the run printed {len(found)} values of {name}")
    return float(found[0])


def bridge_device(instance):
    """A switch of circuits/bridge.spice as written there (model and sizes), for a run of its own."""
    for line in (ROOT / "circuits/bridge.spice").read_text().split("\n"):
        fields = line.split()
        if fields and fields[0] == instance:
            return " ".join(fields[5:])
    raise BlockError(f"no instance {instance} in circuits/bridge.spice")


def header_lines(header, netlist=None):
    lines = [f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    return "\n".join(lines)


def switch_ohm(folder, header):
    """On resistance of an rf switch and a plate switch with their gates at vdd, at 10 mV."""
    deck = f"""olesift model: switch resistance
{header_lines(header)}
vg g 0 {{vdd}}
vrf drf 0 10m
vplate dplate 0 10m
xrf drf g 0 0 {bridge_device('xsa')}
xplate dplate g 0 0 {bridge_device('xta')}
.control
op
let rf = -0.01/i(vrf)
let plate = -0.01/i(vplate)
echo rf_switch_ohm = $&rf
echo plate_switch_ohm = $&plate
.endc
.end
"""
    log = run_deck(folder, "switch", deck)
    return printed(log, "rf_switch_ohm"), printed(log, "plate_switch_ohm")


def rf_switch_curve(folder, header):
    """On resistance of an rf switch against its gate voltage, at 10 mV, from 0 to 2 V in 10 mV steps."""
    deck = f"""olesift model: rf switch against gate voltage
{header_lines(header)}
vg g 0 0
vrf drf 0 10m
xrf drf g 0 0 {bridge_device('xsa')}
.control
dc vg 0 2.0 0.01
wrdata curve.txt -0.01/i(vrf)
.endc
.end
"""
    run_deck(folder, "curve", deck)
    data = np.loadtxt(folder / "curve.txt", ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BlockError("the rf switch curve is garbled")
    return data[:, 0], data[:, 1]


def gate_cap_f(folder, header):
    """Gate capacitance of an rf switch and a plate switch, from the gate current at f_lo."""
    deck = f"""olesift model: gate capacitance
{header_lines(header)}
vrf grf 0 dc {{vdd/2}} ac 1
vplate gplate 0 dc {{vdd/2}} ac 1
xrf 0 grf 0 0 {bridge_device('xsa')}
xplate 0 gplate 0 0 {bridge_device('xta')}
.control
ac lin 1 433.92meg 433.92meg
let rf = abs(imag(i(vrf)))/(2*pi*433.92e6)
let plate = abs(imag(i(vplate)))/(2*pi*433.92e6)
echo rf_gate_f = $&rf
echo plate_gate_f = $&plate
.endc
.end
"""
    log = run_deck(folder, "gate", deck)
    return printed(log, "rf_gate_f"), printed(log, "plate_gate_f")


def path_cap_f(folder, header, netlist, name="capbank"):
    """Capacitance of a capbank path from plate a to plate b at f_lo, with run high so that the reset is off,
    and the corner's MIM matching figure and width offset as the kit sets them."""
    deck = f"""olesift model: capacitance
{header_lines(header, netlist)}
vsupply vdd 0 {{vdd}}
vrun run 0 {{vdd}}
vpath a1 0 dc 0 ac 1
xcap a1 0 0 0 0 0 0 0 run vdd 0 capbank
vmatching matching 0 {{sw_mm_cmim}}
voffset offset 0 {{sw_cap_mim_dw}}
.control
op
let matching = v(matching)
let offset = v(offset)*1e6
echo mim_matching = $&matching
echo mim_dw_um = $&offset
ac lin 1 433.92meg 433.92meg
let cap = abs(imag(i(vpath)))/(2*pi*433.92e6)
echo path_cap_f = $&cap
.endc
.end
"""
    log = run_deck(folder, name, deck)
    return {key: printed(log, key) for key in ("path_cap_f", "mim_matching", "mim_dw_um")}


def mim_units(text=None):
    """Width and length (um) and unit count of a capbank path's MIM capacitor as circuits/capbank.spice draws it."""
    text = (ROOT / "circuits/capbank.spice").read_text() if text is None else text
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) > 3 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            try:
                units = float(sizes.get("m", sizes.get("mult", "1")))
                return float(sizes["w"]), float(sizes["l"]), units
            except (KeyError, ValueError):
                raise BlockError(f"unreadable MIM sizes in {line.strip()!r}") from None
    raise BlockError("no MIM capacitor in the capbank")


def included_path(folder, name):
    return (Path(folder) / name.strip("'\"")).resolve()


def expanded_header(header):
    """The header's lines with every .lib section written out and every include made absolute."""
    header = Path(header)
    lines = []
    for line in header.read_text().split("\n"):
        library = re.match(r"\s*\.lib\s+(\S+)\s+(\S+)\s*$", line, re.I)
        include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if library:
            lines += library_section(included_path(header.parent, library[1]), library[2])
        elif include:
            lines.append(f".include {included_path(header.parent, include[1])}")
        else:
            lines.append(line)
    return lines


def library_section(library, section):
    if not library.exists():
        raise BlockError(f"{library} is missing")
    lines, inside = [], False
    for line in library.read_text().split("\n"):
        if re.match(rf"\s*\.lib\s+{re.escape(section)}\s*$", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.endl\b", line, re.I):
            return lines
        elif inside:
            include = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
            lines.append(f".include {included_path(library.parent, include[1])}" if include else line)
    raise BlockError(f"no section {section} in {library}")


def low_mim_header(header, folder):
    """A copy of the corner's header with the kit's low MIM capacitance in place of its own."""
    text = "\n".join(expanded_header(header)) + "\n"
    text = re.sub(r"parameters_cap_(high|nom)\.spice", "parameters_cap_low.spice", text)
    # the kit has no typical-resistance file with low capacitance, so res_typical__cap_typical stays;
    # the MIM model takes its value from parameters_cap alone
    text = re.sub(r"rescap/res_(high|low)__cap_high", r"rescap/res_\1__cap_low", text)
    if not re.search(r"(?m)^\.include\s+\S*parameters_cap_low\.spice$", text):
        raise BlockError(f"{header} includes no capacitor parameters of the kit")
    for included in re.findall(r"(?m)^\.include\s+(\S+)$", text):
        if not Path(included).exists():
            raise BlockError(f"{included} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header_low_mim.spice"
    path.write_text(text)
    return path


def noise_densities(folder, header, netlist, f_lo=433.92e6):
    """Noise at f_lo of a conducting path (rf switch and plate switch in series, gates at vdd) as an open-circuit
    voltage density, its resistance, and the noise current density of rfbias."""
    deck = f"""olesift model: noise
{header_lines(header, netlist)}
vgate gate 0 {{vdd}}
iswitch 0 rf dc 0 ac 1
xrf rf gate plate 0 {bridge_device('xsa')}
xplate plate gate 0 0 {bridge_device('xta')}
ibias 0 bias dc 0 ac 1
xbias bias 0 rfbias
.control
ac lin 1 {f_lo} {f_lo}
let ohm = real(v(rf))
echo noise_switch_ohm = $&ohm
noise v(rf) iswitch lin 1 {f_lo} {f_lo}
let density = onoise_spectrum*onoise_spectrum
echo noise_switch_v2 = $&density
noise v(bias) ibias lin 1 {f_lo} {f_lo}
let density = inoise_spectrum*inoise_spectrum
echo noise_bias_a2 = $&density
.endc
.end
"""
    log = run_deck(folder, "noise", deck)
    found = {key: printed(log, key) for key in ("noise_switch_ohm", "noise_switch_v2", "noise_bias_a2")}
    # some of the kit's resistor models are noiseless, and rfbias would then drop out of the estimate unseen
    if not found["noise_bias_a2"] > 0 or not found["noise_switch_v2"] > 0:
        raise BlockError(f"a noise source gave no noise: {found}")
    return found


# bridge run in LO cycles after en: the code toggles twice each way and is back at 1 well before the gate
# window of the last three cycles; rf is held through 25 ohm but left open while the plates swap, so that a
# conducting path keeps its voltage and the swaps alone move it
EN_NS = 2.0
CODE_TOGGLE_CYCLES = (4, 6, 8, 10)
RF_OPEN_CYCLES = (2, 13)
BRIDGE_RUN_CYCLES = 17


def swap_kicks(time, phase, plate_a, plate_b, plate_gate, vdd):
    """Step in a path's voltage v_a - v_b at each plate swap, as (up, down) in volts, up where the code turns
    to 1 (the plate switch on a opens, and rf then meets plate a) and down where it turns to 0, each the mean
    over its swaps; and the mean over the swaps of the lowest plate voltage between them, where both plates
    float with the charge that the opening switch releases.

    Each step is the difference between the samples at the rise of the path's own phase before and after
    the swap, so that both are taken with the rf switch off, the swap falling after the path's phase."""
    arrays = [np.asarray(x, dtype=float) for x in (time, phase, plate_a, plate_b, plate_gate)]
    time, phase, plate_a, plate_b, plate_gate = arrays
    if len({len(x) for x in arrays}) != 1 or len(time) < 2:
        raise BlockError("the swap waveforms are empty or of unequal length")
    if not (np.all(np.isfinite(plate_a)) and np.all(np.isfinite(plate_b))):
        raise BlockError("the plate voltages are not finite")
    differential = plate_a - plate_b
    rises = rfmeasure.crossings(time, phase, vdd / 2, rising=True)
    steps = {"up": [], "down": []}
    dips = []
    for direction, rising in (("up", False), ("down", True)):
        # the plate switch on a opens when the code turns to 1 and closes when it turns to 0
        for swap in rfmeasure.crossings(time, plate_gate, vdd / 2, rising=rising):
            before, after = rises[rises < swap], rises[rises > swap]
            if len(before) == 0 or len(after) == 0:
                raise BlockError(f"a plate swap at {swap * 1e9:.2f} ns has no phase on one side")
            if after[0] - before[-1] > 1.5 * np.median(np.diff(rises)):
                raise BlockError(f"the phase stopped around the plate swap at {swap * 1e9:.2f} ns")
            samples = np.interp([before[-1], after[0]], time, differential)
            steps[direction].append(samples[1] - samples[0])
            between = (time > before[-1]) & (time < after[0])
            dips.append(min(np.min(plate_a[between]), np.min(plate_b[between])))
    if not steps["up"] or not steps["down"]:
        raise BlockError(f"the plates did not swap both ways: {len(steps['up'])} up, {len(steps['down'])} down")
    return float(np.mean(steps["up"])), float(np.mean(steps["down"])), float(np.mean(dips))


def gate_waveforms(folder, header, netlist, f_lo, flat):
    """One run of clockgen driving the bridge and capbank: the plate swaps' steps in each path's voltage,
    then one LO cycle of the four paths' rf gate voltages from the rise of ph1, with the code back at 1,
    so that every path conducts through its a switch. Returns (gates, kicks, dips), the kicks (paths x 2) and
    each path's plate dip in volts."""
    period = 1 / f_lo
    separator = "_" if flat else "."
    names = [f"xbridge.xp{path}{separator}ga" for path in range(1, 5)]
    plates = [f"xbridge.xp{path}{separator}gpa" for path in range(1, 5)]

    def at(cycles):
        return EN_NS * 1e-9 + cycles * period

    code = ["0 {vdd}"]
    level = 1
    for toggle in CODE_TOGGLE_CYCLES:
        code.append(f"{at(toggle) - 100e-12:.5g} {{{'vdd' if level else '0'}}} {at(toggle):.5g} {{{'0' if level else 'vdd'}}}")
        level = 1 - level
    if level != 1:
        raise BlockError("the code must end at 1 for the gate window")
    opened, closed = (at(cycles) for cycles in RF_OPEN_CYCLES)
    swap_saves = " ".join(f"v(ph{path}) v(a{path}) v(b{path}) v({plates[path - 1]})" for path in range(1, 5))
    deck = f"""olesift model: rf gate timing and plate swaps
{header_lines(header, netlist)}
.include {capbank_wiring()}
.param tck={period / 2}
vsupply vdd 0 {{vdd}}
vckp ckp_s 0 pulse(0 {{vdd}} 1n 50p 50p {{tck/2-50p}} {{tck}})
vckn ckn_s 0 pulse({{vdd}} 0 1n 50p 50p {{tck/2-50p}} {{tck}})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en 0 pwl(0 0 {EN_NS:g}n 0 {EN_NS + 0.05:g}n {{vdd}})
vcode code 0 pwl({' '.join(code)})
srf rf 0 hold 0 hold_rf
.model hold_rf sw vt=0.5 vh=0 ron=25 roff=1e9
vhold hold 0 pwl(0 1 {opened:.5g} 1 {opened + 10e-12:.5g} 0 {closed:.5g} 0 {closed + 10e-12:.5g} 1)
crf rf 0 1p
xclock ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd 0 clockgen
xbridge rf a1 a2 a3 a4 b1 b2 b3 b4 ph1 ph2 ph3 ph4 code run vdd 0 bridge
xplates a1 a2 a3 a4 b1 b2 b3 b4 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 capbank_wiring
xcap pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 run vdd 0 capbank
.options klu
.control
set num_threads=1
save v(ph1) {' '.join(f'v({name})' for name in names)} {swap_saves}
tran 5p {at(BRIDGE_RUN_CYCLES):.5g} 0 25p
wrdata gates.txt v(ph1) {' '.join(f'v({name})' for name in names)}
wrdata swaps.txt {swap_saves}
.endc
.end
"""
    run_deck(folder, "gates", deck)
    waves = rfmeasure.read_waveforms(folder / "gates.txt", ["ph1", "g1", "g2", "g3", "g4"])
    time, ph1 = waves["ph1"]
    vdd = float(np.max(ph1))
    rises = rfmeasure.crossings(time, ph1, vdd / 2, rising=True)
    rises = rises[rises > time[-1] - 3 * period]
    if len(rises) < 2:
        raise BlockError("ph1 did not run")
    # one whole LO cycle of every rf gate, from the rise of ph1
    phase = rises[0] + period * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    gates = np.array([np.interp(phase, waves[f"g{path + 1}"][0], waves[f"g{path + 1}"][1]) for path in range(4)])
    if np.min(np.max(gates, axis=1)) < vdd / 2:
        raise BlockError("an rf gate did not switch")

    columns = [f"{name}{path}" for path in range(1, 5) for name in ("ph", "a", "b", "gpa")]
    swaps = rfmeasure.read_waveforms(folder / "swaps.txt", columns)
    for path in range(1, 5):
        last = rfmeasure.crossings(*swaps[f"gpa{path}"], vdd / 2, rising=False)
        if len(last) == 0 or last[-1] > min(closed, rises[0]):
            raise BlockError(f"path {path}'s plates did not swap back before rf closed and the gate window began")
    found = np.array([swap_kicks(swaps[f"ph{path}"][0], swaps[f"ph{path}"][1], swaps[f"a{path}"][1],
                                 swaps[f"b{path}"][1], swaps[f"gpa{path}"][1], vdd) for path in range(1, 5)])
    return gates, found[:, :2], found[:, 2]


def layout_include(name):
    """A wiring include that the layout scripts write into build/layout."""
    include = ROOT / "build/layout" / name
    if not include.exists():
        raise BlockError(f"{include} is missing; make layout writes it")
    return include


def capbank_wiring():
    return layout_include("capbank_wiring.spice")


def wiring_ohm(folder, header):
    """Drawn wiring in a path's loop at the corner: rf trunk, ground return and both plates' wiring,
    in the bridge and in capbank."""
    include = layout_include("bridge_wiring.spice")
    deck = f"""olesift model: wiring
{header_lines(header)}
.include {include}
.include {capbank_wiring()}
itrunk 0 rf 1
vtrunk rf_b 0 0
iground 0 vss_b 1
vground vss 0 0
ia 0 ba1 1
va pa1 0 0
ib 0 bb1 1
vb pb1 0 0
xwire rf rf_b vss vss_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 bridge_wiring
xplates ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 capbank_wiring
.control
op
let total = v(rf) + v(vss_b) + v(ba1) + v(bb1)
echo wiring_ohm = $&total
.endc
.end
"""
    return printed(run_deck(folder, "wiring", deck), "wiring_ohm")


def parameters(folder, header, netlist, f_lo=433.92e6):
    """Every parameter that the model takes from block runs, with the wiring from the drawn bridge."""
    text = Path(netlist).read_text()
    for included in re.findall(r"(?im)^\.include\s+(\S+)", text):
        text += Path(included).read_text()
    # the extraction names the bridge's inner nets flat (xp1_ga), the schematic by hierarchy
    flat = re.search(r"\bxp1_ga\b", text) is not None
    rf_ohm, plate_ohm = switch_ohm(folder, header)
    rf_gate, plate_gate = gate_cap_f(folder, header)
    cap = path_cap_f(folder, header, netlist)
    low_mim = path_cap_f(folder, low_mim_header(header, folder), netlist, "capbank_low_mim")
    noise = noise_densities(folder, header, netlist, f_lo)
    wiring = wiring_ohm(folder, header)
    gates, kicks, dips = gate_waveforms(folder, header, netlist, f_lo, flat)
    gate_volts, rf_ohm_curve = rf_switch_curve(folder, header)
    mim_w, mim_l, mim_count = mim_units()
    values = {
        "rf_switch_ohm": rf_ohm,
        "plate_switch_ohm": plate_ohm,
        "rf_gate_f": rf_gate,
        "plate_gate_f": plate_gate,
        "wiring_ohm": wiring,
        "path_cap_f": cap["path_cap_f"],
        "path_cap_low_mim_f": low_mim["path_cap_f"],
        "mim_matching": cap["mim_matching"],
        "mim_dw_um": cap["mim_dw_um"],
        "mim_w_um": mim_w,
        "mim_l_um": mim_l,
        "mim_units": mim_count,
        "gate_v": gates.tolist(),
        "swap_kick_v": kicks.tolist(),
        "swap_dip_v": dips.tolist(),
        "curve_gate_v": gate_volts.tolist(),
        "curve_ohm": rf_ohm_curve.tolist(),
        "extracted": flat,
    }
    values.update(noise)
    return values
