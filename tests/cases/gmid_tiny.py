#!/usr/bin/env python3
from pathlib import Path

import numpy as np

vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
vds = np.array([0.1, 0.5])
lengths = np.array([1.0, 5.0])
current = np.array([1e-9, 1e-8, 1e-7, 5e-7, 1e-6])
gm_id = {0: np.array([29.0, 26.0, 18.0, 9.0, 4.0]), 1: np.array([30.0, 28.0, 20.0, 10.0, 5.0])}

shape = (1, lengths.size, vds.size, vgs.size)
table = {name: np.zeros(shape) for name in ("ID", "GM", "GDS", "GMB", "VT", "CGG")}
for length in range(lengths.size):
    for drain in range(vds.size):
        scale = (length + 1) * (drain + 1)
        table["ID"][0, length, drain] = current * scale
        table["GM"][0, length, drain] = gm_id[length] * current * scale
        table["GDS"][0, length, drain] = table["GM"][0, length, drain] / (50 * scale)
        table["GMB"][0, length, drain] = 0.2 * table["GM"][0, length, drain]
        table["VT"][0, length, drain] = 0.3 + 0.1 * length + 0.01 * drain
        table["CGG"][0, length, drain] = 2e-15 * (length + 1) * (1 + vgs)

np.savez(Path(__file__).with_name("gmid") / "sg13_lv_nmos.npz", device="sg13_lv_nmos",
         corner="tt", temperature=27.0, VGS=vgs, VDS=vds, VSB=np.array([0.0]), L=lengths,
         W=np.array(1.0), **table)
