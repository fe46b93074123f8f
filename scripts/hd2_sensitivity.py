#!/usr/bin/env python3
"""hd2_sensitivity.py: second harmonic against a gate shift on one device group at a time.

Usage: python3 scripts/hd2_sensitivity.py RUNDIR [SHIFT_MV] [JOBS]

RUNDIR is one run folder of the distortion bench made with the schematic, for example
    signoff sim signoff/shoal-trim.toml distortion --corner tt --samples 0 --schematic \
        --out build/signoff/dist-tt-sch
    python3 scripts/hd2_sensitivity.py build/signoff/dist-tt-sch/spec/distortion/tt
For each group of devices below, a copy of the run's cells gets a source of SHIFT_MV (3 mV unless
given) in series with the gate of every device of the group, and the distortion deck runs on that
copy (its own search for the nulling code included). It prints one line a group: the trim code,
the offset left at the output, hd2_db and hd3_db. The copies are in RUNDIR/../sensitivity/; ngspice
reads signoff's .spiceinit of the run (OUT/spice), as signoff does.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# (subcircuit, group name, device names): one group is shifted at a time
GROUPS = [
    ("fdccii_follower", "input TG, Y+ side (MTN1, MTP1)", ["XMTN1", "XMTP1"]),
    ("fdccii_follower", "Y pair M1", ["XM1"]),
    ("fdccii_follower", "Y pair M2", ["XM2"]),
    ("fdccii_follower", "X pair M3", ["XM3"]),
    ("fdccii_follower", "X pair M4", ["XM4"]),
    ("fdccii_follower", "Y-pair cascode MK1", ["XMK1"]),
    ("fdccii_follower", "X-pair cascode MK3", ["XMK3"]),
    ("fdccii_follower", "cascode bias MB1", ["XMB1"]),
    ("fdccii_follower", "Y tail MT1 (8 units)", ["XMT1A1", "XMT1A2", "XMT1A3", "XMT1A4",
                                                 "XMT1B1", "XMT1B2", "XMT1B3", "XMT1B4"]),
    ("fdccii_follower", "X tail MT2 (8 units)", ["XMT2A1", "XMT2A2", "XMT2A3", "XMT2A4",
                                                 "XMT2B1", "XMT2B2", "XMT2B3", "XMT2B4"]),
    ("fdccii_follower", "CMFF pair MC1", ["XMC1"]),
    ("fdccii_follower", "CMFF pair MC2", ["XMC2"]),
    ("fdccii_follower", "CMFF tail MT3 (4 units)", ["XMT31", "XMT32", "XMT33", "XMT34"]),
    ("fdccii_follower", "load diode MD1", ["XMD1"]),
    ("fdccii_follower", "load diode cascode MDC1", ["XMDC1"]),
    ("fdccii_follower", "load ML1", ["XML1"]),
    ("fdccii_follower", "load ML2", ["XML2"]),
    ("fdccii_follower", "load cascode MLC1", ["XMLC1"]),
    ("fdccii_follower", "load cascode MLC2", ["XMLC2"]),
    ("fdccii_follower", "cascode diode MPC", ["XMPC"]),
    ("fdccii_follower", "cascode-bias sources MPB1, MPBC1", ["XMPB1", "XMPBC1"]),
    ("z_mirror", "X stage MXP", ["XMXP"]),
    ("z_mirror", "X stage MXN", ["XMXN"]),
    ("z_mirror", "X cascode MXPC", ["XMXPC"]),
    ("z_mirror", "X sinks MSP (2 units)", ["XMSP1", "XMSP2"]),
    ("z_mirror", "X sink cascode MSPC", ["XMSPC"]),
    ("z_mirror", "Z copy MZP", ["XMZP"]),
    ("z_mirror", "Z copy MZN", ["XMZN"]),
    ("z_mirror", "Z cascode MZPC", ["XMZPC"]),
    ("z_mirror", "Z removers MRP (3 units)", ["XMRP1", "XMRP2", "XMRP3"]),
    ("z_mirror", "Z remover cascode MRPC", ["XMRPC"]),
    ("z_mirror", "VCTL device MQP", ["XMQP"]),
]


def shifted_cells(text, subckt, devices, shift_mv):
    """The cells with a series gate source on each named device of one subcircuit."""
    lines = text.split("\n")
    out = []
    inside = False
    found = set()
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == subckt.lower()
        elif low.startswith(".ends"):
            inside = False
        words = line.split()
        if inside and words and words[0].upper() in devices:
            name = words[0].upper()
            gate = words[2]
            node = f"gsh_{name.lower()}"
            words[2] = node
            out.append(" ".join(words))
            out.append(f"VSH_{name} {node} {gate} {shift_mv}m")
            found.add(name)
            continue
        out.append(line)
    missing = set(devices) - found
    if missing:
        raise SystemExit(f"hd2_sensitivity: no device {sorted(missing)} in {subckt}")
    return "\n".join(out)


def userinit_dir(rundir):
    """signoff's .spiceinit for the run (the kit's ngbehavior=hsa among it): OUT/spice beside OUT/spec."""
    d = os.path.normpath(os.path.join(rundir, "..", "..", "..", "spice"))
    if not os.path.isfile(os.path.join(d, ".spiceinit")):
        raise SystemExit(f"hd2_sensitivity: no {d}/.spiceinit; RUNDIR must be OUT/spec/distortion/CORNER of a signoff sim")
    return d


def run_one(rundir, base, index, group, shift_mv):
    subckt, label, devices = group
    work = os.path.join(rundir, "..", "sensitivity", f"g{index:02d}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(rundir, "cells.spice")) as f:
        cells = f.read()
    # continuation lines would split a device: join them first
    cells = re.sub(r"\n\+", " ", cells)
    with open(os.path.join(work, "cells.spice"), "w") as f:
        f.write(shifted_cells(cells, subckt, [d.upper() for d in devices], shift_mv))
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write(base)
    log = os.path.join(work, "run.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=f,
                            stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1",
                                     SPICE_USERINIT_DIR=userinit_dir(rundir))).returncode
    with open(log) as f:
        text = f.read()
    figures = dict(re.findall(r"^(trim_code|vout_offset_mv|hd2_db|hd3_db) = (\S+)$", text, re.M))
    if rc != 0 or len(figures) != 4:
        return f"{label:36s} FAILED (ngspice rc {rc}; see {log})"
    return (f"{label:36s} code {figures['trim_code']:>3s}  offset {float(figures['vout_offset_mv']):6.2f} mV"
            f"  hd2 {float(figures['hd2_db']):7.1f} dB  hd3 {float(figures['hd3_db']):7.1f} dB")


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    rundir = sys.argv[1]
    shift_mv = float(sys.argv[2]) if len(sys.argv) > 2 else 3.0
    jobs = int(sys.argv[3]) if len(sys.argv) > 3 else 4
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(rundir, name)):
            raise SystemExit(f"hd2_sensitivity: {rundir} has no {name}; make it with signoff sim (see --help)")
    userinit_dir(rundir)
    with open(os.path.join(rundir, "run.sp")) as f:
        base = f.read()
    print(f"hd2_sensitivity: {shift_mv} mV on the gates of one group at a time, run {rundir}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda a: run_one(rundir, base, a[0], a[1], shift_mv), enumerate(GROUPS))
        failed = False
        for line in results:
            print(line, flush=True)
            failed |= "FAILED" in line
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
