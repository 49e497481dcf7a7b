# ==============================================================================
# plots.py: lock transient and tuning curve plots
# ==============================================================================

from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
import numpy

from ilmlock.banks import code_table
from ilmlock.measure import MeasureError

DPI       = 150
SIZE      = (6.0, 3.6)
LOCK_BAND = 10.0    # ps, either side of the final mean
WINDOW    = 64


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------
def lock_transient(error_ps, path, title="Lock transient", band_ps=LOCK_BAND, window=WINDOW):
    """Edge error against reference cycle, with the lock band about the last window's mean."""
    error_ps = numpy.asarray(error_ps, dtype=float)
    if error_ps.ndim != 1 or len(error_ps) < 2 or not numpy.all(numpy.isfinite(error_ps)):
        raise MeasureError("the edge error must be a finite one-dimensional series of two values or more")
    cycles = numpy.arange(len(error_ps))
    mean = numpy.mean(error_ps[-window:])

    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(cycles, error_ps, ".-", color="tab:blue", markersize=3, linewidth=0.8, label="e_k")
    axes.axhspan(mean - band_ps, mean + band_ps, color="tab:green", alpha=0.15,
                 label=f"final mean ±{band_ps:g} ps")
    axes.axvline(max(len(error_ps) - window, 0), color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Reference cycle")
    axes.set_ylabel("t_fb - t_ref (ps)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    return save(figure, path)


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------
def tuning_curves(table, path, title="DCO tuning curves", low=3.12e9, high=3.28e9):
    """Frequency against fine code for every coarse band, with the output range shaded."""
    table = code_table(table)
    codes = numpy.arange(table.shape[1])

    figure, axes = pyplot.subplots(figsize=SIZE)
    colours = pyplot.cm.viridis(numpy.linspace(0, 1, table.shape[0]))
    for row, colour in zip(table, colours):
        axes.plot(codes, row / 1e9, color=colour, linewidth=0.8)
    axes.axhspan(low / 1e9, high / 1e9, color="tab:orange", alpha=0.15, label="output range")
    axes.set_xlabel("Fine code")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_xlim(0, table.shape[1] - 1)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.colorbar(matplotlib.cm.ScalarMappable(matplotlib.colors.Normalize(0, table.shape[0] - 1), "viridis"),
                    ax=axes, label="Coarse code")
    return save(figure, path)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    return path


# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------
def phase_noise_by_source(spectra, path, title="DCO phase noise by source, estimate", limit_dbc=-108):
    """Phase noise of each source group and the total against offset, with the limit at 1 MHz."""
    spectra = Path(spectra)
    if not spectra.is_file():
        raise MeasureError(f"{spectra} does not exist")
    names = spectra.read_text().splitlines()[0].split(",")
    data = numpy.loadtxt(spectra, delimiter=",", skiprows=1, ndmin=2)
    if names[:2] != ["offset_hz", "total"] or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{spectra} is not a phase-noise table of offset, total and groups")

    # fhi's group is frequency modulation of the tank, drawn apart from the
    # groups of the impulse sensitivity
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, name in enumerate(names[2:], start=2):
        if name == "fhi":
            axes.semilogx(data[:, 0], data[:, index], color="tab:cyan", linestyle="-.", linewidth=1.6,
                          label="fhi, frequency modulation")
        else:
            axes.semilogx(data[:, 0], data[:, index], linewidth=0.9, label=name)
    axes.semilogx(data[:, 0], data[:, 1], color="black", linestyle="--", linewidth=1.2, label="total")
    axes.plot([1e6], [limit_dbc], "v", color="tab:red", label="limit at 1 MHz")
    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(numpy.min(data[:, 1:]) - 5, numpy.min(data[:, 1]) - 20), numpy.max(data[:, 1:]) + 5)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    return save(figure, path)
