#!/usr/bin/env python3
"""Plots the switch sweep (bench/tg_sweep.sp) into doc/tg_sweep.png."""
import argparse
from pathlib import Path

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

CORNERS = {1: 'typical', 2: 'slow_cold', 3: 'slow_hot'}
R_BUDGET = 3e3


def load(folder):
    # tg_cells.dat: level, corner, r_unit, r_rst
    # tg_sweep.dat: level, length, corner, g_n, g_p (per um)
    # tg_sweep_cgg.dat: corner, length, c_n, c_p (per um), c_unit, c_rst (clock pins)
    cells = np.loadtxt(Path(folder) / 'tg_cells.dat', ndmin=2)
    sweep = np.loadtxt(Path(folder) / 'tg_sweep.dat', ndmin=2)
    gate = np.loadtxt(Path(folder) / 'tg_sweep_cgg.dat', ndmin=2)
    if cells.shape[1] != 4 or sweep.shape[1] != 5 or gate.shape[1] != 6:
        raise SystemExit(f'{folder}: sweep files do not have the expected columns')
    for corner in CORNERS:
        if not np.any(cells[:, 1] == corner):
            raise SystemExit(f'{folder}: no cell sweep at {CORNERS[corner]}')
    return cells, sweep, gate


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('sweep', nargs='?', default='.', help='folder holding the sweep files')
    parser.add_argument('output', nargs='?', default=str(Path(__file__).with_name('tg_sweep.png')))
    args = parser.parse_args()
    cells, sweep, gate = load(args.sweep)

    figure, axes = plt.subplots(1, 4, figsize=(13, 3.4), dpi=72)

    # the drawn cells, closed
    for axis, (corner, name) in zip(axes[:3], CORNERS.items()):
        rows = cells[cells[:, 1] == corner]
        axis.plot(rows[:, 0], rows[:, 2] / 1e3, label='menca_tg')
        axis.plot(rows[:, 0], rows[:, 3] / 1e3, label='menca_rst')
        axis.axhline(R_BUDGET / 1e3, color='red', lw=0.8, ls='--')
        axis.set_title(name)
        axis.set_xlabel('signal level (V)')
        axis.set_ylim(0, 3.5)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel('R_on (kOhm)')
    axes[0].legend(fontsize=7)

    # conductance per fF of gate at 0.6 V, slow_cold
    axis = axes[3]
    cold = sweep[(sweep[:, 2] == 2) & np.isclose(sweep[:, 0], 0.6)]
    cold = cold[np.argsort(cold[:, 1])]
    cold_gate = gate[gate[:, 0] == 2]
    cold_gate = cold_gate[np.argsort(cold_gate[:, 1])]
    axis.plot(cold[:, 1] * 1e6, cold[:, 3] / cold_gate[:, 2] * 1e-9, 'o-', label='NMOS')
    axis.plot(cold[:, 1] * 1e6, cold[:, 4] / cold_gate[:, 3] * 1e-9, 's-', label='PMOS')
    axis.set_title('slow_cold, 0.6 V')
    axis.set_xlabel('L (um)')
    axis.set_ylabel('uS per fF of gate')
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(args.output, dpi=72, pil_kwargs={'optimize': True})


if __name__ == '__main__':
    main()
