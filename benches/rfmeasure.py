"""RF figures of the filter from transient waveforms: band power, losses, per-chip envelope and wake time."""

import re

import numpy as np

CHIP_CYCLES = 4
CODE_CHIPS = 16


class MeasureError(Exception):
    """The waveform cannot give the figure: missing, too short, garbled or not settled."""


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file, as {name: (time, value)}; every vector must be there and finite."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of {len(names)} vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def _window(time, value, start, stop, points):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def band_power(time, value, start, f_lo, points=4096):
    """Power of v in f_lo +- f_lo/4, from the DFT over one whole code period that starts at start."""
    period = CHIP_CYCLES * CODE_CHIPS / f_lo
    grid, samples = _window(time, value, start, start + period, points)
    spectrum = np.fft.rfft(samples) / points
    frequency = np.fft.rfftfreq(points, grid[1] - grid[0])
    band = (frequency >= 0.75 * f_lo) & (frequency <= 1.25 * f_lo)
    # one-sided power of a real signal, so each bin but DC counts twice
    return float(2 * np.sum(np.abs(spectrum[band]) ** 2))


def last_period_start(end, grid, f_lo):
    """Start of the last whole code period before end, on a chip boundary of the grid."""
    chip = CHIP_CYCLES / f_lo
    start = grid + np.floor((end - grid - CODE_CHIPS * chip) / chip + 1e-9) * chip
    if start < grid:
        raise MeasureError(f"the run ends {(end - grid) * 1e9:.1f} ns after the grid starts, short of a code period")
    return float(start)


def loss_db(thru_power, dut_power):
    if thru_power <= 0 or dut_power <= 0:
        raise MeasureError(f"band power must be positive (thru {thru_power:g}, device {dut_power:g})")
    return 10 * np.log10(thru_power / dut_power)


def last_period_loss_db(waves, grid, f_lo):
    """Loss of the device against the thru over the last whole code period on the grid, with that period's start."""
    start = last_period_start(waves["rf"][0][-1], grid, f_lo)
    thru = band_power(*waves["thru"], start, f_lo)
    device = band_power(*waves["rf"], start, f_lo)
    return loss_db(thru, device), start


def rejection_db(other_loss_db, matched_loss_db):
    """A rejection is the loss of CW or of another code less the matched code's loss."""
    return other_loss_db - matched_loss_db


def worst_rejection_db(rejections):
    """The least of the rejections of every input, as {name: dB}; the name of the worst comes with it."""
    if not rejections:
        raise MeasureError("no rejection to pick from")
    name = min(rejections, key=rejections.get)
    return rejections[name], name


def chip_amplitudes(time, value, first_chip, count, f_lo, points=64):
    """Amplitude at f_lo over each whole chip from first_chip on, by a one-bin DFT."""
    chip = CHIP_CYCLES / f_lo
    amplitudes = []
    for index in range(count):
        start = first_chip + index * chip
        grid, samples = _window(time, value, start, start + chip, points)
        amplitudes.append(2 * abs(np.mean(samples * np.exp(-2j * np.pi * f_lo * grid))))
    return np.array(amplitudes)


def envelope_db(dut, thru, first_chip, count, f_lo):
    """Per-chip amplitude of the device against the thru, in dB, so the stimulus' own chip edges cancel."""
    device = chip_amplitudes(*dut, first_chip, count, f_lo)
    reference = chip_amplitudes(*thru, first_chip, count, f_lo)
    if np.any(reference <= 0) or np.any(device <= 0):
        raise MeasureError("a chip has no signal")
    return 20 * np.log10(device / reference)


def settled_mean_db(envelope, tolerance_db=0.1):
    """Mean envelope over the last code period, which must agree with the period before within the tolerance."""
    if len(envelope) < 2 * CODE_CHIPS:
        raise MeasureError(f"the envelope holds {len(envelope)} chips, fewer than two code periods")
    last = float(np.mean(envelope[-CODE_CHIPS:]))
    before = float(np.mean(envelope[-2 * CODE_CHIPS:-CODE_CHIPS]))
    if abs(last - before) > tolerance_db:
        raise MeasureError(f"not settled: the last two code periods differ by {last - before:.3f} dB")
    return last


