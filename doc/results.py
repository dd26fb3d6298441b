"""Tables and plots for the datasheet, read from the logs of one sign-off run.

Run `make results` after `signoff run signoff/mitvga.toml`. It writes doc/results.rst and the
PNG plots beside it; both say which run they come from.
"""

import argparse
import glob
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CODE_GAIN = re.compile(r"^code (\d+) gain ([-+\d.eE]+)\s*$")
BAND = re.compile(r"^band ([-+\d.eE]+)((?: [-+\d.eE]+)+)\s*$")

ROWS = [
    ("Gain, code 31", "ac", "gain_top_db", "dB", "at least 22", "X"),
    ("Gain, code 0", "ac", "gain_bottom_db", "dB", "at most 14", "X"),
    ("Centre of the gain window", "ac", "centre_db", "dB", "", "X"),
    ("Range of the gain window", "ac", "range_db", "dB", "", "X"),
    ("Smallest step", "ac", "step_min_db", "dB", "at least 0.05", "X"),
    ("Largest step", "ac", "step_max_db", "dB", "at most 1.0", "X"),
    ("Largest drift of a code from 27 C, 1.8 V", "ac", "drift_max_db", "dB", "", "X"),
    ("S11, 401 to 406 MHz, code 31", "ac", "s11_top_db", "dB", "at most -9", "X"),
    ("S11, 401 to 406 MHz, code 0", "ac", "s11_bottom_db", "dB", "at most -9", "X"),
    ("Noise figure, code 31, source at 290 K", "noise", "nf_top_db", "dB", "at most 7", "X"),
    ("Noise bench on a 3 dB pad at 290 K", "noise_pad", "nf_pad3_db", "dB", "", "X"),
    ("Input P1dB, code 31", "p1db", "ip1db_top_dbm", "dBm", "at least -30", "X"),
    ("Largest gain expansion before compression", "p1db", "expansion_max_db", "dB", "", "X"),
    ("Least out_buf sink current at -30 dBm", "p1db", "out_sink_min_ma", "mA", "", "X"),
    ("Supply current, code 31", "supply", "idd_top_ma", "mA", "at most 4.0 (tt)", "X"),
    ("ib_m2 over iref", "supply", "bias_m2_ratio", "", "", "X"),
    ("ib_isb over iref", "supply", "bias_isb_ratio", "", "", "X"),
    ("Output sink over its diode", "supply", "out_sink_ratio", "", "", "X"),
    ("I(M8) over 4 I(M8r)", "supply", "m8_mirror_ratio", "", "", "X"),
    ("Whole-circuit gain, code 31 written over SPI after the supply ramp", "chain", "gain_db", "dB", "at least 22", "X+R"),
    ("Settling after a write of code 0 to 31, to 0.1 dB", "chain", "settle_after_step_us", "us", "", "X+R"),
    ("Input-loop phase margin, input open", "stab", "pm_deg", "deg", "at least 45", "X"),
    ("Least Re(Zin), 100 kHz to 10 GHz", "stab", "rezin_min_ohm", "ohm", "", "X"),
    ("Gain after trim at 27 C, 1.8 V, read at the corner", "trim", "trimmed_gain_db", "dB", "19 to 21", "X"),
    ("The same code at the tester's 27 C, 1.8 V", "trim", "tester_trimmed_gain_db", "dB", "", "X"),
    ("Gain at the reset code, untrimmed", "trim", "untrimmed_gain_db", "dB", "", "X"),
    ("Code picked by trim", "trim", "trim_code", "", "", "X"),
    ("Test-path offset seen at the tester", "trim", "offset_seen_db", "dB", "", "X"),
    ("Test-path offset at the corner's own condition", "trim", "offset_seen_own_db", "dB", "", "X"),
    ("Gain after trim, 200 ohm across rfin", "trim_rin40", "trimmed_gain_db", "dB", "19 to 21", "X"),
    ("Same part trimmed from abs(S21) alone", "trim_rin40", "s21_only_trimmed_gain_db", "dB", "", "X"),
    ("Model gain error, worst of 32 codes", "model", "gain_error_db", "dB", "at most 0.5", "M-X"),
    ("Model gain, code 31", "model", "model_gain_top_db", "dB", "", "M"),
    ("Model gain, code 0", "model", "model_gain_bottom_db", "dB", "", "M"),
    ("Model noise figure, code 31", "model", "model_nf_db", "dB", "", "M"),
    ("Model S11, code 31", "model", "model_s11_top_db", "dB", "", "M"),
    ("Model IP1dB, code 31, 40 cycles a level", "model", "model_ip1db_dbm", "dBm", "", "M"),
    ("Transistors' IP1dB on the same staircase", "model", "transistor_ip1db_dbm", "dBm", "", "X"),
    ("Register block testbench failures", "logic", "failures", "", "0", "R"),
    ("Register block outputs unknown after reset", "logic", "reset_unknown_outputs", "", "0", "R"),
    ("Register block setup slack, slow and fast", "flow", "setup_slack_ns", "ns", "at least 0", "P"),
    ("Register block hold slack, slow and fast", "flow", "hold_slack_ns", "ns", "at least 0", "P"),
    ("Register block route violations", "flow", "route_violations", "", "0", "P"),
    ("Register block cell area", "flow", "area_um2", "um2", "", "P"),
]
SOURCES = {
    "X": "extracted core, other blocks as schematics",
    "X+R": "the same, with the register block's RTL in Icarus (d_cosim)",
    "M": "the Verilog-A model, fitted at the corner",
    "M-X": "the model against the extracted core",
    "R": "the register block's RTL in Icarus",
    "P": "the register block routed by OpenROAD on sky130hd",
}
STAGES = [
    ("in_stage, V(o1)/V(rfin)", "in_stage"),
    ("isb, V(b1)/V(o1)", "isb"),
    ("gv_stage, V(o2)/V(b1)", "gv_stage"),
    ("out_buf, V(out)/V(o2)", "out_buf"),
]
# benches whose rows hold at tt alone, so the run has no other corner of them
TT_ONLY = {"logic", "flow"}
SHARES = ("remainder", "m7", "m8", "out_follower", "out_sink")


