#!/usr/bin/env python3
"""Long records of the model at tt: random data on code A, every pair of codes, and the fLO sweep."""

import json
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, paths, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_LO = 433.92e6
SWEEP = (300e6, 375e6, 433.92e6, 450e6)
ROWS = (0, 2, 5, 7)
CODES = {2: "A", 5: "B", 7: "C"}
CODE_A = 2
DATA_SEED = 1
DATA_BITS = 48
# code periods left out while the capacitors charge from reset
SETTLE_BITS = 4
WORKERS = 4

# the specification's limits, as the model's own run bounds them
LIMITS = {"insertion_loss_db": run.BOUNDS["insertion_loss_db"], "cw_rejection_db": run.BOUNDS["cw_rejection_db"],
          "orthogonal_rejection_db": run.BOUNDS["rejection_b_db"]}


def data_bits(count=DATA_BITS, seed=DATA_SEED):
    return np.random.default_rng(seed).integers(0, 2, count) * 2 - 1


def data_source(model, time, row, bits):
    """Thevenin voltage at rf for BPSK data bits, one per code period, each spread by row."""
    period = paths.CODE_CHIPS * paths.CHIP_CYCLES / model.f_lo
    index = np.clip(np.floor((time - 0.5 / model.f_lo) / period).astype(int), 0, len(bits) - 1)
    return paths.source(model, time, "code", row) * np.asarray(bits)[index]


def record_loss_db(time, v_rf, v_th, f_lo, first, count):
    """Loss over code periods first to first + count on the chip grid, from the summed band powers,
    with the worst single period."""
    period = paths.CODE_CHIPS * paths.CHIP_CYCLES / f_lo
    thru, device, worst = 0.0, 0.0, -np.inf
    for index in range(first, first + count):
        start = 0.5 / f_lo + index * period
        thru_power = paths.rfmeasure.band_power(time, v_th, start, f_lo)
        device_power = paths.rfmeasure.band_power(time, v_rf, start, f_lo)
        worst = max(worst, paths.rfmeasure.loss_db(thru_power, device_power))
        thru += thru_power
        device += device_power
    return float(paths.rfmeasure.loss_db(thru, device)), float(worst)


def random_data_loss(model, row=CODE_A, bits=None):
    bits = data_bits() if bits is None else np.asarray(bits)
    duration = (2.5 + len(bits) * paths.CODE_CHIPS * paths.CHIP_CYCLES) / model.f_lo
    time, v_rf, v_th = paths.simulate(model, row, lambda t: data_source(model, t, row, bits), duration)
    return record_loss_db(time, v_rf, v_th, model.f_lo, SETTLE_BITS, len(bits) - SETTLE_BITS)


def lagged_loss_db(model, row, source_row, lag_cycles=0.5, periods=6):
    """Loss of the filter coded by row whose phases and code come lag_cycles of fLO after the signal's grid."""
    lag = lag_cycles / model.f_lo
    duration = periods * paths.CODE_CHIPS * paths.CHIP_CYCLES / model.f_lo
    time, v_rf, v_th = paths.simulate(model, row, lambda t: paths.source(model, t + lag, "code", source_row), duration)
    loss, _ = paths.rfmeasure.last_period_loss_db({"rf": (time, v_rf), "thru": (time, v_th)}, 0.5 / model.f_lo, model.f_lo)
    return float(loss)


def rejection_matrix(losses, rows=ROWS):
    """Rejection of each signal row by each filter row: its loss less the filter's matched loss."""
    return {row: {signal: losses[row][signal] - losses[row][row] for signal in rows} for row in rows}


def worst_other_code(matrix):
    """Least rejection over every ordered pair of different codes, with the pair."""
    pairs = {(row, signal): matrix[row][signal] for row in CODES for signal in CODES if signal != row}
    if not pairs:
        raise ValueError("no pair of codes to pick from")
    pair = min(pairs, key=pairs.get)
    return pairs[pair], pair


def sweep_figures(matrix, losses):
    worst, pair = worst_other_code(matrix)
    return {
        "insertion_loss_db": losses[CODE_A][CODE_A],
        "cw_rejection_db": matrix[CODE_A][0],
        "orthogonal_rejection_db": worst,
        "worst_pair": f"{CODES[pair[1]]} through {CODES[pair[0]]}",
    }


def missed(name, kind, value):
    low, high = LIMITS[kind]
    if not np.isfinite(value):
        return f"{name} is not a number"
    if low is not None and value < low:
        return f"{name} {value:.2f} dB is below the specification's {low:g} dB"
    if high is not None and value > high:
        return f"{name} {value:.2f} dB is above the specification's {high:g} dB"
    return None


def missed_limits(results):
    checks = [("random data, code A", "insertion_loss_db", results["random_data"]["loss_db"])]
    for f_lo, figures in results["sweep"].items():
        for kind in LIMITS:
            checks.append((f"{kind} at {f_lo} MHz", kind, figures[kind]))
    matrix = results["matrix"]
    for row in CODES:
        checks.append((f"CW through {CODES[row]}", "cw_rejection_db", matrix[row][0]))
        for signal in CODES:
            if signal != row:
                checks.append((f"{CODES[signal]} through {CODES[row]}", "orthogonal_rejection_db", matrix[row][signal]))
    return [line for line in (missed(*check) for check in checks) if line]


