#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
FIELDS = ("VGS", "VDS", "VSB", "L", "W", "ID", "GM", "GDS", "GMB", "VT", "CGG")


def load(device, directory=TABLES):
    path = Path(directory) / f"{device}.npz"
    if not path.is_file():
        raise ValueError(f"no gm/ID table for {device} at {path} (build it with make luts)")
    with np.load(path) as data:
        missing = [field for field in FIELDS if field not in data.files]
        if missing:
            raise ValueError(f"{path}: table lacks {', '.join(missing)}")
        table = {field: np.array(data[field], dtype=float) for field in FIELDS}
        table["device"] = str(data["device"]) if "device" in data.files else device
    shape = (table["VSB"].size, table["L"].size, table["VDS"].size, table["VGS"].size)
    for field in ("ID", "GM", "GDS", "GMB", "VT", "CGG"):
        if table[field].shape != shape:
            raise ValueError(f"{path}: {field} has shape {table[field].shape}, expected {shape}")
        if not np.all(np.isfinite(table[field])):
            raise ValueError(f"{path}: {field} holds NaN or infinite values")
    table["path"] = path
    return table


def _weights(axis, value, name, path):
    if axis.size == 1:
        if not math.isclose(value, axis[0], abs_tol=1e-9):
            raise ValueError(f"{path}: {name} = {value} not in table (only {axis[0]:g})")
        return [(0, 1.0)]
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise ValueError(f"{path}: {name} = {value} outside {axis[0]:g} to {axis[-1]:g}")
    upper = int(np.clip(np.searchsorted(axis, value), 1, axis.size - 1))
    fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    fraction = min(max(fraction, 0.0), 1.0)
    return [(upper - 1, 1.0 - fraction), (upper, fraction)]


def curve(table, length, vds, vsb=0.0):
    """Quantities against VGS at one L, with VDS and VSB interpolated linearly."""
    path = table["path"]
    matches = np.flatnonzero(np.isclose(table["L"], length, rtol=1e-6, atol=0))
    if matches.size != 1:
        grid = ", ".join(f"{value:g}" for value in table["L"])
        raise ValueError(f"{path}: L = {length} um is not a table length ({grid} um)")
    index = matches[0]

    result = {"VGS": table["VGS"]}
    for field in ("ID", "GM", "GDS", "GMB", "VT", "CGG"):
        values = np.zeros(table["VGS"].size)
        for body, body_weight in _weights(table["VSB"], vsb, "VSB", path):
            for drain, drain_weight in _weights(table["VDS"], vds, "VDS", path):
                values += body_weight * drain_weight * table[field][body, index, drain]
        result[field] = values
    return result


def peak_gmid(table, length, vds, vsb=0.0):
    data = curve(table, length, vds, vsb)
    return float(np.max(data["GM"] / data["ID"]))


def at_gmid(table, length, vds, gm_id, vsb=0.0):
    """Operating point of a device of the table's width at the given gm/ID."""
    data = curve(table, length, vds, vsb)
    ratio = data["GM"] / data["ID"]
    peak = int(np.argmax(ratio))
    branch = ratio[peak:]
    if np.any(np.diff(branch) >= 0):
        raise ValueError(f"{table['path']}: gm/ID does not fall steadily above its peak")
    if not branch[-1] <= gm_id <= branch[0]:
        raise ValueError(
            f"{table['device']}: gm/ID = {gm_id} outside {branch[-1]:.3g} to {branch[0]:.3g} "
            f"at L = {length} um, VDS = {vds} V")

    vgs_axis = data["VGS"][peak:]
    vgs = float(np.interp(gm_id, branch[::-1], vgs_axis[::-1]))
    current = float(np.exp(np.interp(vgs, data["VGS"], np.log(data["ID"]))))
    gm = gm_id * current
    gds = float(np.interp(vgs, data["VGS"], data["GDS"]))
    cgg = float(np.interp(vgs, data["VGS"], data["CGG"]))
    width = float(table["W"])
    return {
        "gm_id": gm_id,
        "vgs_v": vgs,
        "vt_v": float(np.interp(vgs, data["VGS"], data["VT"])),
        "id_per_width_a_um": current / width,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * cgg),
        "cgg_per_width_f_um": cgg / width,
    }


def width_for(point, current):
    if not current > 0:
        raise ValueError(f"target current must be positive, got {current}")
    return current / point["id_per_width_a_um"]


def main():
    parser = argparse.ArgumentParser(
        description="Size a kit MOS from its gm/ID table (W scales from the swept width).")
    parser.add_argument("device", help="sg13_lv_nmos or sg13_lv_pmos")
    parser.add_argument("--length", type=float, required=True, help="um, a table length")
    parser.add_argument("--vds", type=float, required=True, help="V, magnitude")
    parser.add_argument("--gmid", type=float, required=True, help="1/V")
    parser.add_argument("--vsb", type=float, default=0.0, help="V, magnitude")
    parser.add_argument("--current", type=float, help="target drain current in A, prints W")
    parser.add_argument("--tables", type=Path, default=TABLES)
    arguments = parser.parse_args()

    try:
        table = load(arguments.device, arguments.tables)
        point = at_gmid(table, arguments.length, arguments.vds, arguments.gmid, arguments.vsb)
        point["gm_id_peak"] = peak_gmid(table, arguments.length, arguments.vds, arguments.vsb)
        if arguments.current is not None:
            point["width_um"] = width_for(point, arguments.current)
    except ValueError as error:
        raise SystemExit(f"gmid: {error}")
    for name, value in point.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
