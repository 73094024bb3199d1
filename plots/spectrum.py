#!/usr/bin/env python3
"""Transistor loop spectrum records"""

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
CORNERS = ("tt", "ss_cold", "ff_hot")
TRANSISTORS = "transistors (int1 extracted, the other blocks schematic)"


def say(message):
    print(f"spectrum: {message}", flush=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def paths(corner):
    build = ROOT / "build" / "plots"
    return {"bits": build / f"spectrum_{corner}_bits.txt", "model_bits": build / f"spectrum_{corner}_model_bits.txt",
            "record": ROOT / "doc" / f"spectrum_{corner}.md", "picture": ROOT / "doc" / f"spectrum_{corner}.png"}


def read_log(log):
    """Run name, exit status, CPU minutes and the bench's figures from the log of one corner of make spectrum."""
    corner = log.stem.removeprefix("spectrum_")
    if corner not in CORNERS:
        raise SystemExit(f"spectrum: {log} is not the log of a corner of make spectrum")
    text = log.read_text(errors="replace")
    commit_file = log.with_suffix(".commit")
    commit = commit_file.read_text().strip() if commit_file.is_file() else "unknown"
    command_file = log.with_suffix(".command")
    command = command_file.read_text().strip() if command_file.is_file() else None
    day = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    status = re.search(r"Exit status: (\d+)", text)
    user = re.search(r"User time \(seconds\): ([\d.]+)", text)
    system = re.search(r"System time \(seconds\): ([\d.]+)", text)
    minutes = (float(user.group(1)) + float(system.group(1))) / 60 if user and system else None
    folder = log.with_suffix("") / "spec" / "spectrum" / corner
    bench_text = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
    source = re.search(r"^spectrum: code \d+ from (.+)$", bench_text, re.M)
    options = re.search(r"^spectrum: simulator options (.+)$", bench_text, re.M)
    failure = re.findall(r"^spectrum: failed: (.+)$", bench_text, re.M)
    return {"corner": corner, "commit": commit, "command": command, "day": day, "exit": int(status.group(1)) if status else None,
            "minutes": minutes, "values": figures(bench_text), "folder": folder,
            "source": source.group(1) if source else None, "options": options.group(1) if options else None,
            "failure": failure[-1] if failure else None}


def write_bits(path, bits, title, hertz, code):
    """Bits packed as hex under a title line and a line of figures."""
    packed = np.packbits(bits.astype(np.uint8)).tobytes().hex()
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {title}",
             f"# bits {bits.size}, input_hz {hertz:.4f}, code {code}, packed most significant bit first",
             *(packed[start:start + 64] for start in range(0, len(packed), 64))]
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path.relative_to(ROOT)}")


def read_packed(path):
    text = path.read_text()
    header = dict(re.findall(r"(\w+) (-?[\d.]+)", text.splitlines()[1]))
    packed = bytes.fromhex("".join(line for line in text.splitlines() if not line.startswith("#")))
    bits = np.unpackbits(np.frombuffer(packed, dtype=np.uint8))[:int(header["bits"])]
    return bits, float(header["input_hz"]), int(header["code"])


def spectrum_dbfs(bits):
    """Hann-windowed spectrum in dB against a full-scale sine."""
    count = bits.size
    samples = bipolar(bits)
    window = np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) / (count / 4)
    return np.arange(spectrum.size) * SAMPLE_RATE / count, 20 * np.log10(np.maximum(spectrum, 1e-12))