def wake_time(envelope, first_chip, enable_time, f_lo, window_db=1.0):
    """Time from enable to the end of the first chip after which every chip stays within window_db of the settled mean."""
    settled = settled_mean_db(envelope)
    outside = np.nonzero(np.abs(envelope - settled) > window_db)[0]
    chip = CHIP_CYCLES / f_lo

    # the wake ends with the first chip that stays inside, one past the last chip outside (chip 0 when none is)
    first_inside = int(outside[-1]) + 1 if len(outside) else 0
    if first_inside >= len(envelope) - CODE_CHIPS:
        raise MeasureError("the envelope leaves the 1 dB window within the settled period")
    end = first_chip + (first_inside + 1) * chip
    if end <= enable_time:
        raise MeasureError("the first chip ends before enable")
    return end - enable_time


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def first_edge_after(time, value, level, after, rising=True):
    edges = crossings(time, value, level, rising)
    edges = edges[edges > after]
    if not len(edges):
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g} after {after:.4g} s")
    return float(edges[0])


def wake_grid_error(first_edge, enable, settled_edges, clock_period, periods):
    """Error of the first phase edge after enable against its slot on the clock's grid.

    The slot is the given number of clock periods after the first falling clock edge that follows enable
    (the clock rises at whole periods from time 0), plus the clock-to-phase delay that the settled edges
    show at this corner. A slip of the sampling edge by one clock period reads as one period of error.
    """
    if not len(settled_edges):
        raise MeasureError("no settled phase edge to take the clock-to-phase delay from")
    delay = float(np.median(np.mod(np.asarray(settled_edges) - 0.5 * clock_period, clock_period)))
    sampling = (np.ceil((enable - 0.5 * clock_period) / clock_period) + 0.5) * clock_period
    return first_edge - (sampling + periods * clock_period + delay)


def switch_margins(gates, vdd, after):
    """Least time by which a plate make precedes the next rf switch turn-on, and a break follows the last turn-off.

    gates holds ga, gb, gpa and gpb of every path (ga1 .. gpb4) as (time, value); edges before after are left out.
    Returns the least make margin, the least break margin and the number of make edges seen.
    """
    make, brake = [], []
    for path in range(1, 5):
        time, rf_a = gates[f"ga{path}"]
        rf_gate = np.maximum(rf_a, gates[f"gb{path}"][1])
        rf_on = crossings(time, rf_gate, vdd / 2, rising=True)
        rf_off = crossings(time, rf_gate, vdd / 2, rising=False)
        for plate in ("gpa", "gpb"):
            value = gates[f"{plate}{path}"][1]
            for edge in crossings(time, value, vdd / 2, rising=True):
                later = rf_on[rf_on > edge]
                if edge > after and len(later):
                    make.append(later[0] - edge)
            for edge in crossings(time, value, vdd / 2, rising=False):
                earlier = rf_off[rf_off < edge]
                if edge > after and len(earlier):
                    brake.append(edge - earlier[-1])
    if not make or not brake:
        raise MeasureError("no plate-switch swap was seen")
    return min(make), min(brake), len(make)


def phase_separations(gates, level, after):
    """Time from each RF gate turn-off of path i to the nearest turn-on of path i+1 (path 4 to path 1), through level.

    gates holds ga and gb of every path (ga1 .. gb4) as (time, value). A negative value is an overlap at that level.
    """
    separations = []
    for path in range(1, 5):
        following = path % 4 + 1
        time, gate = gates[f"ga{path}"]
        gate = np.maximum(gate, gates[f"gb{path}"][1])
        later = np.maximum(gates[f"ga{following}"][1], gates[f"gb{following}"][1])
        turn_off = crossings(time, gate, level, rising=False)
        turn_on = crossings(time, later, level, rising=True)
        turn_on = turn_on[turn_on > after]
        for edge in turn_on:
            if len(turn_off):
                separations.append(edge - turn_off[np.argmin(np.abs(turn_off - edge))])
    if not separations:
        raise MeasureError(f"no rf gate edge through {level:g} V after {after:.4g} s")
    return np.array(separations)


def phase_gap_and_overlap(gates, vdd, threshold, after):
    """Least gap between adjacent RF gates at vdd/2, and most overlap above threshold (negative when none overlaps)."""
    gap = float(np.min(phase_separations(gates, vdd / 2, after)))
    overlap = float(-np.min(phase_separations(gates, threshold, after)))
    return gap, overlap


