import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_check_post  # noqa: E402
import rfmeas  # noqa: E402
from ofdm_record import used_bins  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

SEGMENT = 1024              # Welch segment, samples
CHANNEL_OFFSET_HZ = 20e6    # adjacent channel centre
SECTION_TITLE = "OFDM record"


# RECORD

def read_record(path):
    """Settings, ideal baseband, envelope and drive phase of an ofdm_record.py record."""
    table = rfmeas.read_rows(path, 4)
    settings = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"#\s*(\w+) = (\S+)", line)
        if not match:
            continue
        try:
            settings[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
    needed = ["seed", "subcarriers", "used", "oversampling", "cyclic_prefix", "symbols",
              "sample_rate_hz", "rms_v"]
    missing = [name for name in needed if name not in settings]
    if missing:
        raise MeasurementError(f"{path}: not an OFDM record (missing {', '.join(missing)})")
    settings = {name: (int(value) if name != "rms_v" and name != "sample_rate_hz" else value)
                for name, value in settings.items()}
    length = settings["symbols"] * (settings["subcarriers"] + settings["cyclic_prefix"]) \
        * settings["oversampling"]
    if len(table) != length:
        raise MeasurementError(f"{path}: {len(table)} samples, the settings give {length}")
    return settings, table[:, 0] + 1j * table[:, 1], table[:, 2], table[:, 3]


def table_corner(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"corner (\S+?),", lines[0]) if lines else None
    if not match:
        raise MeasurementError(f"{path}: first line names no corner")
    return match[1]


def proportion_db(path):
    """Amplitude at 0.5 V against the 1.8 V row scaled in proportion to VENV, in dB."""
    table = rfmeas.read_rows(path, 4)
    low = np.interp(0.5, table[:, 0], table[:, 1])
    high = np.interp(1.8, table[:, 0], table[:, 1])
    return 20.0 * np.log10(low / (high * 0.5 / 1.8))


# EVM

def demodulate(samples, settings):
    size = settings["subcarriers"] * settings["oversampling"]
    prefix = settings["cyclic_prefix"] * settings["oversampling"]
    length = size + prefix
    bins = used_bins(size, settings["used"])
    symbols = [np.fft.fft(samples[start + prefix:start + length])[bins]
               for start in range(0, settings["symbols"] * length, length)]
    return np.concatenate(symbols)


def evm_pct(output, ideal, settings):
    """RMS EVM over every used subcarrier after one complex gain, in percent."""
    received = demodulate(output, settings)
    sent = demodulate(ideal, settings)
    gain = np.vdot(sent, received) / np.vdot(sent, sent)
    error = received / gain - sent
    return 100.0 * float(np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(sent) ** 2)))


# SPECTRUM

