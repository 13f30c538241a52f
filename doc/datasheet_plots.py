import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from linearity import code_density, read_record  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def waveform(path, columns):
    """Columns of an ngspice wrdata file: time, then one value a vector."""
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: no {path}; run signoff on signoff/lastbit.toml first")
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)


# LINEARITY FROM THE MODEL
def linearity(run):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        result = code_density(read_record(run / "spec/model_linearity" / corner / "ramp/codes.txt"))
        codes = np.arange(result.dnl.size)
        dnl_axis.step(codes, result.dnl, where="mid", color=COLOURS[corner], linewidth=0.8,
                      label=f"{corner}: {result.dnl_lsb:.2f} LSB at {result.dnl_code}")
        # INL is given at each transition, which lies between code k - 1 and code k
        inl_axis.plot(codes - 0.5, result.inl, color=COLOURS[corner], linewidth=0.8,
                      label=f"{corner}: {result.inl_lsb:.2f} LSB below code {result.inl_code}")
    for axis, name, limit in ((dnl_axis, "DNL (LSB)", 0.5), (inl_axis, "INL (LSB)", 0.25)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.6)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.6)
        axis.set_ylabel(name)
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(0, 255)
    dnl_axis.set_title("Code-density ramp through the model, noise on", fontsize=9)
    save(figure, "datasheet_linearity.png")


# COMPARATOR DECISIONS
def comparator(run):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for axis, start, overdrive in ((axes[0], 300e-6, "+0.49 mV"), (axes[1], 500e-6, "-0.49 mV")):
        for corner in CORNERS:
            time, (strobe, out, _) = waveform(run / "spec/comp_resolve" / corner / "comp_resolve_wave.txt", 3)
            window = (time >= start) & (time <= start + 60e-6)
            axis.plot((time[window] - start) * 1e6, out[window], color=COLOURS[corner], linewidth=0.9, label=f"out, {corner}")
        axis.plot((time[window] - start) * 1e6, strobe[window], color="grey", linewidth=0.7, linestyle="--", label="strobe, ff")
        axis.set_title(f"top - ref = {overdrive}", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    save(figure, "datasheet_comparator.png")


# BIAS START-UP
def bias(run):
    figure, current = plt.subplots(figsize=(6.4, 3.0))
    supply = current.twinx()
    for corner in CORNERS:
        time, (vdd, tail) = waveform(run / "spec/bias_startup" / corner / "bias_startup_wave.txt", 2)
        current.plot(time * 1e3, tail, color=COLOURS[corner], linewidth=0.9, label=f"tail, {corner}")
        supply.plot(time * 1e3, vdd, color=COLOURS[corner], linewidth=0.6, linestyle=":")
    current.set_xlabel("time (ms)")
    current.set_ylabel("comparator tail replica (nA)")
    supply.set_ylabel("vdd (V), dotted")
    current.set_xlim(0, 1)
    current.legend(fontsize=7, loc="lower right")
    current.grid(alpha=0.3)
    save(figure, "datasheet_bias_startup.png")


# ONE CONVERSION
def conversion(run):
    time, (top, strobe) = waveform(run / "spec/adc_dc/tt/adc_dc_wave.txt", 2)
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    # the fourth conversion (127.5 LSB) enters cycle 0 at 3.25 ms
    start = 3.25e-3
    window = (time >= start) & (time <= start + 1e-3)
    axis.plot((time[window] - start) * 1e3, top[window], color="tab:blue", linewidth=0.9)
    marks = np.flatnonzero(np.diff((strobe[window] > strobe.max() / 2).astype(int)) == 1)
    for mark in marks:
        axis.axvline((time[window][mark] - start) * 1e3, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("time in the conversion (ms), strobes dashed")
    axis.set_ylabel("top - ref (mV)")
    axis.set_title("Conversion of 127.5 LSB at tt, extracted core", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "datasheet_conversion.png")


def main():
    parser = argparse.ArgumentParser(description="Plots of the datasheet from the run folders of signoff run signoff/lastbit.toml.")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/lastbit"), help="signoff's output folder of lastbit")
    run = Path(parser.parse_args().run)
    linearity(run)
    comparator(run)
    bias(run)
    conversion(run)


if __name__ == "__main__":
    main()
