#!/usr/bin/env python3
"""Types out tests/cases/stab_two_pole: injection ratios of two-pole loops broken between a driver and its load."""

from pathlib import Path

FOLDER = Path(__file__).with_name("stab_two_pole")
SHARE = 0.1   # driver output resistance over load resistance at the break

# name, DC loop gain, poles (Hz): reset margin above amplification, as the bench expects
LOOPS = [("loop_reset_dm", 3e3, 1e4, 400e6), ("loop_amp_dm", 3e3, 1e4, 60e6),
         ("loop_reset_cm", 1e3, 1e4, 300e6), ("loop_amp_cm", 1e3, 1e4, 100e6),
         ("loop_boostn", 30, 1e6, 80e6), ("loop_boostp", 20, 2e6, 50e6)]


def main():
    FOLDER.mkdir(exist_ok=True)
    (FOLDER / "run.log").write_text("stab case: the loops come from make_stab_two_pole.py\n")
    for name, gain, first, second in LOOPS:
        rows = ["frequency tv_re tv_im ti_re ti_im"]
        for n in range(801):
            frequency = 10 ** (3 + n / 100)
            loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
            forward = loop * (1 + SHARE)
            tv, ti = forward + SHARE, (forward + 1) / SHARE
            rows.append(f"{frequency:.6e} {tv.real:.9e} {tv.imag:.9e} {ti.real:.9e} {ti.imag:.9e}")
        (FOLDER / f"{name}.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
