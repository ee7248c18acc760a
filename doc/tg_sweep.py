#!/usr/bin/env python3
"""Plots the menca_tg switch sweep (bench/tg_sweep.sp) into doc/tg_sweep.png."""
import argparse
from pathlib import Path

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

CORNERS = {1: 'typical', 2: 'slow_cold', 3: 'slow_hot'}
GATE_BUDGET = 50e-15

parser = argparse.ArgumentParser()
parser.add_argument('sweep', nargs='?', default='.', help='folder holding tg_sweep.dat and tg_sweep_cgg.dat')
parser.add_argument('output', nargs='?', default=str(Path(__file__).with_name('tg_sweep.png')))
args = parser.parse_args()

# columns: level, length, corner, r_tg, g_n, g_p, g_boost
sweep = np.loadtxt(Path(args.sweep) / 'tg_sweep.dat')
# columns: corner, length, c_n, c_p, c_boost
gate = np.loadtxt(Path(args.sweep) / 'tg_sweep_cgg.dat')
lengths = np.unique(sweep[:, 1])

figure, axes = plt.subplots(1, 4, figsize=(13, 3.4), dpi=72)
colors = plt.cm.viridis(np.linspace(0, 0.9, len(lengths)))

# 2u/4u gate on-resistance against level
for axis, (corner, name) in zip(axes[:3], CORNERS.items()):
    for length, color in zip(lengths, colors):
        rows = sweep[(sweep[:, 2] == corner) & np.isclose(sweep[:, 1], length)]
        axis.semilogy(rows[:, 0], rows[:, 3] / 1e3, color=color, label=f'L={length * 1e6:.2f}u')
    axis.set_title(f'{name}, N 2u + P 4u')
    axis.set_xlabel('signal level (V)')
    axis.set_ylim(0.5, 50)
    axis.grid(True, which='both', alpha=0.3)
axes[0].set_ylabel('R_on (kOhm)')
axes[0].legend(fontsize=7, ncol=2)

# 50 fF of gate at 0.6 V, slow_cold
axis = axes[3]
cold = sweep[(sweep[:, 2] == 2) & np.isclose(sweep[:, 0], 0.6)]
cold = cold[np.argsort(cold[:, 1])]
cold_gate = gate[gate[:, 0] == 2]
cold_gate = cold_gate[np.argsort(cold_gate[:, 1])]
width_n = GATE_BUDGET / (cold_gate[:, 2] + 2 * cold_gate[:, 3])
axis.semilogy(cold[:, 1] * 1e6, 1e-3 / (width_n * cold[:, 4] + 2 * width_n * cold[:, 5]), 'o-', label='TG, P = 2 N')
axis.semilogy(cold[:, 1] * 1e6, 1e-3 / (GATE_BUDGET / cold_gate[:, 3] * cold[:, 5]), 's-', label='PMOS alone')
axis.semilogy(cold[:, 1] * 1e6, 1e-3 / (GATE_BUDGET / cold_gate[:, 4] * cold[:, 6]), '^-', label='NMOS, VGS = vdd')
axis.axhline(1, color='red', lw=0.8, ls='--')
axis.axhline(2, color='orange', lw=0.8, ls='--')
axis.set_title('slow_cold, 0.6 V, 50 fF of gate')
axis.set_xlabel('L (um)')
axis.set_ylim(0.02, 20)
axis.grid(True, which='both', alpha=0.3)
axis.legend(fontsize=7)

figure.tight_layout()
figure.savefig(args.output, dpi=72, pil_kwargs={'optimize': True})
