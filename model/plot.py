import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .chain import FBB, Envelope, as_chain, power_dbm  # noqa: E402

SPAN_HZ = 64e6
FLOOR_DBM = -100.0
MARKED = {"wanted": FBB, "image": -FBB, "LO": 0.0, "counter-IM3": -3 * FBB}
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]


def plot_spectrum(path, source, title=None):
    """Output lines of the tone's coherent window, in dBm against the offset from the carrier."""
    if isinstance(source, Envelope):
        envelope = source
    else:
        chain = as_chain(source)
        envelope = chain.tone()
        title = title or f"Tone spectrum, {chain.parameters.corner}"
    count = len(envelope.output)
    spacing = 1 / (count * envelope.step)
    offsets = np.fft.fftshift(np.fft.fftfreq(count, envelope.step))
    lines = np.fft.fftshift(np.fft.fft(envelope.output)) / count
    levels = np.array([max(power_dbm(line), FLOOR_DBM) for line in lines])
    shown = np.abs(offsets) <= SPAN_HZ

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(offsets[shown] / 1e6, FLOOR_DBM, levels[shown], color="0.6", linewidth=1.2)
    for (name, offset), colour in zip(MARKED.items(), COLOURS):
        index = int(np.argmin(np.abs(offsets - offset)))
        if abs(offsets[index] - offset) < spacing / 2:
            axes.vlines(offset / 1e6, FLOOR_DBM, levels[index], color=colour, linewidth=2,
                        label=f"{name} {levels[index]:.1f} dBm")
    axes.legend(loc="upper left", fontsize=7, framealpha=0.9)
    axes.set_xlim(-SPAN_HZ / 1e6, SPAN_HZ / 1e6)
    axes.set_ylim(FLOOR_DBM, max(10.0, levels.max() + 15))
    axes.set_xlabel("Offset from the carrier (MHz)")
    axes.set_ylabel("Output power (dBm)")
    axes.grid(True, alpha=0.3)
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
