#!/usr/bin/env python3
"""Device table of menca_caparray, the cap_cmim unit array of both sides."""

import draw

PORTS = [(name, "iopin") for name in ["top_m", "top_p", "bot_m0", "bot_m1", "bot_m2", "bot_m3",
                                      "bot_p0", "bot_p1", "bot_p2", "bot_p3", "c2_m", "c2_p", "vss"]]
UNIT = ("cap", "16.3u", "16.3u", 1)


def side(sign):
    units = []
    for group, count in enumerate((1, 1, 2, 4)):
        units += [(f"C{sign}{group}_{n}", *UNIT, f"top_{sign} bot_{sign}{group}", "") for n in range(count)]
    return units + [(f"C{sign}f", *UNIT, f"top_{sign} c2_{sign}", "C2")]


GROUPS = [
    ("minus side", side("m")),
    ("plus side", side("p")),
    ("dummy ring", [(f"Cdummy{n}", *UNIT, "vss vss", "") for n in range(18)]),
]

REMARKS = ["Unit cap Cu is 400 fF, because the kT/C share of the noise budget needs 300 fF at least.",
           "Dummies hold the ring of the common-centroid layout at vss."]

draw.write("menca_caparray", PORTS, GROUPS, REMARKS)
