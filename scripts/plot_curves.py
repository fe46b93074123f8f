# plot_curves.py: the datasheet's curves (make plots) from the runs that make writes into build/
import glob
import os
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (6.0, 4.0)
DPI = 100


def fail(msg):
    sys.exit(f"plot_curves: {msg}")


def read_columns(path):
    """wrdata's file: a scale column before every vector; returns the scale and the vectors."""
    if not os.path.exists(path):
        fail(f"no such file: {path}")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                fail(f"{path} line {n}: cannot parse")
    if not rows or len(rows[0]) % 2 or any(len(r) != len(rows[0]) for r in rows):
        fail(f"{path}: not a wrdata file of equal rows")
    cols = list(zip(*rows))
    return cols[0], cols[1::2]


def run_stamp(path, words):
    """the footer that names a picture's run: the command, and the date of the data"""
    date = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(path)))
    try:
        commit = subprocess.run(["git", "-C", os.path.dirname(os.path.abspath(path)), "rev-parse",
                                 "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        words += f", commit {commit}"
    except (OSError, subprocess.CalledProcessError):
        pass
    return f"{words}, {date}"


def save(fig, stamp, png):
    fig.text(0.01, 0.005, stamp, fontsize=6, color="0.4", ha="left", va="bottom")
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    print(f"{png}: {stamp}")


def gain(mode, rundirs, png):
    """gain against frequency, every run of bench bandwidth at each corner in one gain setting
    (x10: the runs without g20 in their name; x20: the runs at g20 = 1)"""
    if mode not in ("x10", "x20"):
        fail(f"gain setting must be x10 or x20 (got '{mode}')")
    fig, ax = plt.subplots(figsize=SIZE)
    newest = None
    for corner, rundir in zip(CORNERS, rundirs):
        files = sorted(p for p in glob.glob(os.path.join(rundir, "spec", "bandwidth", f"{corner}_*", "bandwidth_ac.txt"))
                       if ("_g20_1_" in p) == (mode == "x20"))
        if not files:
            fail(f"no bandwidth_ac.txt of corner {corner} in setting {mode} under {rundir}")
        f3 = []
        for i, path in enumerate(files):
            freq, (g,) = read_columns(path)
            ax.semilogx([f / 1e6 for f in freq], g, color=COLOURS[corner], lw=0.8,
                        label=corner if i == 0 else None)
            log = open(os.path.join(os.path.dirname(path), "run.log")).read()
            m = re.search(r"^f3db_mhz\s*=\s*([-+0-9.eE]+)", log, re.M)
            if m:
                f3.append(float(m.group(1)))
            newest = path
        if len(f3) != len(files):
            fail(f"a bandwidth run of corner {corner} printed no f3db_mhz")
        ax.lines[-len(files)].set_label(f"{corner}: -3 dB at {min(f3):.2f} to {max(f3):.2f} MHz")
    ax.axvline(4, color="0.3", ls="--", lw=0.8)
    ax.text(4.2, 1, "4 MHz", fontsize=7, color="0.3")
    ax.set_xlim(1e-3, 100)
    ax.set_ylim(0, 23 if mode == "x10" else 29)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("V(ZP,ZN) / V(INP,INN) (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Differential gain {'x10 (GAIN = 0)' if mode == 'x10' else 'x20 (GAIN = 1)'}, "
                 "-40/27/85 C, CM 0.8/1.0 V, 2 pF on each Z", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, run_stamp(newest, "signoff sim signoff/shoal-trim.toml bandwidth --corner tt|ss|ff --samples 0"), png)


def calibration(rundir, png):
    """the calibration transient of one make cal run (its first sample)"""
    files = [p for p in glob.glob(os.path.join(rundir, "spec", "calibration", "*_sample_*", "calibration_tran.txt"))
             if "_g20_1_" not in p]  # the x10 setting's runs, not those of the x20 rows
    if not files:
        fail(f"no calibration_tran.txt under {rundir}")
    path = min(files, key=lambda p: int(re.search(r"_sample_(\d+)/", p).group(1)))
    t, vec = read_columns(path)
    if len(vec) != 11:
        fail(f"{path}: {len(vec)} vectors, 11 expected")
    zp, zn, *bits, done, cal, lclk = vec
    vdd = max(done + cal)
    us = [x * 1e6 for x in t]
    vod = [1e3 * (a - b) for a, b in zip(zp, zn)]
    code = [sum(32 >> i for i, b in enumerate(bs) if b > vdd / 2) for bs in zip(*bits)]
    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=SIZE, sharex=True,
                                     gridspec_kw={"height_ratios": [2, 1.2, 1]})
    a1.plot(us, vod, lw=0.8, color="tab:blue")
    a1.set_ylabel("V(ZP) - V(ZN)\n(mV)", fontsize=8)
    # the bias start-up in the first microsecond would set the scale: leave it off
    settled = [v for x, v in zip(us, vod) if x > 1.0]
    a1.set_ylim(min(settled) - 10, max(settled) + 10)
    a2.step(us, code, where="post", lw=0.8, color="tab:purple")
    a2.set_ylabel("TRIM code", fontsize=8)
    a2.set_ylim(0, 64)
    a2.set_yticks([0, 16, 32, 48, 63])
    for trace, name, level in ((done, "DONE", 0), (cal, "CAL", 1.5), (lclk, "LCLK", 3)):
        a3.plot(us, [level + v / vdd for v in trace], lw=0.8, color="0.2")
        a3.text(15.1, level + 0.3, name, fontsize=7)
    a3.set_yticks([])
    a3.set_ylim(-0.3, 4.3)
    a3.set_xlabel("time (us); EN rises at 0.1 us, CLK rises at 0.25 us + k 0.5 us; +2 mV input from 12 us")
    a3.xaxis.label.set_size(8)
    a3.set_xlim(0, 15)
    for a in (a1, a2, a3):
        a.grid(True, lw=0.3)
        a.tick_params(labelsize=7)
    sample = re.search(r"/(\w+_sample_\d+)/", path).group(1)
    a1.set_title(f"Calibration at tt, final code {code[-1]} ({sample})", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 0.97, 1))
    seed = os.path.basename(os.path.normpath(rundir))
    save(fig, run_stamp(path, f"make cal SEED={seed.split('-')[-1]}, first sample"), png)


