#!/usr/bin/env python3
"""Device table of menca_tg, the bootstrapped sampling switch."""

import draw

PORTS = [("a", "iopin"), ("b", "iopin"), ("clk", "ipin"), ("vdd", "iopin"), ("vss", "iopin")]

GROUPS = [
    ("switch", [
        ("M1", "nmos", "2u", "0.13u", 1, "b gate a vss",
         "Main switch. Short L gives the most conductance per fF of gate.\n"
         "About 0.7 kOhm at slow_cold with the gate boosted."),
    ]),
    ("boost", [
        ("M2", "nmos", "1u", "0.13u", 1, "a gate bottom vss",
         "Lifts the bottom plate to a while on,\nso M1 sees a constant VGS at any level."),
        ("M3", "nmos", "1u", "0.13u", 1, "bottom clkb vss vss", "Grounds the bottom plate while open."),
        ("M4", "pmos", "0.5u", "0.5u", 1, "top gate vdd top",
         "Recharges the boost cap while open. L=0.5u leaks\n"
         "ten times less than 0.13u off the boosted node at ff 85 C."),
        ("M5", "pmos", "1u", "0.13u", 1, "gate transfer top top",
         "Passes the top plate onto the gate while on.\nIts well rides on top to keep the junctions off."),
        ("M6", "pmos", "0.5u", "0.13u", 1, "transfer clk vdd vdd", "Holds M5 off while open."),
        ("M7", "nmos", "0.5u", "0.13u", 1, "transfer clk bottom vss",
         "Turns M5 on at the rising edge, then\nkeeps its gate on the bottom plate."),
        ("C1", "cap", "8u", "8u", 1, "top bottom",
         "Boost cap, 96 fF against about 13 fF on the gate and top nodes,\nso the gate sits 0.85 to 0.9 vdd above a."),
    ]),
    ("gate discharge", [
        ("M8", "nmos", "1u", "0.13u", 1, "gate vdd cascode vss", "Cascode, so M9 never sees the boosted gate."),
        ("M9", "nmos", "0.5u", "0.13u", 1, "cascode clkb stack vss",
         "M9 and M10 in series leak about four times less\nthan one device off the boosted gate at ff 85 C."),
        ("M10", "nmos", "0.5u", "0.13u", 1, "stack clkb vss vss", "lower half of the stacked pull-down"),
    ]),
    ("clock inverter", [
        ("M11", "pmos", "1u", "0.13u", 1, "clkb clk vdd vdd", "Local inverter, drives three small gates."),
        ("M12", "nmos", "0.5u", "0.13u", 1, "clkb clk vss vss", "inverter pull-down, half the PMOS width"),
    ]),
]

draw.write("menca_tg", PORTS, GROUPS)
