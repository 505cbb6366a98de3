"""python3 -m model sndr | agree | curves | tone | dc: the model's benches and the whole modulator's DC run.

Each is a signoff command bench and works in $SIGNOFF_DIR at the corner that signoff sets.
"""

import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, bitstream, columns
from measure.__main__ import check_bias
from measure.__main__ import run as measure
from measure.spectrum import harmonic_dbc, sqndr_db

from . import extract

ROOT = Path(__file__).resolve().parent.parent
PERIOD = extract.PERIOD
SKIP = 512
RECORD = 16384
TONE_BIN = 13
BAND_BINS = RECORD // (2 * 128)


def compile_model(folder, params, name, seed=1):
    binary = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-DPARAMS=\"{params}\"", f"-DSEED={seed}", "-o", str(binary),
                           str(ROOT / "model" / "tb_model.sv"), str(ROOT / "model" / "dsm_model.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run_model(folder, params, cycles, name, dc=0.0, amplitude=0.0, freq=0.0, seed=1):
    """The model's bitstream as +-1, one value a cycle."""
    binary = compile_model(folder, params, name, seed)
    record = folder / f"{name}.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+period={PERIOD}", f"+cycles={cycles}", f"+out={record}",
                           f"+dc={dc}", f"+amplitude={amplitude}", f"+freq={freq}"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or f"{cycles} cycles" not in done.stdout:
        raise MeasureError(f"the model did not finish; see {folder / name}.log")
    text = record.read_text().strip()
    if len(text) != cycles or set(text) - {"0", "1"}:
        raise MeasureError(f"{record} holds {len(text)} bits of {cycles}, or a bit that is not 0 or 1")
    return 2.0 * np.array([int(bit) for bit in text]) - 1.0


def model_sndr(folder, params, fullscale, level_db, label="a"):
    amplitude = fullscale * 10 ** (level_db / 20)
    freq = TONE_BIN / (RECORD * PERIOD)
    bits = run_model(folder, params, SKIP + RECORD, f"sndr_{label}_{level_db:+.0f}", amplitude=amplitude, freq=freq)
    return sqndr_db(bits[SKIP:], TONE_BIN, BAND_BINS)


def corner_parameters(folder, range_b):
    parameters, rms, fits = extract.extract(folder, range_b)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    path = folder / f"params_{'ab'[range_b]}.txt"
    extract.write(path, parameters, f"model parameters at {corner}, range {'AB'[range_b]}, "
                                    f"written by python3 -m model from block simulations")
    return path, parameters, rms, fits


def print_fits(fits):
    """Each fit's residual and harmonics, swept points against the polynomial, at each level of its range."""
    for name, report in fits.items():
        print(f"# {name}: order-{extract.FIT_ORDER} fit, {report['residual'] * 1e9:.3g} nA rms "
              f"({report['residual_db']:.1f} dB of full scale)")
        for level in extract.FIT_LEVELS:
            row = report["levels"][level]
            print(f"#   {level:4.2f} of range: HD2 {row['swept'][0]:7.1f} / {row['fit'][0]:7.1f} dB, "
                  f"HD3 {row['swept'][1]:7.1f} / {row['fit'][1]:7.1f} dB, miss {row['miss_db']:6.1f} dB")
        print(f"{name}_fit_residual_na = {report['residual'] * 1e9:.6g}")
        print(f"{name}_fit_miss_db = {report['miss_db']:.6g}")
    at_minus_6 = fits["gm1"]["levels"][extract.MINUS_6_DBFS]
    print(f"gm1_hd3_swept_db = {at_minus_6['swept'][1]:.6g}")
    print(f"gm1_hd3_fit_db = {at_minus_6['fit'][1]:.6g}")


def print_parameters(parameters, rms, fits):
    print(f"gm1_us = {parameters['g1'] * 1e6:.6g}")
    print(f"gm1_cubic_per_v2 = {parameters['g1c'] / parameters['g1']:.6g}")
    print(f"id1_ua = {abs(parameters['d1']) * 1e6:.6g}")
    print(f"id2_ua = {abs(parameters['d2']) * 1e6:.6g}")
    print(f"leak1_us = {parameters['go1'] * 1e6:.6g}")
    print(f"leak2_us = {parameters['go2'] * 1e6:.6g}")
    print(f"comparator_offset_mv = {parameters['vth'] * 1e3:.6g}")
    print(f"comparator_offset_resolution_uv = {rms['threshold_resolution'] * 1e6:.6g}")
    for dac, suffix in (("dac1", ""), ("dac2", "2")):
        print(f"{dac}_delay_rise_ns = {parameters['delay' + suffix + '_rise'] * 1e9:.6g}")
        print(f"{dac}_delay_fall_ns = {parameters['delay' + suffix + '_fall'] * 1e9:.6g}")
    print(f"dac_edge_asymmetry_ps = {(parameters['delay_rise'] - parameters['delay_fall']) * 1e12:.6g}")
    print(f"dac_delay_spread_ps = {rms['delay_spread'] * 1e12:.6g}")
    print(f"input_noise_estimate_uv = {rms['direct'] * 1e6:.6g}")
    print(f"chain_noise_estimate_uv = {rms['chain'] * 1e6:.6g}")
    print(f"held_code_noise_estimate_uv = {rms['total'] * 1e6:.6g}")
    print_fits(fits)


def sndr_bench(folder):
    params_a, parameters, rms, fits = corner_parameters(folder, 0)
    print_parameters(parameters, rms, fits)
    print(f"sndr_db = {model_sndr(folder, params_a, 0.30, -6):.6g}")


def curves_bench(folder):
    """Both ranges' parameters, then SNDR against input level for the datasheet; no row reads it."""
    from .levels import draw

    params_a, parameters, rms, fits = corner_parameters(folder, 0)
    print_parameters(parameters, rms, fits)
    params_b, _, _, _ = corner_parameters(folder, 1)
    draw(params_a, params_b, folder / "levels", folder / "sndr_level.png")


DC_SKIP, DC_COUNT = 64, 256
SHARED_OUTPUTS = ("bits.txt", "bias.txt")

# the DC runs lower their own priority, so that dsm_tone, the longest run, keeps a core to itself once it
# starts beside them
DC_NICENESS = 10


def dc_deck(dc_fs, range_b):
    """dsm_dc's deck at one input and range: its title line and the rest."""
    title, body = (ROOT / "benches" / "dsm_dc.sp").read_text().split("\n", 1)
    body = body.replace(".include modulator.inc", f".include \"{ROOT / 'benches' / 'modulator.inc'}\"")
    body, count = re.subn(r"(?im)^\.end\s*\Z", f".param dc_fs={dc_fs:g}\n.param range_b={range_b:g}\n.end\n", body)
    if count != 1:
        raise MeasureError("benches/dsm_dc.sp does not end in .end")
    return title, body


def simulated(text, redefined=()):
    """A header or netlist as the shared deck simulates it: without comment lines, which differ between
    benches (signoff names the bench or the run in one), and without the parameters that the deck defines
    again after it, where ngspice's last definition wins (signoff writes each bench's own swept values
    into the header)."""
    names = "|".join(map(re.escape, redefined))
    kept = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if names and line.lower().startswith(".param"):
            line = re.sub(rf"(?i)\b({names})\s*=\s*\S+", "", line).strip()
            if line.lower() == ".param":
                continue
        kept.append(line)
    return "\n".join(kept)


def shared_transistors(folder, title, body):
    """Runs a whole-modulator deck once for all the benches of one signoff run that simulate it.

    dsm_dc and model_agree simulate the same deck at the same corner and input in range A. The run is
    keyed by the deck and by the header and netlist that signoff hands over, as simulated reads them: the
    header without the parameters that the deck's own .param lines define again (dc_deck's dc_fs and
    range_b). It is kept beside the run folders of the signoff run, which signoff empties at the start of every run. The
    first bench to take the key's lock simulates, and the other waits for it and copies its records.
    """
    redefined = {name for line in re.findall(r"(?im)^\.param\s+(.*)$", body) for name in re.findall(r"(\w+)\s*=", line)}
    header = simulated(Path(os.environ["SIGNOFF_HEADER"]).read_text(), redefined)
    netlist = simulated(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    key = hashlib.sha256("\0".join((body, header, netlist)).encode()).hexdigest()[:20]
    shared = folder.resolve().parent.parent / "shared_transistors" / key
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (shared / "done").is_file():
            for name in SHARED_OUTPUTS:
                shutil.copy(shared / name, folder / name)
            (folder / "transistors.log").write_text(f"records copied from the run in {(shared / 'done').read_text()}\n")
            return
        extract.run_transient(folder, "transistors", extract.head(title) + body)
        for name in SHARED_OUTPUTS:
            if not (folder / name).is_file():
                raise MeasureError(f"the transistor run wrote no {name}; see {folder / 'transistors.log'}")
            shutil.copy(folder / name, shared / name)
        (shared / "done").write_text(str(folder))


def dc_bench(folder):
    """dc_mean_error: the bitstream mean over 256 cycles after 64 against the DC input."""
    os.nice(DC_NICENESS)
    dc_fs = float(os.environ["SIGNOFF_DC_FS"])
    shared_transistors(folder, *dc_deck(dc_fs, float(os.environ["SIGNOFF_RANGE_B"])))
    measure(["dcmean", "--period", f"{PERIOD}", "--first-edge", "5.25e-9", "--skip", str(DC_SKIP), "--count",
             str(DC_COUNT), "--ideal", f"{dc_fs}", "--bias", str(folder / "bias.txt"), "--bias-tolerance", "3e-4",
             str(folder / "bits.txt")])


def agree_bench(folder):
    """The model and the transistors at the same DC input in range A, over the same 256 cycles after 64."""
    os.nice(DC_NICENESS)
    dc_fs = float(os.environ["SIGNOFF_DC_FS"])
    params_a, parameters, rms, fits = corner_parameters(folder, 0)
    print_parameters(parameters, rms, fits)

    shared_transistors(folder, *dc_deck(dc_fs, 0))
    _, level = columns.read(folder / "bits.txt", 2)
    transistor = bitstream.sample(level[:, 0], level[:, 1], 5.25e-9, PERIOD, float(os.environ["SIGNOFF_VDD"]) / 2,
                                  DC_SKIP + DC_COUNT)
    check_bias(folder / "bias.txt", 5.25e-9 + DC_SKIP * PERIOD, 5.25e-9 + (DC_SKIP + DC_COUNT) * PERIOD,
               16 * PERIOD, 3e-4)
    model = run_model(folder, params_a, DC_SKIP + DC_COUNT, "agree", dc=dc_fs * 0.30)
    transistor_mean = float(np.mean(transistor[DC_SKIP:]))
    model_mean = float(np.mean(model[DC_SKIP:]))
    print(f"transistor_mean_fs = {transistor_mean:.6g}")
    print(f"model_mean_fs = {model_mean:.6g}")
    print(f"mean_diff_pct = {100 * abs(model_mean - transistor_mean):.6g}")


# dsm_tone's input and measurement: half of range A's full scale (0.25 fullscale on each input) in bin 2
# of 2048 bits after 128, Hann window, 8 bins in band
TONE_SKIP, TONE_COUNT, TONE_BIN, TONE_BAND = 128, 2048, 2, 8
TONE_AMPLITUDE = 0.15
FIRST_EDGE = 5.25e-9
QUIET = {"noise_density": 0.0, "chain_white": 0.0, "chain_flicker": 0.0}


# dsm_tone's transient on two threads where six or more cores are free to the run: with seven other
# single-threaded runs beside it, two threads that spin while they wait took 21.6 s where one took 25.7 s
# (13 cycles at tt), while four threads, or two on a two-core machine beside one other run, took
# about three times as long as one (Design failures, dsm_tone past its 60 minutes)
TONE_THREADS, TONE_THREADS_FROM_CORES = 2, 6


def tone_threads():
    """ngspice threads for dsm_tone's transient on the cores this process may use."""
    return TONE_THREADS if len(os.sched_getaffinity(0)) >= TONE_THREADS_FROM_CORES else 1


def tone_bench(folder):
    """tone_typical's transistor run, and the noise-free model on the same input and measurement.

    The model's parameters are extracted while the transistors run. The model's thermal and flicker
    noise are set to zero, since the transient holds none.
    """
    deck = (ROOT / "benches" / "dsm_tone.sp").read_text().split("\n", 1)[1]
    deck = deck.replace(".include modulator.inc", f".include \"{ROOT / 'benches' / 'modulator.inc'}\"")
    deck = extract.head("dsm_tone: whole modulator on transistors") + deck
    deck = deck.replace("set num_threads=1", f"set num_threads={tone_threads()}")
    os.environ["OMP_WAIT_POLICY"] = "active"
    first_deck, first_step = extract.ceiling(deck, 0)
    (folder / "transistors.sp").write_text(first_deck)
    with open(folder / "transistors.log", "w") as log:
        transistors = subprocess.Popen(["ngspice", "-b", "transistors.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
        try:
            params_a, parameters, rms, fits = corner_parameters(folder, 0)
        except BaseException:
            transistors.kill()
            transistors.wait()
            raise
        status = transistors.wait()
    if status != 0 or extract.failed((folder / "transistors.log").read_text()):
        if not extract.stopped(folder, "transistors", 0, first_step):
            raise MeasureError(f"ngspice failed on the transistors; see {folder / 'transistors.log'}")
        extract.run_transient(folder, "transistors", deck, first=1)
    print_parameters(parameters, rms, fits)

    quiet = folder / "params_a_quiet.txt"
    extract.write(quiet, {**parameters, **QUIET}, "model parameters without noise, for the tone against the transistors")
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, level = columns.read(folder / "bits.txt", 2)
    transistor = bitstream.sample(level[:, 0], level[:, 1], FIRST_EDGE, PERIOD, vdd / 2, TONE_SKIP + TONE_COUNT)
    check_bias(folder / "bias.txt", FIRST_EDGE + TONE_SKIP * PERIOD, FIRST_EDGE + (TONE_SKIP + TONE_COUNT) * PERIOD,
               16 * PERIOD, 3e-4)
    model = run_model(folder, quiet, TONE_SKIP + TONE_COUNT, "model_tone", amplitude=TONE_AMPLITUDE,
                      freq=TONE_BIN / (TONE_COUNT * PERIOD))
    figures = {}
    for name, bits in (("transistor", transistor), ("model", model)):
        window = bits[TONE_SKIP:]
        figures[name] = sqndr_db(window, TONE_BIN, TONE_BAND)
        print(f"{name}_hd2_dbc = {harmonic_dbc(window, TONE_BIN, 2):.6g}")
        print(f"{name}_hd3_dbc = {harmonic_dbc(window, TONE_BIN, 3):.6g}")
    np.savetxt(folder / "tone_bits.txt", np.column_stack([transistor, model]), fmt="%d",
               header="transistor model: +-1 a cycle, from the first edge")
    print(f"sqndr_db = {figures['transistor']:.6g}")
    print(f"mean_fs = {float(np.mean(transistor[TONE_SKIP:])):.6g}")
    print(f"model_sqndr_db = {figures['model']:.6g}")
    print(f"sqndr_gap_db = {abs(figures['model'] - figures['transistor']):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("bench", choices=["sndr", "agree", "curves", "tone", "dc"])
    arguments = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        benches = {"sndr": sndr_bench, "agree": agree_bench, "curves": curves_bench, "tone": tone_bench, "dc": dc_bench}
        benches[arguments.bench](folder)
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
