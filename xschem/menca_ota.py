#!/usr/bin/env python3
"""Device table of menca_ota, the folded-cascode OTA."""

import draw

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"),
         ("cmc", "ipin"), ("vbt", "ipin"), ("vbn", "ipin"), ("vbnc", "ipin"), ("vbp", "ipin"), ("vbpc", "ipin")]

GROUPS = [
    ("folded sources", [
        ("MP1", "pmos", "60u", "1u", 12, "foldp vbp vdd vdd", "75 uA, 30 vbp units"),
        ("MP2", "pmos", "60u", "1u", 12, "foldn vbp vdd vdd", "75 uA, 30 vbp units"),
    ]),
    ("PMOS cascodes", [
        ("MP3", "pmos", "28u", "0.7u", 4, "outp vbpc foldp vdd",
         "25 uA, 10 vbpc units\nL kept at 0.7u so the fold pole\nstays clear of the reset UGB"),
        ("MP4", "pmos", "28u", "0.7u", 4, "outn vbpc foldn vdd", "25 uA, 10 vbpc units"),
    ]),
    ("input pair", [
        ("M2", "nmos", "40u", "0.5u", 8, "foldp inn tail vss", "50 uA, weak inversion for gm"),
        ("M1", "nmos", "40u", "0.5u", 8, "foldn inp tail vss",
         "50 uA, weak inversion for gm\nwide so the tail keeps 0.15 V\nat slow_cold with vic 0.55 V"),
    ]),
    ("tail", [
        ("MT", "nmos", "40u", "1u", 8, "tail vbt vss vss", "100 uA, 40 vbt units"),
    ]),
    ("NMOS cascodes", [
        ("MN3", "nmos", "20u", "1u", 4, "outp vbnc sinkp vss", "25 uA, 10 vbnc units"),
        ("MN4", "nmos", "20u", "1u", 4, "outn vbnc sinkn vss", "25 uA, 10 vbnc units"),
    ]),
    ("sinks", [
        ("MN1A", "nmos", "10u", "2u", 2, "sinkp cmc vss vss",
         "12.5 uA, 5 vbcm units on cmc\nL=2u for output resistance"),
        ("MN1B", "nmos", "10u", "2u", 2, "sinkp vbn vss vss", "12.5 uA, 5 vbn units"),
        ("MN2A", "nmos", "10u", "2u", 2, "sinkn cmc vss vss", "12.5 uA, 5 vbcm units on cmc"),
        ("MN2B", "nmos", "10u", "2u", 2, "sinkn vbn vss vss", "12.5 uA, 5 vbn units"),
    ]),
]

REMARKS = ["Half of each sink sits on vbn, so cmc only trims the branch current and the CM loop gain is halved."]

draw.write("menca_ota", PORTS, GROUPS, REMARKS)
