"""The model over input frequency, level at each corner and input offset, and a long spectrum.

    python3 -m model.sweeps RUNS FOLDER PICTURE

RUNS is the spec folder of model_sndr (one folder for each of tt, ss_cold and ff_hot, each with its
params_a.txt). Four model runs go at a time.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.spectrum import sqndr_db, window_shape  # noqa: E402

from .__main__ import BAND_BINS, PERIOD, RECORD, SKIP, model_sndr, run_model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TONE_BINS = [3, 5, 9, 13, 21, 31, 41, 51, 61]
LEVELS = [-40, -20, -10, -6, -3, -1, 0]
OFFSETS_MV = [-15, -11, -5, 0, 5, 11, 15]
LONG = 65536
LONG_BIN = 53
FULLSCALE = 0.30


def tone(folder, params, tone_bin, level_db, offset=0.0, count=RECORD, window="hann"):
    name = f"tone_{tone_bin}_{level_db:+.0f}_{offset * 1e3:+.0f}_{params.parent.name}"
    amplitude = FULLSCALE * 10 ** (level_db / 20)
    bits = run_model(folder, params, SKIP + count, name, dc=offset, amplitude=amplitude,
                     freq=tone_bin / (count * PERIOD))
    return bits[SKIP:]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs, folder, picture = map(Path, argv)
    folder.mkdir(parents=True, exist_ok=True)
    params = {corner: runs / corner / "params_a.txt" for corner in CORNERS}
    try:
        for corner, path in params.items():
            if not path.is_file():
                raise MeasureError(f"{path} is missing: run model_sndr at {corner} first")
        with ThreadPoolExecutor(4) as pool:
            frequency = dict(zip(TONE_BINS, pool.map(
                lambda tone_bin: sqndr_db(tone(folder, params["tt"], tone_bin, -6), tone_bin, BAND_BINS),
                TONE_BINS)))
            corners = {(corner, level): value for (corner, level), value in zip(
                [(corner, level) for corner in CORNERS for level in LEVELS],
                pool.map(lambda pair: model_sndr(folder, params[pair[0]], FULLSCALE, pair[1], pair[0]),
                         [(corner, level) for corner in CORNERS for level in LEVELS]))}
            means = dict(zip(OFFSETS_MV, pool.map(
                lambda offset: float(np.mean(run_model(folder, params["tt"], 4096, f"offset_{offset:+d}",
                                                       dc=offset * 1e-3)[512:])), OFFSETS_MV)))
            # Blackman-Harris, whose DC lobe is left out, so that the offset itself is not counted as noise
            offset_sndr = dict(zip([-11, 0, 11], pool.map(
                lambda offset: sqndr_db(tone(folder, params["tt"], 13, -6, offset * 1e-3), 13, BAND_BINS,
                                        window="blackman-harris"), [-11, 0, 11])))
        long_bits = tone(folder, params["tt"], LONG_BIN, -6, count=LONG)
        long_sndr = sqndr_db(long_bits, LONG_BIN, LONG // 256, window="blackman-harris")
    except MeasureError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    print("SNDR against tone frequency, tt, range A, -6 dBFS, 16,384 bits, Hann")
    for tone_bin, value in frequency.items():
        print(f"  {tone_bin / (RECORD * PERIOD) / 1e3:6.1f} kHz  {value:5.1f} dB")
    print("SNDR against level, range A, each corner's parameters, 16,384 bits, Hann")
    print("  level   " + "".join(f"{corner:>9}" for corner in CORNERS))
    for level in LEVELS:
        print(f"  {level:+4d} dBFS" + "".join(f"{corners[(corner, level)]:9.1f}" for corner in CORNERS))
    print("bitstream mean against an input offset at zero input, tt, range A, 3,584 bits")
    for offset, mean in means.items():
        print(f"  {offset:+4d} mV  {100 * mean:+6.2f}% FS (offset / full scale {offset / 3:+6.2f}%)")
    print(f"SNDR at -6 dBFS with -11, 0 and +11 mV of input offset, tt, 16,384 bits, Blackman-Harris: "
          f"{offset_sndr[-11]:.1f}, {offset_sndr[0]:.1f} and {offset_sndr[11]:.1f} dB")
    print(f"SNDR at -6 dBFS, tt, {LONG:,} bits, Blackman-Harris, tone at "
          f"{LONG_BIN / (LONG * PERIOD) / 1e3:.2f} kHz: {long_sndr:.1f} dB")

    spectrum = np.abs(np.fft.rfft(long_bits * window_shape("blackman-harris", LONG))) ** 2
    spectrum /= spectrum.max()
    hertz = np.arange(len(spectrum)) / (LONG * PERIOD)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(hertz[1:], 10 * np.log10(np.maximum(spectrum[1:], 1e-20)), linewidth=0.5)
    axes.axvline(100e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone at 0 dB)")
    axes.set_title(f"model, tt, range A, -6 dBFS, {LONG:,} bits, Blackman-Harris: SNDR {long_sndr:.1f} dB",
                   fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"picture: {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