def wake_make_margin(gates, vdd, run):
    """Least time by which a path's first plate make after run precedes its first rf switch turn-on.

    switch_margins looks forward from each make edge, so a switch that conducts before the driver
    rail has made its plate is seen only here.
    """
    margins = []
    for path in range(1, 5):
        time, gate = gates[f"ga{path}"]
        gate = np.maximum(gate, gates[f"gb{path}"][1])
        makes = [edge for plate in ("gpa", "gpb") for edge in crossings(time, gates[f"{plate}{path}"][1], vdd / 2) if edge > run]
        if not makes:
            raise MeasureError(f"no plate of path {path} is made after run")
        margins.append(first_edge_after(time, gate, vdd / 2, run) - min(makes))
    return min(margins)


def wake_edges(log):
    """The first rising edge of each gate after the second wake, from the rf deck's wake_edge_NAME lines."""
    edges = {}
    for name, value in re.findall(r"(?m)^wake_edge_(\w+)\s*=\s*(.*?)\s*$", log):
        try:
            edges[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable wake edge of {name}: {value!r}") from None
    return edges


def wake_make_margin_from_edges(edges):
    """The same least margin from the first rising edge of each gate after run, as the rf deck measures
    them (ga1, gb1, gpa1, gpb1 and so on, in seconds; a negative time is a measure that found no edge)."""
    margins = []
    for path in range(1, 5):
        names = [f"{gate}{path}" for gate in ("ga", "gb", "gpa", "gpb")]
        if missing := [name for name in names if name not in edges]:
            raise MeasureError(f"no first edge of {', '.join(missing)}")
        if bad := [name for name in names if not np.isfinite(edges[name]) or edges[name] <= 0]:
            raise MeasureError(f"{', '.join(bad)} did not rise after run")
        margins.append(min(edges[f"ga{path}"], edges[f"gb{path}"]) - min(edges[f"gpa{path}"], edges[f"gpb{path}"]))
    return min(margins)


def mean_power(time, current, start, duration, vdd):
    """Mean power drawn over [start, start + duration) by a current that flows into the block from a supply at vdd."""
    window = (time >= start) & (time < start + duration)
    if np.count_nonzero(window) < 2 or time[window][-1] - time[window][0] < 0.9 * duration:
        raise MeasureError(f"the supply current does not cover {duration * 1e9:.1f} ns from {start * 1e9:.1f} ns")
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd)


def phase_skew(gates, vdd, f_lo, after):
    """Skew between paths at the RF switch gates: each path's mean rise at vdd/2 against its own
    quarter-period slot (path i at (i - 1)/4 of the LO period after path 1), largest less smallest.

    gates holds ga and gb of every path (ga1 .. gb4) as (time, value); edges before after are left out.
    """
    period = 1 / f_lo
    offsets = {}
    for path in range(1, 5):
        names = [f"ga{path}", f"gb{path}"]
        if missing := [name for name in names if name not in gates]:
            raise MeasureError(f"no gate waveform {', '.join(missing)}")
        time, gate_a = gates[names[0]]
        gate = np.maximum(gate_a, gates[names[1]][1])
        if not np.all(np.isfinite(gate)):
            raise MeasureError(f"the gates of path {path} hold values that are not finite")
        rises = crossings(time, gate, vdd / 2, rising=True)
        rises = rises[rises > after]
        if len(rises) < 2:
            raise MeasureError(f"path {path} has fewer than two rf gate rises after {after:.4g} s")
        offsets[path] = rises - (path - 1) * period / 4
    reference = offsets[1][0]
    means = []
    for path, values in offsets.items():
        # each rise folded onto the period about path 1's first rise
        folded = np.mod(values - reference + period / 2, period) - period / 2
        if np.ptp(folded) > period / 8:
            raise MeasureError(f"the rf gate rises of path {path} wander by {np.ptp(folded) * 1e12:.0f} ps")
        means.append(float(np.mean(folded)))
    return max(means) - min(means)


def power_from_charge(time, charge, start, duration, vdd, farads):
    """Mean power over [start, start + duration) from a node on which a bench integrates a supply's current
    into a capacitor of the given size (its voltage is the delivered charge over farads)."""
    if start < time[0] or start + duration > time[-1]:
        raise MeasureError("the power window lies outside the run")
    delivered = np.interp(start + duration, time, charge) - np.interp(start, time, charge)
    return float(vdd * delivered * farads / duration)