def offsets(model_out, specdir, png):
    """offset before and after calibration: the model's draws and the transistors' runs"""
    if not os.path.exists(model_out):
        fail(f"no such file: {model_out} (make cal-stats writes it)")
    before, after = {c: [] for c in CORNERS}, {c: [] for c in CORNERS}
    with open(model_out) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if len(w) != 6 or w[0] not in CORNERS:
                fail(f"{model_out} line {n}: cannot parse")
            before[w[0]].append(float(w[2]))
            after[w[0]].append(float(w[3]))
    if not all(after[c] for c in CORNERS):
        fail(f"{model_out}: a corner has no draws")
    tr_after = {c: [] for c in CORNERS}
    with open(os.path.join(specdir, "values.csv")) as f:
        for line in f:
            m = re.match(r"offset_after_cal,(\w+) sample \d+,([-+0-9.eE]+),", line)
            if m:
                tr_after[m.group(1)].append(float(m.group(2)))
    tr_before = {c: [] for c in CORNERS}
    for log in glob.glob(os.path.join(specdir, "calibration", "*_sample_*", "run.log")):
        if "_g20_1_" in log:
            continue  # x10 only, as offset_after_cal
        c = os.path.basename(os.path.dirname(log)).split("_")[0]
        m = re.search(r"^offset_before_mv\s*=\s*([-+0-9.eE]+)", open(log).read(), re.M)
        if c in tr_before and m:
            tr_before[c].append(float(m.group(1)))
    if not all(tr_after[c] for c in CORNERS):
        fail(f"{specdir}/values.csv: no offset_after_cal values at every corner")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE)
    for ax, model, trans, lim, title in (
            (a1, before, tr_before, 15, "before (code 100000)"),
            (a2, after, tr_after, 1.5, "after calibration")):
        bins = [lim * (2 * i / 40 - 1) for i in range(41)]
        for i, c in enumerate(CORNERS):
            ax.hist(model[c], bins=bins, histtype="step", color=COLOURS[c],
                    label=f"{c} model, {len(model[c])}")
            ax.plot(trans[c], [-3 - 4 * i] * len(trans[c]), "|", ms=6, color=COLOURS[c],
                    label=f"{c} transistors, {len(trans[c])}")
        ax.set_xlim(-lim, lim)
        ax.set_xlabel("input-referred offset (mV)", fontsize=8)
        ax.set_title(title, fontsize=9)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    a2.axvline(-1.5, color="0.3", ls="--", lw=0.8)
    a2.axvline(1.5, color="0.3", ls="--", lw=0.8)
    a1.set_ylabel("draws per bin", fontsize=8)
    a2.legend(fontsize=6, loc="upper right")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    top = os.path.dirname(os.path.abspath(specdir))
    run = "signoff run (make test)" if os.path.exists(os.path.join(top, "report.json")) else "signoff sim"
    stamp = f"model: make cal-stats; transistors: bench calibration of {run}"
    save(fig, run_stamp(os.path.join(specdir, "values.csv"), stamp), png)


USAGE = """usage: plot_curves.py gain x10|x20 RUN_TT RUN_SS RUN_FF PNG
       plot_curves.py calibration RUN PNG
       plot_curves.py offsets CAL_STATS_OUT SPEC_DIR PNG"""

if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 6 and args[0] == "gain":
        gain(args[1], args[2:5], args[5])
    elif len(args) == 3 and args[0] == "calibration":
        calibration(args[1], args[2])
    elif len(args) == 4 and args[0] == "offsets":
        offsets(args[1], args[2], args[3])
    else:
        sys.exit(USAGE)