def loss_job(job):
    model, kind, row, signal = job
    if kind == "code":
        return paths.loss_db(model, row, "code", source_row=signal)
    if kind == "lagged":
        return lagged_loss_db(model, row, signal)
    if kind == "random":
        return random_data_loss(model, row)
    raise ValueError(f"unknown job {kind!r}")


def block_values(folder, header, netlist):
    """Block runs at every fLO of the sweep, each in its own folder."""
    def one(f_lo):
        place = folder / f"blocks_{f_lo / 1e6:g}MHz"
        values = blocks.parameters(place, header, netlist, f_lo)
        (place / "parameters.json").write_text(json.dumps(values, indent=1))
        return values
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(SWEEP, pool.map(one, SWEEP)))


def records(folder):
    header, netlist = run.typical_files(folder)
    values = block_values(folder, header, netlist)
    models = {f_lo: run.model_paths(values[f_lo], f_lo) for f_lo in SWEEP}

    jobs = {("code", f_lo, row, signal): (models[f_lo], "code", row, signal)
            for f_lo in SWEEP for row in ROWS for signal in ROWS}
    jobs.update({("lagged", F_LO, row, signal): (models[F_LO], "lagged", row, signal)
                 for row in CODES for signal in ROWS})
    jobs[("random", F_LO, CODE_A, CODE_A)] = (models[F_LO], "random", CODE_A, CODE_A)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(jobs, pool.map(loss_job, jobs.values())))

    def losses(kind, f_lo, rows):
        return {row: {signal: done[(kind, f_lo, row, signal)] for signal in ROWS} for row in rows}

    sweep, matrices = {}, {}
    for f_lo in SWEEP:
        table = losses("code", f_lo, ROWS)
        matrices[f_lo] = rejection_matrix(table)
        sweep[f"{f_lo / 1e6:g}"] = sweep_figures(matrices[f_lo], table)

    lagged = losses("lagged", F_LO, CODES)
    aligned = losses("code", F_LO, ROWS)
    lag = {}
    for row in CODES:
        others = [lagged[row][signal] - lagged[row][row] for signal in CODES if signal != row]
        lag[CODES[row]] = {
            "insertion_loss_db": lagged[row][row],
            "loss_rise_db": lagged[row][row] - aligned[row][row],
            "cw_rejection_db": lagged[row][0] - lagged[row][row],
            "orthogonal_rejection_db": min(others),
        }

    loss, worst = done[("random", F_LO, CODE_A, CODE_A)]
    return {
        "random_data": {"bits": DATA_BITS, "seed": DATA_SEED, "settle_bits": SETTLE_BITS, "loss_db": loss,
                        "worst_period_loss_db": worst, "repeated_code_loss_db": aligned[CODE_A][CODE_A]},
        "matrix": matrices[F_LO],
        "sweep": sweep,
        "half_cycle_lag": lag,
        "extracted": bool(values[F_LO]["extracted"]),
    }


def row_name(row):
    return CODES.get(row, "row 0")


def tables(results):
    data = results["random_data"]
    lines = [
        f"Random data on code A ({data['bits']} bits, seed {data['seed']}, first {data['settle_bits']} left out)",
        "",
        "| figure | dB |",
        "|---|---|",
        f"| loss over the record | {data['loss_db']:.2f} |",
        f"| worst code period | {data['worst_period_loss_db']:.2f} |",
        f"| repeated code, no data | {data['repeated_code_loss_db']:.2f} |",
        "",
        "Rejection at 433.92 MHz (dB), filter by row, signal by column",
        "",
        "| filter | " + " | ".join(row_name(row) for row in ROWS) + " |",
        "|---" * (len(ROWS) + 1) + "|",
    ]
    matrix = results["matrix"]
    for row in ROWS:
        lines.append(f"| {row_name(row)} | " + " | ".join(f"{matrix[row][signal]:.2f}" for signal in ROWS) + " |")
    lines += [
        "",
        "fLO sweep, code A (dB)",
        "",
        "| fLO (MHz) | insertion loss | CW rejection | worst other code | pair |",
        "|---|---|---|---|---|",
    ]
    for f_lo, figures in results["sweep"].items():
        lines.append(f"| {f_lo} | {figures['insertion_loss_db']:.2f} | {figures['cw_rejection_db']:.2f} "
                     f"| {figures['orthogonal_rejection_db']:.2f} | {figures['worst_pair']} |")
    lines += [
        "",
        "Phases and code half an LO cycle late at 433.92 MHz (dB)",
        "",
        "| code | insertion loss | rise | CW rejection | worst other code |",
        "|---|---|---|---|---|",
    ]
    for code, figures in results["half_cycle_lag"].items():
        lines.append(f"| {code} | {figures['insertion_loss_db']:.2f} | {figures['loss_rise_db']:.2f} "
                     f"| {figures['cw_rejection_db']:.2f} | {figures['orthogonal_rejection_db']:.2f} |")
    return "\n".join(lines)


def main():
    folder = ROOT / "build/records"
    try:
        results = records(folder)
    except run.ERRORS as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    text = tables(results)
    print(text)
    (folder / "records.md").write_text(text + "\n")
    (folder / "records.json").write_text(json.dumps(results, indent=1))
    misses = missed_limits(results)
    for line in misses:
        print(f"records: {line}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
