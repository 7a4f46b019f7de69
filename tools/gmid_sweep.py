#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 5.0, 10.0)
WIDTH_UM = 1.0
VGS_STEP = 0.01
VGS_MAX = 1.2
VDS_MIN = 0.05
VDS_STEP = 0.025
VDS_MAX = 1.2
BODY_BIAS = {"sg13_lv_nmos": (0.0, 0.2, 0.4), "sg13_lv_pmos": (0.0,)}

# operating-point names of the PSP 103 instance inside the kit's subcircuit
QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgsol", "cgdol")


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    ngspice_dir = Path(root) / KIT / "libs.tech" / "ngspice"
    spiceinit = ngspice_dir / ".spiceinit"
    corners = ngspice_dir / "models" / "cornerMOSlv.lib"
    for path in (spiceinit, corners):
        if not path.is_file():
            raise SystemExit(f"kit file missing: {path}")
    return root, spiceinit, corners


def write_spiceinit(folder, root, kit_spiceinit):
    # only the OSDI loads are taken from the kit's file, with its variables expanded
    lines = []
    for line in kit_spiceinit.read_text().splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", root).replace("$PDK", KIT)
            lines.append(line.strip())
    if not lines:
        raise SystemExit(f"no osdi lines in {kit_spiceinit}")
    lines.append("set num_threads=1")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def probe(device, index, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


def write_deck(folder, device, corner, temperature, corners_lib):
    sign = 1 if device.endswith("nmos") else -1
    vectors = ["v(g)", "v(d)"] + [
        probe(device, index, quantity)
        for index in range(1, len(LENGTHS_UM) + 1) for quantity in QUANTITIES]

    lines = [
        f"gm/ID sweep of {device} at {corner}, {temperature} C",
        f".lib {corners_lib} mos_{corner}",
        f".temp {temperature}",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"xm{index} d g 0 b {device} w={WIDTH_UM}u l={length}u ng=1 m=1")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              "save " + " ".join(vectors)]
    outputs = []
    for vsb in BODY_BIAS[device]:
        name = f"vsb_{vsb:.1f}.txt"
        outputs.append((vsb, folder / name))
        lines += [
            f"alter vb dc={-sign * vsb:g}",
            f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g} "
            f"vd {sign * VDS_MIN:g} {sign * VDS_MAX:g} {sign * VDS_STEP:g}",
            f"wrdata {name} " + " ".join(vectors),
        ]
    lines += [".endc", ".end"]
    (folder / "sweep.spice").write_text("\n".join(lines) + "\n")
    return outputs


def run_ngspice(folder):
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-10:])
        raise SystemExit(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")


def collect(device, outputs):
    sign = 1 if device.endswith("nmos") else -1
    vgs = grid(0.0, VGS_MAX, VGS_STEP)
    vds = grid(VDS_MIN, VDS_MAX, VDS_STEP)
    shape = (len(outputs), len(LENGTHS_UM), vds.size, vgs.size)
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}

    for body, (vsb, path) in enumerate(outputs):
        names = ["v(g)", "v(d)"] + [probe(device, index, quantity)
                                    for index in range(1, len(LENGTHS_UM) + 1)
                                    for quantity in QUANTITIES]
        data = measure.read_wrdata(path, names)
        if data["v(g)"].size != vgs.size * vds.size:
            raise SystemExit(f"{path}: {data['v(g)'].size} points, expected {vgs.size * vds.size}")
        gate = sign * data["v(g)"].reshape(vds.size, vgs.size)
        drain = sign * data["v(d)"].reshape(vds.size, vgs.size)
        if not (np.allclose(gate, vgs[None, :], atol=1e-6)
                and np.allclose(drain, vds[:, None], atol=1e-6)):
            raise SystemExit(f"{path}: sweep points do not match the VGS and VDS grid")
        for index in range(len(LENGTHS_UM)):
            for quantity in QUANTITIES:
                values = data[probe(device, index + 1, quantity)]
                arrays[quantity][body, index] = values.reshape(vds.size, vgs.size)

    if np.any(arrays["ids"] <= 0) or np.any(arrays["gm"] <= 0):
        raise SystemExit(f"{device}: non-positive ID or gm in the sweep")
    return {
        "VGS": vgs, "VDS": vds, "VSB": np.array([vsb for vsb, _ in outputs]),
        "L": np.array(LENGTHS_UM), "W": np.array(WIDTH_UM),
        "ID": arrays["ids"], "GM": arrays["gm"], "GDS": arrays["gds"], "GMB": arrays["gmb"],
        "VT": arrays["vth"],
        "CGG": arrays["cgg"] + arrays["cgsol"] + arrays["cgdol"],
    }


def main():
    parser = argparse.ArgumentParser(description="Sweep a kit MOS for gm/ID lookup tables.")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--out", type=Path, required=True, help="table to write (.npz)")
    arguments = parser.parse_args()

    root, kit_spiceinit, corners_lib = kit_paths()
    folder = arguments.out.parent / f"run_{arguments.out.stem}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("vsb_*.txt"):
        stale.unlink()

    write_spiceinit(folder, root, kit_spiceinit)
    outputs = write_deck(folder, arguments.device, arguments.corner, arguments.temperature,
                         corners_lib)
    run_ngspice(folder)
    table = collect(arguments.device, outputs)

    # write beside the target and rename, so an interrupted run leaves no table behind
    partial = arguments.out.with_name(arguments.out.stem + ".partial.npz")
    np.savez(partial, device=arguments.device, corner=arguments.corner,
             temperature=arguments.temperature, **table)
    partial.replace(arguments.out)
    print(f"{arguments.out}: {table['ID'].size} points")


if __name__ == "__main__":
    main()