class ResultError(RuntimeError):
    pass


def log_of(run, bench, point):
    folder = os.path.join(run, "spec", bench, point)
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                return handle.read()
    raise ResultError(f"no log for {bench} at {point} under {run}")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def code_gains(text):
    gains = {int(m[1]): float(m[2]) for m in map(CODE_GAIN.match, text.splitlines()) if m}
    if sorted(gains) != list(range(32)):
        raise ResultError("the ac log does not hold all 32 codes")
    return [gains[k] for k in range(32)]


def band(text, columns):
    """The frequency sweep at code 31: frequency and `columns` values a line."""
    points = []
    for match in map(BAND.match, text.splitlines()):
        if match:
            values = [float(v) for v in match[2].split()]
            if len(values) != columns:
                raise ResultError(f"a band line holds {len(values)} values, expected {columns}")
            points.append((float(match[1]), *values))
    if len(points) < 10:
        raise ResultError(f"the sweep holds {len(points)} frequencies, expected at least 10")
    return points


def compression(text):
    """The p1db bench's table of available input power against gain, V(out) over V(rfin)."""
    points = [(float(m[1]), float(m[2])) for m in
              (re.match(r"^\d+\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s*$", line) for line in text.splitlines()) if m]
    if len(points) != 27:
        raise ResultError(f"the p1db log holds {len(points)} levels, expected 27")
    return points


def collect(run):
    data = {}
    logs = {}
    benches = {row[1] for row in ROWS} | {"ac", "noise", "p1db"}
    for bench in benches:
        for corner in CORNERS:
            if bench in TT_ONLY and corner != "tt":
                data[(bench, corner)] = None
                continue
            logs[(bench, corner)] = log_of(run, bench, corner)
            data[(bench, corner)] = figures(logs[(bench, corner)])
    gains = {corner: code_gains(logs[("ac", corner)]) for corner in CORNERS}
    data["compression"] = {corner: compression(logs[("p1db", corner)]) for corner in CORNERS}
    data["band_ac"] = {corner: band(logs[("ac", corner)], 2) for corner in CORNERS}
    data["band_noise"] = {corner: band(logs[("noise", corner)], 1) for corner in CORNERS}
    samples = {}
    for bench in ("ac", "trim"):
        for folder in sorted(glob.glob(os.path.join(run, "spec", bench, "tt_sample_*"))):
            samples.setdefault(bench, []).append(figures(log_of(run, bench, os.path.basename(folder))))
    return data, gains, samples


