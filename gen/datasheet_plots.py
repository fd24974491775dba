import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]))

spec, model_spec, folder = sys.argv[1:4]


def corner_of(path):
    name = os.path.basename(os.path.dirname(path))
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise SystemExit(f"no corner in the run folder {name}")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=100)
    plt.close(figure)


# SN DECAY
# The model's curve against the transistor segments, from each corner's model run at 70 C with
# the reference at every corner (make model_corners).
paths = sorted(glob.glob(os.path.join(model_spec, "model", "*", "decay.csv")))
if len(paths) != len(CORNERS):
    raise SystemExit(f"{len(paths)} model runs with decay.csv under {model_spec}, not {len(CORNERS)}")
figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
for path in paths:
    corner = corner_of(path)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    for axis, mode in zip(axes, ["fast", "retention"]):
        model = [r for r in rows if r["mode"] == mode and r["source"] == "model" and float(r["time_us"]) > 0]
        transistors = [r for r in rows if r["mode"] == mode and r["source"] == "transistors" and float(r["time_us"]) > 0]
        if not model or not transistors:
            raise SystemExit(f"{path} lacks a {mode}-mode curve")
        axis.plot([float(r["time_us"]) / 1000 for r in model], [float(r["level_v"]) for r in model],
                  color=COLOURS[corner], label=corner)
        axis.plot([float(r["time_us"]) / 1000 for r in transistors], [float(r["level_v"]) for r in transistors],
                  "o", color=COLOURS[corner], markersize=3)
for axis, mode in zip(axes, ["fast mode", "retention mode"]):
    axis.set_xscale("log")
    axis.set_xlabel("time after the write (ms)")
    axis.set_title(f"high SN at 70 C, {mode}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
axes[0].set_ylabel("SN (V)")
axes[0].legend(fontsize=8)
figure.suptitle("lines: model, dots: transistor segments", fontsize=9)
save(figure, "sn_decay.png")

# FAILURE PROBABILITY AGAINST HOLD
# Weighted empirical distribution of each sample file's holds: plain Monte Carlo, and importance
# sampling around the relaxed and the 8 us failing points.
paths = sorted(glob.glob(os.path.join(spec, "pfail", "*", "samples_*1_32.txt")))
if not paths:
    raise SystemExit(f"no pfail sample files under {spec}")
figure, axis = plt.subplots(figsize=(5, 3.4))
for path in paths:
    with open(path) as handle:
        lines = handle.read().split("\n")
    count = int(lines[3].split()[1])
    samples = [line.split() for line in lines[4:] if line.strip() and not line.startswith("end")]
    if len(samples) != count or f"end {count}" not in lines:
        raise SystemExit(f"{path} holds {len(samples)} samples, not {count}")
    pairs = sorted((float(s[5]), float(s[4])) for s in samples)
    total, points = 0.0, []
    for hold, weight in pairs:
        total += weight / count
        points.append((hold, total))
    name = os.path.basename(path)
    label = {"samples_plain_1_32.txt": "plain Monte Carlo", "samples_relaxed_1_32.txt": "importance, relaxed hold",
             "samples_1_32.txt": "importance, 8 us search"}.get(name, name)
    axis.step([p[0] for p in points], [p[1] for p in points], where="post", label=label)
axis.axvline(8.0, color="grey", linestyle="--")
axis.axhline(1e-6, color="grey", linestyle=":")
axis.set_xscale("log")
axis.set_yscale("log")
axis.set_xlabel("retention hold (us)")
axis.set_ylabel("p_fail")
axis.set_title("ff_hot, 1.32 V, 70 C", fontsize=10)
axis.grid(True, which="both", alpha=0.3)
axis.legend(fontsize=7)
save(figure, "pfail_hold.png")

# ACCESS TIME ACROSS CORNERS
with open(os.path.join(spec, "values.csv")) as handle:
    rows = [r for r in csv.DictReader(handle) if r["row"] == "access_fast"]
values = {r["where"]: float(r["value"]) for r in rows}
missing = [c for c in CORNERS if c not in values]
if missing:
    raise SystemExit(f"values.csv has no access_fast at {', '.join(missing)}")
figure, axis = plt.subplots(figsize=(5, 2.8))
axis.bar(CORNERS, [values[c] for c in CORNERS], color=[COLOURS[c] for c in CORNERS])
axis.axhline(4.0, color="grey", linestyle="--")
axis.set_ylabel("word line to Q (ns)")
axis.set_ylim(0, 4.5)
axis.set_title("read access, fast mode, extracted array", fontsize=10)
save(figure, "access_corners.png")