def spectrum(samples, rate):
    """Welch power density with a Hann window, frequency in Hz from -rate/2."""
    window = np.hanning(SEGMENT)
    starts = range(0, samples.size - SEGMENT + 1, SEGMENT // 2)
    power = np.mean([np.abs(np.fft.fft(samples[start:start + SEGMENT] * window)) ** 2
                     for start in starts], axis=0)
    frequency = np.fft.fftfreq(SEGMENT, 1.0 / rate)
    order = np.argsort(frequency)
    return frequency[order], power[order]


def channel_power(frequency, power, centre, width):
    inside = np.abs(frequency - centre) <= width / 2
    return float(np.sum(power[inside]))


def adjacent_levels_db(frequency, power, settings):
    width = (2 * settings["used"] + 1) * settings["sample_rate_hz"] / (
        settings["subcarriers"] * settings["oversampling"])
    main = channel_power(frequency, power, 0.0, width)
    return [10.0 * np.log10(channel_power(frequency, power, side * CHANNEL_OFFSET_HZ, width) / main)
            for side in (-1, 1)]


# REPORT

def plot(path, curves, settings):
    # Only the plot needs matplotlib; the measurements and their tests do not.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.6))
    for label, (frequency, power) in curves.items():
        reference = np.max(power)
        axis.plot(frequency / 1e6, 10 * np.log10(power / reference), label=label, linewidth=0.9)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("power density (dB)")
    axis.set_ylim(-80, 5)
    axis.set_xlim(-settings["sample_rate_hz"] / 2e6, settings["sample_rate_hz"] / 2e6)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def section(results, settings, venv, low_db, table, record, corner):
    paragraphs = [
        f"We ran the model in Icarus on the model_check table of corner {corner}"
        f" (``{table}``, from ``signoff sim signoff/polar_pa.toml model_check --corner"
        f" {corner}`` on the extracted core) with the record ``{record}``, which"
        f" ``model/ofdm_record.py`` wrote with seed {settings['seed']}. The record holds"
        f" {settings['symbols']} symbols of {settings['subcarriers']} subcarriers,"
        f" {2 * settings['used']} of them used with 16-QAM, at"
        f" {settings['sample_rate_hz'] / 1e6:g} MS/s, band-limited to the used subcarriers."
        f" Its envelope is scaled to {settings['rms_v']:g} V rms and clipped to 0.5 to 1.8 V,"
        " and its phase is the drive phase. Of the envelope scales from 0.7 to 1.2 V rms in"
        " 0.05 V steps this one costs the least EVM in the two clips. It leaves"
        f" {100 * np.mean(venv <= 0.5):.1f} % of the samples on the 0.5 V floor and"
        f" {100 * np.mean(venv >= 1.8):.1f} % at 1.8 V.",
        "The output is the complex baseband of the model's amplitude and phase. EVM is"
        " taken over every used subcarrier after one complex gain, and the adjacent channels"
        f" are centred {CHANNEL_OFFSET_HZ / 1e6:g} MHz either side of the carrier, each as"
        " wide as the used band. The mapping alone (output amplitude in proportion to VENV,"
        " no phase change) shows what the clipping costs before the model adds its own"
        " curves. At 0.5 V the table's amplitude lies"
        f" {low_db:+.2f} dB from proportion with its 1.8 V row, which shifts the floor clip."
        " The spectrum is that of the sampled record, so regrowth beyond"
        f" {settings['sample_rate_hz'] / 2e6:g} MHz folds back into the plotted span.",
    ]
    rows = "\n".join(f"   * - {label}\n     - {evm:.2f}\n     - {lower:.1f}\n     - {upper:.1f}"
                     for label, (evm, lower, upper) in results.items())
    text = "\n\n".join(textwrap.fill(paragraph, 88) for paragraph in paragraphs)
    return f"""{SECTION_TITLE}
{"-" * len(SECTION_TITLE)}

{text}

.. list-table::
   :header-rows: 1

   * - Output
     - EVM (%)
     - Lower adjacent (dBc)
     - Upper adjacent (dBc)
{rows}

.. image:: model_ofdm.png

``make model-ofdm`` repeats the run.
"""


def write_section(path, text):
    path = Path(path)
    document = path.read_text() if path.exists() else ""
    heading = re.search(rf"(?m)^{SECTION_TITLE}\n-+\n", document)
    kept = document[:heading.start()] if heading else document
    path.write_text((kept.rstrip() + "\n\n" if kept.strip() else "") + text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model on the OFDM-like record.")
    parser.add_argument("table", type=Path)
    parser.add_argument("record", type=Path)
    parser.add_argument("plot", type=Path)
    parser.add_argument("document", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_ofdm")
    arguments = parser.parse_args(argv)

    try:
        settings, ideal, venv, drive_phase = read_record(arguments.record)
        corner = table_corner(arguments.table)
        arguments.work.mkdir(parents=True, exist_ok=True)
        model = model_check_post.run_model(arguments.table, venv, arguments.work,
                                           phases=drive_phase)
        low_db = proportion_db(arguments.table)
    except MeasurementError as error:
        print(f"ofdm_run: error: {error}", file=sys.stderr)
        return 1

    outputs = {
        "ideal record": ideal,
        "mapping alone": venv * np.exp(1j * np.radians(drive_phase)),
        f"model, table {corner}": model[:, 1] * np.exp(1j * np.radians(model[:, 2])),
    }
    rate = settings["sample_rate_hz"]
    curves, results = {}, {}
    for label, samples in outputs.items():
        curves[label] = spectrum(samples, rate)
        lower, upper = adjacent_levels_db(*curves[label], settings)
        results[label] = (evm_pct(samples, ideal, settings), lower, upper)
        print(f"{label}: evm {results[label][0]:.2f} %, adjacent {lower:.1f} and {upper:.1f} dBc")

    plot(arguments.plot, curves, settings)
    write_section(arguments.document, section(
        results, settings, venv, low_db, arguments.table.resolve().relative_to(ROOT)
        if arguments.table.resolve().is_relative_to(ROOT) else arguments.table,
        arguments.record, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