def trim_seeds(folder):
    """Trimmed gain of each seed that `make mismatch` kept, by corner."""
    seeds = {}
    for corner in CORNERS[1:]:
        logs = sorted(glob.glob(os.path.join(folder, f"trim.{corner}", "sample_*.log")))
        if not logs:
            continue
        if len(logs) != 16:
            raise ResultError(f"{folder}: {len(logs)} trim seeds at {corner}, expected 16")
        values = []
        for path in logs:
            with open(path, errors="replace") as handle:
                found = figures(handle.read()).get("trimmed_gain_db")
            if found is None:
                raise ResultError(f"{path} holds no trimmed_gain_db")
            values.append(found)
        seeds[corner] = values
    if not seeds:
        raise ResultError(f"{folder} holds no trim seeds")
    return seeds


def value(data, bench, corner, name):
    if data[(bench, corner)] is None:
        return None
    found = data[(bench, corner)].get(name)
    if found is None:
        raise ResultError(f"{bench}.{name} missing at {corner}")
    return found


def number(x):
    if x is None:
        return "-"
    return f"{x:.0f}" if float(x).is_integer() and abs(x) >= 10 else f"{x:.3g}" if abs(x) < 1 else f"{x:.2f}"


def table(header, lines):
    widths = [max(len(str(c)) for c in column) for column in zip(header, *lines)]
    rule = " ".join("=" * w for w in widths)
    out = [rule, " ".join(str(c).ljust(w) for c, w in zip(header, widths)), rule]
    out += [" ".join(str(c).ljust(w) for c, w in zip(line, widths)) for line in lines]
    out.append(rule)
    return "\n".join(out)


