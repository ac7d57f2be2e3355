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


def path_cap_f(folder, header, netlist):
    """Capacitance of a capbank path from plate a to plate b at f_lo, with run high so that the reset is off."""
    deck = f"""olesift model: capacitance
{header_lines(header, netlist)}
vsupply vdd 0 {{vdd}}
vrun run 0 {{vdd}}
vpath a1 0 dc 0 ac 1
xcap a1 0 0 0 0 0 0 0 run vdd 0 capbank
.control
ac lin 1 433.92meg 433.92meg
let cap = abs(imag(i(vpath)))/(2*pi*433.92e6)
echo path_cap_f = $&cap
.endc
.end
"""
    log = run_deck(folder, "capbank", deck)
    return printed(log, "path_cap_f")


def gate_waveforms(folder, header, netlist, f_lo, flat):
    """One LO cycle of the four paths' rf gate voltages from the rise of ph1, with clockgen driving the
    bridge and the code held at 1, so that every path conducts through its a switch."""
    period = 1 / f_lo
    names = [f"xbridge.xp{path}{'_' if flat else '.'}ga" for path in range(1, 5)]
    deck = f"""olesift model: rf gate timing
{header_lines(header, netlist)}
.param tck={period / 2}
vsupply vdd 0 {{vdd}}
vckp ckp_s 0 pulse(0 {{vdd}} 1n 50p 50p {{tck/2-50p}} {{tck}})
vckn ckn_s 0 pulse({{vdd}} 0 1n 50p 50p {{tck/2-50p}} {{tck}})
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en 0 pwl(0 0 2n 0 2.05n {{vdd}})
vcode code 0 {{vdd}}
rrf rf 0 25
xclock ckp ckn en ph1 ph2 ph3 ph4 lo_clk run vdd 0 clockgen
xbridge rf a1 a2 a3 a4 b1 b2 b3 b4 ph1 ph2 ph3 ph4 code run vdd 0 bridge
xcap a1 a2 a3 a4 b1 b2 b3 b4 run vdd 0 capbank
.options klu
.control
set num_threads=1
save v(ph1) {' '.join(f'v({name})' for name in names)}
tran 5p 40n 0 25p
wrdata gates.txt v(ph1) {' '.join(f'v({name})' for name in names)}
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
    return gates


def wiring_ohm(folder, header):
    """Drawn wiring in a path's loop at the corner: rf trunk, ground return and both plates' wiring."""
    include = ROOT / "build/layout/bridge_wiring.spice"
    if not include.exists():
        raise BlockError(f"{include} is missing; make layout writes it")
    deck = f"""olesift model: wiring
{header_lines(header)}
.include {include}
itrunk 0 rf 1
vtrunk rf_b 0 0
iground 0 vss_b 1
vground vss 0 0
ia 0 ba1 1
va ca1 0 0
ib 0 bb1 1
vb cb1 0 0
xwire rf rf_b vss vss_b ba1 ba2 ba3 ba4 bb1 bb2 bb3 bb4 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 bridge_wiring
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
    wiring = wiring_ohm(folder, header)
    gates = gate_waveforms(folder, header, netlist, f_lo, flat)
    gate_volts, rf_ohm_curve = rf_switch_curve(folder, header)
    return {
        "rf_switch_ohm": rf_ohm,
        "plate_switch_ohm": plate_ohm,
        "rf_gate_f": rf_gate,
        "plate_gate_f": plate_gate,
        "wiring_ohm": wiring,
        "path_cap_f": cap,
        "gate_v": gates.tolist(),
        "curve_gate_v": gate_volts.tolist(),
        "curve_ohm": rf_ohm_curve.tolist(),
        "extracted": flat,
    }
