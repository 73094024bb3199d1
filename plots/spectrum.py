#!/usr/bin/env python3
"""Transistor loop spectrum"""

import datetime
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.spectrum import DC_BINS, bipolar, read_bits, sndr_db  # noqa: E402

SAMPLE_RATE = 32e6
BAND = 250e3

# Make target, simulator settings and picture title of each spectrum bench
BENCHES = {
    "spectrum": ("make spectrum", "the simulator options of the system bench's calibrate-and-convert deck "
                 "(device bypass and a 3 ns maximum step)", "Loop on transistors at tt, code 13, int1 extracted"),
    "spectrum_former": ("make spectrum-former", "the system bench's former settings (no device bypass and a "
                        "1 ns maximum step, with its loosened absolute tolerances)",
                        "Loop on transistors at tt, code 13, no bypass, 1 ns step"),
}


def say(message):
    print(f"spectrum: {message}", flush=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def paths(bench):
    return (ROOT / "build" / "plots" / f"{bench}_tt_bits.txt", ROOT / "doc" / f"{bench}_tt.md",
            ROOT / "doc" / f"{bench}_tt.png")


def read_log(log, bench):
    """Run name, exit status, CPU minutes and the bench's figures from the log of a spectrum target."""
    text = log.read_text(errors="replace")
    commit_file = log.with_suffix(".commit")
    commit = commit_file.read_text().strip() if commit_file.is_file() else "unknown"
    day = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    status = re.search(r"Exit status: (\d+)", text)
    user = re.search(r"User time \(seconds\): ([\d.]+)", text)
    system = re.search(r"System time \(seconds\): ([\d.]+)", text)
    minutes = (float(user.group(1)) + float(system.group(1))) / 60 if user and system else None
    bench_log = log.with_suffix("") / "spec" / bench / "tt" / "command.log"
    values = figures(bench_log.read_text(errors="replace")) if bench_log.is_file() else {}
    return {"commit": commit, "day": day, "exit": int(status.group(1)) if status else None,
            "minutes": minutes, "values": values, "bench_log": bench_log}


def write_bits(path, bits, title, hertz, level):
    """Bits packed as hex under a title line and a line of figures."""
    packed = np.packbits(bits.astype(np.uint8)).tobytes().hex()
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {title}",
             f"# bits {bits.size}, input_hz {hertz:.4f}, input_dbfs {level:.3f}, packed most significant bit first",
             *(packed[start:start + 64] for start in range(0, len(packed), 64))]
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path.relative_to(ROOT)}")


def read_packed(path):
    text = path.read_text()
    header = dict(re.findall(r"(\w+) (-?[\d.]+)", text.splitlines()[1]))
    packed = bytes.fromhex("".join(line for line in text.splitlines() if not line.startswith("#")))
    count = int(header["bits"])
    bits = np.unpackbits(np.frombuffer(packed, dtype=np.uint8))[:count]
    return bits, float(header["input_hz"]), float(header["input_dbfs"])


def plot(picture, bits, hertz, sndr, title):
    # Hann-windowed spectrum in dB against a full-scale sine
    count = bits.size
    samples = bipolar(bits)
    window = np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) / (count / 4)
    frequency = np.arange(spectrum.size) * SAMPLE_RATE / count
    level = 20 * np.log10(np.maximum(spectrum, 1e-12))

    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    axis.semilogx(frequency[DC_BINS:], level[DC_BINS:], linewidth=0.6, color="tab:blue")
    axis.axvline(BAND, color="black", linestyle="--", linewidth=0.8)
    axis.text(BAND * 1.08, -20, "250 kHz", fontsize=8)
    axis.set_xlim(frequency[DC_BINS], SAMPLE_RATE / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBFS, Hann window")
    axis.set_title(title, fontsize=10)
    axis.text(0.03, 0.92, f"SNDR {sndr:.1f} dB in 250 kHz, {hertz / 1e3:.2f} kHz input, {count} cycles",
              transform=axis.transAxes, fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    say(f"wrote {picture.relative_to(ROOT)} ({picture.stat().st_size // 1024} kB)")


def write_record(bench, run, result):
    target, settings, _ = BENCHES[bench]
    bits_path, record_path, picture = paths(bench)
    minutes = f"{run['minutes']:.1f}" if run["minutes"] is not None else "not recorded"
    text = "\n".join([
        "# Transistor spectrum at tt",
        "",
        f"This file and {picture.relative_to(ROOT)} are written by plots/spectrum.py, which `{target}` runs. "
        f"Do not edit them by hand. The bitstream stays in {bits_path.relative_to(ROOT)} and is not committed.",
        "",
        "The loop of bias, int1, int2, comparator and dac runs at code 13, within one code of the search's result at tt, without the "
        "oscillator and the calibration controller, on the transistors (int1 extracted, the other blocks "
        "schematic). The sensor drives a -6 dBFS sine at a coherent frequency through 500 Ohm a side, and the "
        "clock comes through 50 Ohm with 200 ps edges. The integrators are held in reset until 2 us, and the "
        "bitstream is taken at the rising clock edges from 128 cycles later. The bench is "
        f"plots/spectrum_bench.py, with {settings}. "
        "SNDR is taken under a Hann window over 0 to 250 kHz by the project's spectral measurement.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Run | {target} (signoff sim plots/plots.toml {bench} --corner tt), {run['day']}, "
        f"commit {run['commit']} |",
        f"| Exit status of the simulation | {run['exit'] if run['exit'] is not None else 'not recorded'} |",
        f"| CPU minutes | {minutes} |",
        *(f"| {name} | {value} |" for name, value in result),
        "",
    ])
    record_path.write_text(text)
    say(f"wrote {record_path.relative_to(ROOT)}")


def record(log):
    """Record a run of a spectrum target, its failure included."""
    bench = log.stem
    if bench not in BENCHES:
        raise SystemExit(f"spectrum: {log} is not the log of a spectrum bench")
    target, _, title = BENCHES[bench]
    bits_path, _, picture = paths(bench)
    run = read_log(log, bench)
    try:
        if run["exit"] != 0:
            raise MeasurementError(f"the simulation exited with {run['exit']}, see {run['bench_log']}")
        bits = read_bits(run["bench_log"].parent / "bitstream.txt")
        hertz, level = run["values"]["input_hz"], run["values"]["input_dbfs"]
        sndr = sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz)
    except (MeasurementError, KeyError, OSError) as error:
        say(f"failed: {error}")
        write_record(bench, run, [("Result", f"failed: {error}")])
        return 1
    name = f"{target} at commit {run['commit']} on {run['day']}"
    write_bits(bits_path, bits, f"bitstream of {name}, written by plots/spectrum.py from plots/spectrum_bench.py",
               hertz, level)
    write_record(bench, run, [("Cycles", bits.size), ("Input", f"{hertz / 1e3:.4f} kHz, {level:.2f} dBFS at the pins"),
                       ("SNDR in 250 kHz", f"{sndr:.1f} dB")])
    plot(picture, bits, hertz, sndr, title)
    say(f"SNDR {sndr:.2f} dB")
    return 0


def main():
    if len(sys.argv) > 1:
        return record(Path(sys.argv[1]))

    # Redraw each bitstream kept in the build folder
    for bench, (target, _, title) in BENCHES.items():
        bits_path, _, picture = paths(bench)
        if not bits_path.is_file():
            say(f"no bitstream in {bits_path.relative_to(ROOT)}, so {picture.relative_to(ROOT)} is left; "
                f"`{target}` remakes both")
            continue
        bits, hertz, _ = read_packed(bits_path)
        plot(picture, bits, hertz, sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz), title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