def write_rst(path, label, data, samples):
    lines = []
    for title, bench, name, unit, limit, source in ROWS:
        cells = [number(value(data, bench, c, name)) for c in CORNERS]
        lines.append([title, *cells, unit or "-", limit or "-", source])
    stage_lines = []
    for title, stage in STAGES:
        cells = []
        for corner in CORNERS:
            bottom = value(data, "ac", corner, f"{stage}_bottom_db")
            top = value(data, "ac", corner, f"{stage}_top_db")
            cells.append(f"{number(bottom)} / {number(top)}")
        stage_lines.append([title, *cells])
    share_lines = [[name, *[number(value(data, "noise", c, f"share_{name}")) for c in CORNERS]]
                   for name in SHARES]
    share_lines.append(["noise factor, all", *[number(value(data, "noise", c, "noise_factor_top"))
                                               for c in CORNERS]])
    sample_lines = []
    for bench, name, title in (("ac", "step_min_db", "Smallest step"), ("ac", "step_max_db", "Largest step"),
                               ("ac", "range_db", "Range"), ("ac", "gain_top_db", "Gain, code 31"),
                               ("trim", "trimmed_gain_db", "Gain after trim"),
                               ("trim", "offset_seen_db", "Test-path offset seen")):
        values = [s[name] for s in samples.get(bench, []) if name in s]
        if len(values) != 16:
            raise ResultError(f"{bench}.{name}: {len(values)} mismatch samples, expected 16")
        sample_lines.append([title, number(min(values)), number(max(values))])
    text = [
        ".. Generated by doc/results.py from the logs of " + label + "; do not edit.",
        "",
        "Every figure below was made by " + label + ". The last column gives its source:",
        "",
        *[f"- {key}: {text}" for key, text in SOURCES.items()],
        "",
        "The register block's figures have no analog corner, so they stand under tt.",
        "",
        table(["Figure", *CORNERS, "Unit", "Specification", "Source"], lines),
        "",
        "Stage gains at 403.5 MHz, code 0 / code 31, in dB:",
        "",
        table(["Stage", *CORNERS], stage_lines),
        "",
        "Share of the noise factor at code 31 (the 50 ohm source gives 1; the remainder is the core, the "
        "bias and the later blocks' resistors):",
        "",
        table(["Device", *CORNERS], share_lines),
        "",
        "Sixteen fixed-seed mismatch samples at tt:",
        "",
        table(["Figure", "Least", "Greatest"], sample_lines),
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def plot(folder, label, gains, data, samples, mismatch=None, mismatch_label=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def draw(name, curves, xlabel, ylabel, title, marks):
        figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
        for corner in CORNERS:
            axis.plot(*curves[corner], marker=".", label=corner)
        for kind, at in marks:
            getattr(axis, kind)(at, color="grey", linestyle=":", linewidth=0.8)
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
        figure.text(0.01, 0.01, label, fontsize=6, color="grey")
        figure.tight_layout()
        figure.savefig(os.path.join(folder, name))
        plt.close(figure)

    draw("gain_vs_code.png", {c: (range(32), gains[c]) for c in CORNERS}, "code",
         "gain at 403.5 MHz (dB)", "mitvga gain law, extracted core", [("axhline", 22), ("axhline", 14)])
    compression = {}
    for corner in CORNERS:
        levels, gain = zip(*data["compression"][corner])
        compression[corner] = (levels, [g - gain[0] for g in gain])
    figure, axes = plt.subplots(2, 1, figsize=(5.0, 5.0), dpi=100, sharex=True)
    for corner in CORNERS:
        frequency, _, s11 = zip(*data["band_ac"][corner])
        axes[0].semilogx([f / 1e6 for f in frequency], s11, label=corner)
        frequency, nf = zip(*data["band_noise"][corner])
        axes[1].semilogx([f / 1e6 for f in frequency], nf, label=corner)
    axes[0].axhline(-9, color="grey", linestyle=":", linewidth=0.8)
    axes[1].axhline(7, color="grey", linestyle=":", linewidth=0.8)
    for axis, ylabel in zip(axes, ("S11, code 31 (dB)", "noise figure, code 31 (dB)")):
        axis.axvspan(401, 406, color="grey", alpha=0.3)
        axis.set_ylabel(ylabel)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_xlim(10, 2000)
    axes[1].set_ylim(0, 15)
    axes[1].set_xlabel("frequency (MHz)")
    axes[0].legend(fontsize=8)
    axes[0].set_title("mitvga input match and noise figure, extracted core", fontsize=9)
    figure.text(0.01, 0.01, label, fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "match_and_noise.png"))
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    nominal = [value(data, "trim", c, "trimmed_gain_db") for c in CORNERS]
    axis.plot(range(len(CORNERS)), nominal, "o", label="nominal")
    seeds = [s["trimmed_gain_db"] for s in samples.get("trim", [])]
    axis.plot([0] * len(seeds), seeds, "x", color="tab:orange", label=f"{len(seeds)} mismatch seeds")
    for corner, values in (mismatch or {}).items():
        axis.plot([CORNERS.index(corner)] * len(values), values, "x", color="tab:orange")
    for at in (19, 21):
        axis.axhline(at, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylim(18.5, 21.5)
    axis.set_ylabel("gain after trim (dB)")
    axis.set_title("trimmed at 27 C, 1.8 V and read at each corner, extracted core", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, label + (mismatch_label or ""), fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "trim.png"))
    plt.close(figure)

    draw("compression.png", compression, "available input power (dBm)", "gain change, code 31 (dB)",
         "mitvga compression at 403.5 MHz, extracted core", [("axhline", -1), ("axvline", -30)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/mitvga")
    parser.add_argument("--label", required=True, help="name of the run, printed with every figure")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--mismatch", help="folder that `make mismatch` filled, for the trim plot's other corners")
    parser.add_argument("--mismatch-label", default="", help="name of that run")
    args = parser.parse_args()
    try:
        data, gains, samples = collect(args.run)
        write_rst(os.path.join(args.out, "results.rst"), args.label, data, samples)
        mismatch = trim_seeds(args.mismatch) if args.mismatch else None
    except ResultError as error:
        sys.exit(f"results: {error}")
    label = f"; other corners' seeds: {args.mismatch_label}" if mismatch else None
    plot(args.out, args.label, gains, data, samples, mismatch, label)


if __name__ == "__main__":
    main()