# paths in the order in which they conduct within one LO cycle of the chip grid, which starts at a rise of ph3
CYCLE_ORDER = (3, 4, 1, 2)


def code_slips(gates, phases, vdd, f_lo, bits):
    """Carrier cycles of the last whole code period in which a path's RF switch pulse does not serve the
    plate that its chip's code bit asks for, and the slipped pulses of each path.

    The chip grid comes from ph3 at the bridge: chip 0 starts at the first rise of ph3 through vdd/2 and
    every fourth rise starts the next chip. A cycle runs from one ph3 rise to the next, and in it paths 3,
    4, 1 and 2 conduct in that order. A path's pulse is what its ga and gb show above vdd/2 within half a
    LO period after its own phase rises. A code bit of 1 asks for ga (rf to plate a, plate b grounded) and
    a bit of 0 for gb; a pulse on the other gate, on both or on neither is a slip.

    gates holds ga1 .. gb4 and phases ph1 .. ph4 as (time, value); bits is the selected code, chip 0 first.
    """
    if len(bits) != CODE_CHIPS or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"a code is {CODE_CHIPS} bits of 0 or 1, got {bits!r}")
    names = [f"ph{path}" for path in range(1, 5)]
    if missing := [name for name in names if name not in phases] + \
            [f"{gate}{path}" for path in range(1, 5) for gate in ("ga", "gb") if f"{gate}{path}" not in gates]:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    half = 0.5 / f_lo
    rises = {path: crossings(*phases[f"ph{path}"], vdd / 2) for path in range(1, 5)}
    grid = rises[3]
    end = min(phases["ph3"][0][-1], gates["ga1"][0][-1])

    # whole cycles whose pulse windows all end in the run: path 2's opens a quarter period before the next ph3
    # rise and ends a quarter after it, so half a period after that rise is a bound to spare
    whole = [n for n in range(len(grid) - 1) if grid[n + 1] + half <= end]
    if len(whole) < CHIP_CYCLES * CODE_CHIPS:
        raise MeasureError(f"the run holds {len(whole)} whole cycles on the ph3 grid, short of a code period")
    slipped_cycles = 0
    slipped = {path: 0 for path in range(1, 5)}
    for n in whole[-CHIP_CYCLES * CODE_CHIPS:]:
        bit = bits[(n // CHIP_CYCLES) % CODE_CHIPS]
        wrong = False
        for path in CYCLE_ORDER:
            inside = rises[path][(rises[path] >= grid[n]) & (rises[path] < grid[n + 1])]
            if len(inside) != 1:
                raise MeasureError(f"ph{path} rises {len(inside)} times in cycle {n} of the ph3 grid")
            served = []
            for gate in ("ga", "gb"):
                time, value = gates[f"{gate}{path}"]
                window = (time >= inside[0]) & (time <= inside[0] + half)
                if not np.any(window):
                    raise MeasureError(f"{gate}{path} has no point within half a period after ph{path} rises in cycle {n}")
                served.append(bool(np.max(value[window]) > vdd / 2))
            if served != [bit == 1, bit == 0]:
                slipped[path] += 1
                wrong = True
        slipped_cycles += wrong
    return slipped_cycles, slipped


def retime_margins(time, value, vdd, take, keep):
    """Setup and hold of a retimed code line at the path flops that read it.

    keep rises are the phase of the path that must still take the old code from the line, and take rises
    that of the path that takes the new chip's code from it first. Each edge of the line through vdd/2
    is held against the last keep rise before it and must come before the first take rise after that
    keep rise; an edge that comes later reads a negative setup. Returns the least setup and the least
    hold; an edge with no keep rise before it, or no take rise after that, is left out.
    """
    edges = np.sort(np.concatenate([crossings(time, value, vdd / 2, rising) for rising in (True, False)]))
    take, keep = np.asarray(take), np.asarray(keep)
    setup, hold = [], []
    for edge in edges:
        if not np.any(keep < edge):
            continue
        last_keep = keep[keep < edge][-1]
        if not np.any(take > last_keep):
            continue
        setup.append(take[take > last_keep][0] - edge)
        hold.append(edge - last_keep)
    if not setup:
        raise MeasureError("the code line has no edge between its phases")
    return float(min(setup)), float(min(hold))