def plot(picture, corner, code, bits, model_bits, hertz):
    sndr = sndr_db(bipolar(bits), SAMPLE_RATE, BAND, hertz)
    model_sndr = sndr_db(bipolar(model_bits), SAMPLE_RATE, BAND, hertz)
    frequency, level = spectrum_dbfs(bits)
    model_frequency, model_level = spectrum_dbfs(model_bits)

    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    axis.semilogx(model_frequency[DC_BINS:], model_level[DC_BINS:], linewidth=0.6, color="tab:orange",
                  label=f"model, noiseless, {model_sndr:.1f} dB")
    axis.semilogx(frequency[DC_BINS:], level[DC_BINS:], linewidth=0.6, color="tab:blue",
                  label=f"transistors, int1 extracted, {sndr:.1f} dB")
    axis.axvline(BAND, color="black", linestyle="--", linewidth=0.8)
    axis.text(BAND * 1.08, -20, "250 kHz", fontsize=8)
    axis.set_xlim(frequency[DC_BINS], SAMPLE_RATE / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBFS, Hann window")
    axis.set_title(f"Loop at {corner}, code {code}, {hertz / 1e3:.2f} kHz, {bits.size} cycles", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    say(f"wrote {picture.relative_to(ROOT)} ({picture.stat().st_size // 1024} kB)")


def mv(values, name):
    return f"{values[name]:.1f}"


def result_tables(values, run):
    """Tables of the figures of a finished run."""
    records = run["records"]
    missing = "not given, the model writes only its bitstream"
    return [
        "## Spectrum",
        "",
        f"The transistor figures come from one record of {int(values['cycles'])} cycles. The model figures come "
        f"from the first of its {records} noiseless records, and the spread is that of all {records}.",
        "",
        "| Figure | Transistors | Model |",
        "|---|---|---|",
        f"| Code of the conversion | {int(values['code'])} | {int(values['code'])}, where its own calibration "
        f"found {int(values['model_cal_code'])} |",
        f"| Source, differential peak | {values['source_mv']:.2f} mV | {values['source_mv']:.2f} mV |",
        f"| Input frequency | {values['input_hz'] / 1e3:.4f} kHz | {values['input_hz'] / 1e3:.4f} kHz |",
        f"| Cycles of the record | {int(values['cycles'])} | {int(values['cycles'])} |",
        f"| Input at the pins | {values['input_dbfs']:.2f} dBFS | {values['model_input_dbfs']:.2f} dBFS |",
        f"| SNDR in 250 kHz, noiseless | {values['sndr_db']:.1f} dB | {values['model_sndr_db']:.1f} dB |",
        f"| SNDR over {records} records, mean and sigma | | {values['model_sndr_mean_db']:.1f} dB, "
        f"{values['model_sndr_sigma_db']:.1f} dB |",
        f"| SNDR over {records} records, lowest to highest | | {values['model_sndr_min_db']:.1f} to "
        f"{values['model_sndr_max_db']:.1f} dB |",
        f"| Noise in 250 kHz | {values['inband_dbfs']:.1f} dBFS | {values['model_inband_dbfs']:.1f} dBFS |",
        f"| Noise from 0.5 to 2 MHz | {values['high_dbfs']:.1f} dBFS | {values['model_high_dbfs']:.1f} dBFS |",
        f"| Noise from 0.5 to 2 MHz, mean over {records} records | | {values['model_high_mean_dbfs']:.1f} dBFS |",
        f"| x1 at the decisions, rms and peak | {mv(values, 'x1_rms_mv')} mV, {mv(values, 'x1_peak_mv')} mV | {missing} |",
        f"| x2 at the decisions, rms and peak | {mv(values, 'x2_rms_mv')} mV, {mv(values, 'x2_peak_mv')} mV | {missing} |",
        f"| SNDR with the model's noise | {values['sndr_noise_estimate_db']:.1f} dB, estimate | "
        f"{values['model_noisy_sndr_mean_db']:.1f} dB, mean of {records} records |",
        "",
        "ngspice's transient analysis makes no noise, so the noise is added as a power. The model's noise "
        "sources (the loop filter's thermal noise at the input and the DAC's white and flicker noise, from the "
        "block decks' .noise runs) add a power of "
        f"{values['added_noise_dbfs']:.1f} dBFS to its mean noise in 250 kHz over its records. That power is added "
        "to the transistor record's noise in 250 kHz, and the estimate is the SNDR that results.",
        "",
        f"Note that the three bins next to DC that the measurement leaves out span {3 * SAMPLE_RATE / values['cycles'] / 1e3:.1f} kHz "
        f"in a record of {int(values['cycles'])} cycles, so most of the DAC's flicker noise falls outside the "
        f"estimate. Taken as one record of {records * int(values['cycles'])} cycles, the model gives "
        f"{run['long'][0]:.1f} dB without noise and {run['long'][1]:.1f} dB with it.",
        "",
        "## Decision check",
        "",
        "Every decision from the release of the integrators to the end of the run is checked. The quantizer's "
        "output must have the sign of x2 at the rising clock wherever |x2| exceeds the decision threshold, and "
        "bs may move only within the update window after the falling clock and must then hold that decision.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Decisions checked | {int(values['decisions'])} |",
        f"| Wrong decisions | {int(values['wrong_decisions'])} |",
        f"| Largest \\|x2\\| of a wrong decision | {values['wrong_worst_mv']:.1f} mV |",
        f"| Decisions within the threshold, not judged | {int(values['unjudged_decisions'])} |",
        f"| bs edges outside the update window | {int(values['bs_edges_outside'])} |",
        f"| Windows that end away from their decision | {int(values['bs_windows_missed'])} |",
        f"| bs faults, the two above together | {int(values['bs_faults'])} |",
        "",
    ]


def write_record(run, code, tables):
    corner = run["corner"]
    files = paths(corner)
    values = run["values"]
    minutes = f"{run['minutes']:.1f}" if run["minutes"] is not None else "not recorded"
    loop_minutes = f"{values['loop_cpu_min']:.1f}" if "loop_cpu_min" in values else "not recorded"
    records = run["records"]
    code_text = f"code {code}" if code is not None else "its calibrated code"
    source = run["source"] or "a search that the log does not name"
    options = run["options"] or "options that the log does not give"
    text = "\n".join([
        f"# Transistor spectrum at {corner}",
        "",
        f"This file and {files['picture'].relative_to(ROOT)} are written by plots/spectrum.py from the log of "
        "`make spectrum`. Do not edit them by hand. The bitstreams stay in "
        f"{files['bits'].relative_to(ROOT)} and {files['model_bits'].relative_to(ROOT)} and are not committed.",
        "",
        f"The loop of bias, int1, int2, comparator and dac runs on {TRANSISTORS} at {code_text}, without the "
        f"oscillator and the calibration controller. The code is the one that {source} found at {corner}. "
        "The sensor drives a sine through 500 Ohm a side, sized for -6 dBFS at the pins with the nominal 20 kOhm "
        "input resistors, at a coherent frequency near 90 kHz. The clock comes through 50 Ohm with 200 ps "
        "edges. The integrators are held in reset until 2 us, and the bitstream is taken at the rising clock "
        f"edges from 128 cycles later. The deck runs on one thread with the loop decks' simulator settings "
        f"({options}). SNDR is taken under a Hann window over 0 to 250 kHz by the project's spectral measurement, "
        "and noise powers are in dBFS, where a full-scale sine is 0 dBFS.",
        "",
        "The model runs at the same code with the same source amplitude, frequency and source resistance, with "
        "its parameters measured by the block decks at this corner. It calibrates with its own controller, then "
        f"holds the code and converts {records} records of the transistor record's length in one run after 128 "
        "cycles of settling, once with every noise source at zero and once with its noise.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | make spectrum ({run['command'] or 'a command line that was not recorded'}) |",
        f"| Corner | {corner} |",
        f"| Date | {run['day']} |",
        f"| Commit | {run['commit']} |",
        f"| Exit status of the run | {run['exit'] if run['exit'] is not None else 'not recorded'} |",
        f"| CPU minutes, whole bench | {minutes} |",
        f"| CPU minutes, transistor loop | {loop_minutes} |",
        "",
        *tables,
    ])
    files["record"].write_text(text)
    say(f"wrote {files['record'].relative_to(ROOT)}")


def record(log):
    """Record one corner of a run of make spectrum, its failure included."""
    run = read_log(log)
    corner = run["corner"]
    files = paths(corner)
    values = run["values"]
    code = int(values["code"]) if "code" in values else None
    run["records"] = int(values.get("model_records", 0))
    try:
        if run["exit"] != 0:
            reason = f": {run['failure']}" if run["failure"] else ""
            raise MeasurementError(f"the run exited with {run['exit']}{reason}, see {run['folder']}/command.log")
        bits = read_bits(run["folder"] / "bitstream.txt", int(values["cycles"]))
        model_bits = read_bits(run["folder"] / "model_noiseless_bitstream.txt", int(values["cycles"]))
        hertz = values["input_hz"]
        run["long"] = [sndr_db(bipolar(read_bits(run["folder"] / f"bits_{label}.txt", run["records"] * bits.size)),
                               SAMPLE_RATE, BAND, hertz) for label in ("noiseless", "noisy")]
        tables = result_tables(values, run)
    except (MeasurementError, KeyError, OSError) as error:
        say(f"failed: {error}")
        write_record(run, code, ["## Result", "", f"The run failed: {error}", ""])
        return 1
    name = f"make spectrum at {corner}, commit {run['commit']}, {run['day']}"
    write_bits(files["bits"], bits, f"transistor bitstream of {name}, written by plots/spectrum.py", hertz, code)
    write_bits(files["model_bits"], model_bits, f"noiseless model bitstream of {name}, written by plots/spectrum.py",
               hertz, code)
    write_record(run, code, tables)
    plot(files["picture"], corner, code, bits, model_bits, hertz)
    say(f"{corner}: SNDR {values['sndr_db']:.2f} dB on transistors, {values['model_sndr_db']:.2f} dB in the model")
    return 0


def main():
    if len(sys.argv) > 1:
        return max(record(Path(log)) for log in sys.argv[1:])

    # Redraw each corner whose bitstreams are kept in the build folder
    for corner in CORNERS:
        files = paths(corner)
        if not (files["bits"].is_file() and files["model_bits"].is_file()):
            say(f"no bitstreams in build/plots for {corner}, so {files['picture'].relative_to(ROOT)} is left; "
                "`make spectrum` remakes both")
            continue
        bits, hertz, code = read_packed(files["bits"])
        model_bits, _, _ = read_packed(files["model_bits"])
        plot(files["picture"], corner, code, bits, model_bits, hertz)
    return 0


if __name__ == "__main__":
    sys.exit(main())
