"""Parameters of the real-number model from block simulations at the corner that signoff sets.

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it simulates the cells as signoff hands
them over (gm1 extracted from its layout). The front end is the modulator's own (spice/frontend.spice)
with the first integrator's node pair brought out to ports, and each integrator's pair held by a
voltage source between its two nodes: the current in that source is the differential current that the
blocks push into the pair, at a common mode that the block's own CMFB sets.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, columns

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 39.0625e-9
BAND = 100e3
NOISE_FROM = 1e3

SUPPLIES = """
vdda vdda 0 {vdd}
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 1k
vrefn vrefn_source 0 0.55
rrefn vrefn_source vrefn 1k
vrange range_source 0 {range_b*vdd}
rrange range_source range 1k
"""

# differential input from one source, so that .noise can refer its output to it
INPUTS = """
vcm cm 0 0.70
vdiff vdiff 0 dc 0 ac {input_ac}
einp inp_source cm vdiff 0 0.5
einn inn_source cm vdiff 0 -0.5
rinp inp_source inp 1k
cinp inp 0 1p
rinn inn_source inn 1k
cinn inn 0 1p
"""

NODESETS = """
.nodeset v(xfront.xbias.cgn)=0.33 v(xfront.xbias.cgp)=0.7 v(xfront.xbias.start)=0.006
.nodeset v(xfront.xbias.tp)=0.7 v(xfront.xbias.tx)=0.31 v(xfront.xbias.tstart)=0.004
.nodeset v(xfront.vbn)=0.33
"""


def probe_frontend():
    """The front end with its first integrator's nodes o1p and o1n as two more ports."""
    text = (ROOT / "spice" / "frontend.spice").read_text()
    header = re.search(r"(?im)^\.subckt\s+frontend\s+(.*)$", text)
    if not header or not re.search(r"(?im)^\.ends\s+frontend\b", text):
        raise MeasureError("spice/frontend.spice holds no subcircuit frontend")
    text = text.replace(header[0], f".subckt frontend_probe {header[1].strip()} o1p o1n")
    return re.sub(r"(?im)^\.ends\s+frontend\b.*$", ".ends frontend_probe", text)


def head(title):
    return (f"* {title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
            f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n")


def failed(log):
    return bool(re.search(r"(?im)^\s*error|timestep too small|singular matrix", log))


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or failed(log):
        raise MeasureError(f"ngspice failed on {name}; see {folder / name}.log")
    return log


# A whole-modulator transient that stops on a timestep too small is run again with its step ceiling
# halved, at most twice. The stop is ngspice's: after one diverged Newton solve it restarts the kit's
# OSDI models from the failed iterate, and no run examined recovered from there (Design failures,
# Timestep too small in the whole-modulator runs).
RERUNS = 2
TRAN_CEILING = re.compile(r"(?im)^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\d+(?:\.\d+)?)n\s*$")


def ceiling(text, attempt):
    """The deck with its transient's step ceiling halved attempt times, and that ceiling in ns."""
    match = TRAN_CEILING.search(text)
    if not match:
        return text, None
    step = float(match.group(2)) / 2 ** attempt
    return text[:match.start(2)] + f"{step:g}" + text[match.end(2):], step


def stop_time(folder, name):
    """The time of a stop on a timestep too small in a run's log, or None."""
    log = folder / f"{name}.log"
    found = re.search(r"timestep too small; time = (\S+?),?\s", log.read_text(), re.I) if log.is_file() else None
    return float(found.group(1)) if found else None


def stopped(folder, name, attempt, step):
    """After a stop: keeps the stopped run's log, says so, and tells whether to run again."""
    time = stop_time(folder, name)
    if time is None or step is None or attempt >= RERUNS:
        return False
    (folder / f"{name}.log").rename(folder / f"{name}_stopped_{attempt + 1}.log")
    print(f"{name}: the transient stopped on a timestep too small at {time * 1e6:.4g} us with steps of at most "
          f"{step:g} ns; run again with steps of at most {step / 2:g} ns")
    return True


def run_transient(folder, name, text, first=0):
    """run() for a whole-modulator transient, made again after a stop as RERUNS says."""
    for attempt in range(first, RERUNS + 1):
        deck, step = ceiling(text, attempt)
        try:
            return run(folder, name, deck)
        except MeasureError:
            if not stopped(folder, name, attempt, step):
                raise


def frontend_deck(range_b, vdd, fullscale):
    """DC sweeps of both integrators' currents at both DAC codes, and their capacitance at 1 MHz."""
    span = 1.1 * fullscale
    return head(f"model parameters: front end, range_b={range_b}") + probe_frontend() + f"""
.param range_b={range_b} input_ac=0
{SUPPLIES}{INPUTS}
xfront vdda 0 inp inn vrefp vrefn range o2p o2n dp dn dp dn o1p o1n frontend_probe
vdp dp 0 {vdd}
vdn dn 0 0
vhold1 o1p o1n dc 0 ac 0
vhold2 o2p o2n dc 0 ac 0
{NODESETS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold1) i(vhold2)

dc vdiff {-span} {span} {span / 40}
wrdata input_up.txt i(vhold1) i(vhold2)
alter @vdp[dc]=0
alter @vdn[dc]={vdd}
dc vdiff {-span} {span} {span / 40}
wrdata input_down.txt i(vhold1) i(vhold2)
alter @vdp[dc]={vdd}
alter @vdn[dc]=0

dc vhold1 -0.3 0.3 0.005
wrdata first_output.txt i(vhold1) i(vhold2)
dc vhold2 -0.3 0.3 0.005
wrdata second_output.txt i(vhold1) i(vhold2)

alter @vhold1[acmag]=1
ac lin 1 1e6 1e6
let y1 = -imag(i(vhold1))
wrdata first_ac.txt y1
alter @vhold1[acmag]=0
alter @vhold2[acmag]=1
ac lin 1 1e6 1e6
let y2 = -imag(i(vhold2))
wrdata second_ac.txt y2
.endc
.end
"""


def noise_deck(range_b):
    """Input-referred noise of gm1, the DAC at one code and the bias cell, with both pairs held at DC only.

    Every device's integrated contribution is printed, in the band and between 1 and 2 MHz, where the
    bias chain's flicker noise has died away.
    """
    return head(f"model parameters: input noise, range_b={range_b}") + probe_frontend() + f"""
.param range_b={range_b} input_ac=1
{SUPPLIES}{INPUTS}
xfront vdda 0 inp inn vrefp vrefn range o2p o2n dp dn dp dn o1p o1n frontend_probe
vdp dp 0 {{vdd}}
vdn dn 0 0
lhold1 o1p o1n 1e9
lhold2 o2p o2n 1e9
{NODESETS}
* sparse 1.3 rather than KLU, which breaks .noise
.option sparse
.control
set num_threads=1
noise v(o1p,o1n) vdiff dec 20 {NOISE_FROM} {BAND} 1
setplot noise2
print all > noise_band.txt
noise v(o1p,o1n) vdiff dec 20 1e6 2e6 1
setplot noise4
print all > noise_high.txt
.endc
.end
"""


# comparator threshold by bisection: one decision from rest at each step, the window halved each time
THRESHOLD_SPAN = 2e-3
THRESHOLD_STEPS = 14

# decisions of the edge bench, one a cycle: the bit and the differential input in volts. Each bit is
# reached from both codes and from inputs of 0.5 and 20 mV, so that a retiming that let the
# regeneration time through would show as a spread between the small and large decisions.
EDGE_PATTERN = ((1, 20e-3), (1, 20e-3), (0, 20e-3), (0, 0.5e-3), (1, 0.5e-3), (0, 20e-3), (1, 20e-3),
                (1, 0.5e-3), (0, 0.5e-3), (1, 20e-3))
EDGE_START = 2


def clocked_comparator(vdd):
    return f"""
vdda vdda 0 {vdd}
.param period={PERIOD}
vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {{period/2-0.5n}} {{period}})
rclk clk_source clk 50
vcm vcm 0 0.65
bp sp 0 v=v(vcm)+v(dif)/2
bn sn 0 v=v(vcm)-v(dif)/2
rp sp inp 1k
rn sn inn 1k
cp inp 0 1p
cn inn 0 1p
xclk vdda 0 clk ck ckr clkgen
xcmp vdda 0 inp inn ck ckr bs dp dn comparator
cwireck ck 0 20f
cwireckr ckr 0 20f
cbs bs 0 50f
"""


def threshold_deck(vdd):
    """The comparator's first decision from rest against a DC input, bisected in one session."""
    return head("model parameters: comparator threshold") + clocked_comparator(vdd) + f"""
vdif dif 0 dc 0
cdp dp 0 30f
cdn dn 0 30f
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp.l)=0 v(xcmp.lb)={vdd} v(xcmp.ln)={vdd} v(xcmp.lnb)=0
.control
set num_threads=1
* each tran opens a new plot, so the bisection's state is kept in variables
set low = {-THRESHOLD_SPAN}
set high = {THRESHOLD_SPAN}
alter vdif dc = $low
tran 20p 36n 0 0.2n
meas tran bit find v(bs) at=35n
set bit_low = "$&bit"
alter vdif dc = $high
tran 20p 36n 0 0.2n
meas tran bit find v(bs) at=35n
set bit_high = "$&bit"
echo "threshold_ends $bit_low $bit_high"
repeat {THRESHOLD_STEPS}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vdif dc = $middle
  tran 20p 36n 0 0.2n
  meas tran bit find v(bs) at=35n
  if abs(bit - $bit_high) < abs(bit - $bit_low)
    set high = $middle
  else
    set low = $middle
  end
end
echo "threshold_window $low $high"
.endc
.end
"""


def edge_deck(vdd, range_b):
    """The comparator driving both DACs, whose outputs are held at the integrators' common modes."""
    points = [(0.0, 0.0)]
    for index, (bit, size) in enumerate(EDGE_PATTERN):
        level = size if bit else -size
        change = 5.25e-9 + (index - 0.25) * PERIOD
        points += [(max(change, 1e-12), points[-1][1]), (max(change, 1e-12) + 0.2e-9, level)]
    wave = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    end = 5.25e-9 + len(EDGE_PATTERN) * PERIOD
    return head(f"model parameters: dac edges, range_b={range_b}") + clocked_comparator(vdd) + f"""
.param range_b={range_b}
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 1k
vrefn vrefn_source 0 0.55
rrefn vrefn_source vrefn 1k
vrange range_source 0 {{range_b*{vdd}}}
rrange range_source range 1k
xbias vdda 0 vrefp vrefn range vbl vbla vbn vbp vcm1 vcm2 vbd vbdc bias
xdac vdda 0 dp dn dp dn o1p o1n o2p o2n vbd vbdc dac
vdif dif 0 pwl({wave})
v1p o1p 0 0.6
v1n o1n 0 0.6
v2p o2p 0 0.65
v2n o2n 0 0.65
* the operating point at ss_cold failed with the latches forced by .ic, and succeeds from a nodeset or
* with gmin stepping straight away; both are kept
.nodeset v(xcmp.q)={vdd} v(xcmp.qb)=0 v(xcmp.l)={vdd} v(xcmp.lb)=0 v(xcmp.ln)=0 v(xcmp.lnb)={vdd}
{NODESETS.replace("xfront.", "")}.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk bs dp i(v1p) i(v1n) i(v2p) i(v2n)
tran 20p {end:.6e} 0 50p
wrdata edges.txt v(clk) v(bs) v(dp) i(v1p) i(v1n) i(v2p) i(v2n)
.endc
.end
"""


# every fitted transfer is a polynomial of this order; its rms residual over the fitted range, and at each
# level the harmonics of the fit less those of the swept points through a sine, must stay this far below
# the integrator's full-scale current (scaled by the level). -80 dB is 20 dB under the 60 dB SNDR that the
# model must show at -6 dBFS, so a fit that passes moves that figure by less than 1 dB.
FIT_ORDER = 7
FIT_ERROR_DB = -80.0

# a current error in the second integrator reaches the input divided by the first integrator's gain
# Gm2/(2 pi f C1), over 20 dB at the third harmonic of an in-band tone, so its transfers are held to
# -60 dB of the second DAC's current
SECOND_FIT_ERROR_DB = -60.0
FIT_LEVELS = (0.1, 0.25, 0.5, 0.75, 1.0)
HARMONICS = 9
MINUS_6_DBFS = 10 ** (-6 / 20)

# fitted ranges of v1 and v2 inside their +-0.3 V sweeps. v1 reaches about 0.14 V at -6 dBFS and v2 about
# 0.30 V, but at ss_cold the output stages leave saturation just beyond these limits, in knees that no
# 7th-order polynomial follows within the bound.
V1_LIMIT = 0.15
V2_LIMIT = 0.25

TERMS = ("", "q", "c", "quartic", "quintic", "sextic", "septic")


def polynomial_fit(x, y, order):
    """Least-squares polynomial coefficients, lowest power first."""
    return np.polynomial.polynomial.polyfit(x, y, order)


def spline(x, y):
    """Natural cubic spline through the points (x rising), as a function."""
    step = np.diff(x)
    if len(x) < 4 or np.any(step <= 0):
        raise MeasureError("a swept transfer needs four or more points in rising order")
    count = len(x)
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for k in range(1, count - 1):
        matrix[k, k - 1:k + 2] = step[k - 1], 2 * (step[k - 1] + step[k]), step[k]
        right[k] = 6 * ((y[k + 1] - y[k]) / step[k] - (y[k] - y[k - 1]) / step[k - 1])
    curvature = np.linalg.solve(matrix, right)

    def value(t):
        k = np.clip(np.searchsorted(x, t) - 1, 0, count - 2)
        d = t - x[k]
        slope = (y[k + 1] - y[k]) / step[k] - step[k] * (2 * curvature[k] + curvature[k + 1]) / 6
        return (y[k] + slope * d + curvature[k] / 2 * d ** 2
                + (curvature[k + 1] - curvature[k]) / (6 * step[k]) * d ** 3)
    return value


def harmonics(transfer, amplitude, count=256):
    """Amplitudes of the fundamental and its harmonics up to HARMONICS in transfer(amplitude sin)."""
    phase = 2 * np.pi * np.arange(count) / count
    return np.fft.rfft(transfer(amplitude * np.sin(phase)))[1:HARMONICS + 1] * 2 / count


def distortion_db(spectrum):
    """HD2 and HD3 in dB below the fundamental."""
    return tuple(20 * np.log10(max(abs(spectrum[order - 1]), 1e-30) / abs(spectrum[0])) for order in (2, 3))


def fit_transfer(name, x, y, limit, fullscale, bound_db=FIT_ERROR_DB):
    """Coefficients of the fit over |x| <= limit, lowest power first, and what it missed.

    fullscale is the current that the bound refers to. MeasureError when the fit misses the swept points
    by more than bound_db at any level.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    inside = np.abs(x) <= limit * (1 + 1e-9)
    covered = x[0] <= -limit * (1 - 1e-9) and x[-1] >= limit * (1 - 1e-9)
    if not covered or np.count_nonzero(inside) < 3 * (FIT_ORDER + 1):
        raise MeasureError(f"{name}: the sweep does not cover +-{limit:.4g} with {3 * (FIT_ORDER + 1)} points")
    if not fullscale > 0:
        raise MeasureError(f"{name}: full-scale current {fullscale:.4g} A")
    coefficients = polynomial_fit(x[inside], y[inside], FIT_ORDER)

    def fitted(t):
        return np.polynomial.polynomial.polyval(t, coefficients)

    swept = spline(x, y)
    bound = 10 ** (bound_db / 20) * fullscale
    residual = float(np.sqrt(np.mean((y[inside] - fitted(x[inside])) ** 2)))
    report = {"residual": residual, "residual_db": 20 * np.log10(max(residual, 1e-30) / fullscale), "levels": {}}
    for level in FIT_LEVELS + (MINUS_6_DBFS,):
        measured = harmonics(swept, level * limit)
        modelled = harmonics(fitted, level * limit)
        miss = float(np.sqrt(np.sum(np.abs(modelled[1:] - measured[1:]) ** 2)))
        report["levels"][level] = {"swept": distortion_db(measured), "fit": distortion_db(modelled),
                                   "miss_db": 20 * np.log10(max(miss, 1e-30) / (level * fullscale))}
    report["miss_db"] = max(report["levels"][level]["miss_db"] for level in FIT_LEVELS)

    if residual > bound:
        raise MeasureError(f"{name}: the order-{FIT_ORDER} fit leaves {residual * 1e9:.4g} nA rms, "
                           f"{report['residual_db']:.1f} dB of full scale (bound {bound_db:g} dB)")
    for level in FIT_LEVELS:
        if report["levels"][level]["miss_db"] > bound_db:
            raise MeasureError(f"{name}: the order-{FIT_ORDER} fit misses the swept harmonics by "
                               f"{report['levels'][level]['miss_db']:.1f} dB at {level:g} of +-{limit:.4g} "
                               f"(bound {bound_db:g} dB)")
    return coefficients, report


def named(prefix, coefficients):
    """Coefficients of powers 1 and up under the model's names: g1, g1q, g1c, g1quartic and so on."""
    return {prefix + term: float(value) for term, value in zip(TERMS, coefficients[1:])}


def frontend_parameters(folder, range_b, vdd, fullscale):
    run(folder, f"frontend_{range_b}", frontend_deck(range_b, vdd, fullscale))

    def record(name):
        _, data = columns.read(folder / name, 3)
        return data[:, 0], data[:, 1], data[:, 2]

    u, up1, up2 = record("input_up.txt")
    _, down1, down2 = record("input_down.txt")
    centre = np.argmin(np.abs(u))
    middle = (up1 + down1) / 2
    d1 = (up1[centre] - down1[centre]) / 2
    d2 = (up2[centre] - down2[centre]) / 2
    gm1, gm1_fit = fit_transfer("gm1", u, middle, fullscale, abs(d1))

    v1, first1, first2 = record("first_output.txt")
    go1, go1_fit = fit_transfer("leak1", v1, first1, V1_LIMIT, abs(d1))
    gm2, gm2_fit = fit_transfer("gm2", v1, first2 - d2, V1_LIMIT, abs(d2), SECOND_FIT_ERROR_DB)
    v2, _, second2 = record("second_output.txt")
    go2, go2_fit = fit_transfer("leak2", v2, second2, V2_LIMIT, abs(d2), SECOND_FIT_ERROR_DB)

    _, c1 = columns.read(folder / "first_ac.txt", 2)
    _, c2 = columns.read(folder / "second_ac.txt", 2)
    omega = 2 * np.pi * 1e6
    parameters = {"c1": float(c1[0, 1]) / omega, "c2": float(c2[0, 1]) / omega,
                  "u_limit": fullscale, "v1_limit": V1_LIMIT, "v2_limit": V2_LIMIT}
    parameters.update({"i01": gm1[0], **named("g1", gm1), "d1": d1, **named("go1", -go1)})
    parameters.update({"i02": gm2[0], **named("g2", gm2), "d2": d2, **named("go2", -go2)})
    return parameters, {"gm1": gm1_fit, "gm2": gm2_fit, "leak1": go1_fit, "leak2": go2_fit}


SUFFIXES = ("flicker", "idid", "ididedge", "igig", "igs", "igd", "ibd", "ibs", "rgate", "rbulk", "rdrain", "rsource",
            "rjund", "rjuns", "rwell", "thermal", "1overf")

# devices whose noise moves the full-scale current: the bias cell, its references and DAC1's sink, which
# the bitstream multiplies
CHAIN = re.compile(r"(^|\.)xfront\.xbias\.|(^|\.)xfront\.xdac\.(xms1|xms1c|xmb1|xmbl1|xmw1p|xmw1n)\.|^rref[pn]$")


def contributions(path):
    """Each device's integrated input-referred noise from ngspice's noise totals, and the total."""
    found, total = {}, None
    for name, value in re.findall(r"(?m)^inoise_total(\S*)\s*=\s*(\S+)", Path(path).read_text()):
        if name == "":
            total = float(value)
            continue
        name = name[1:]
        if name.rsplit("_", 1)[-1] in SUFFIXES and "_" in name:
            continue
        found[name] = float(value)
    if total is None or not found:
        raise MeasureError(f"{path}: no noise totals")
    summed = np.sqrt(sum(value ** 2 for value in found.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"{path}: the contributions add up to {summed:.4g} V, not the total {total:.4g} V")
    return found, total


def noise_parameters(folder, range_b, fullscale):
    run(folder, f"noise_{range_b}", noise_deck(range_b))
    band, total = contributions(folder / "noise_band.txt")
    high, _ = contributions(folder / "noise_high.txt")
    chain_band = np.sqrt(sum(value ** 2 for name, value in band.items() if CHAIN.search(name)))
    chain_white = np.sqrt(sum(value ** 2 for name, value in high.items() if CHAIN.search(name)) / 1e6)
    direct = np.sqrt(sum(value ** 2 for name, value in band.items() if not CHAIN.search(name)))
    width = BAND - NOISE_FROM
    flicker = np.sqrt(max(chain_band ** 2 - chain_white ** 2 * width, 0.0))
    parameters = {"noise_density": direct / np.sqrt(width), "chain_white": chain_white / fullscale,
                  "chain_flicker": flicker / fullscale}
    return parameters, {"total": total, "direct": direct, "chain": chain_band}


def comparator_threshold(folder, vdd):
    """Threshold and sense of the comparator, and the bisection's final window."""
    log = run(folder, "threshold", threshold_deck(vdd))
    ends = re.findall(r"(?m)^threshold_ends (\S+) (\S+)\s*$", log)
    window = re.findall(r"(?m)^threshold_window (\S+) (\S+)\s*$", log)
    if len(ends) != 1 or len(window) != 1:
        raise MeasureError(f"the threshold bisection printed no result; see {folder / 'threshold.log'}")
    low_bit, high_bit = (float(value) > vdd / 2 for value in ends[0])
    if low_bit == high_bit:
        raise MeasureError(f"the comparator gave the same decision at -{THRESHOLD_SPAN:g} and +{THRESHOLD_SPAN:g} V")
    low, high = map(float, window[0])
    if not -THRESHOLD_SPAN <= low < high <= THRESHOLD_SPAN:
        raise MeasureError(f"the bisection ended on the window {low:g} to {high:g} V")
    return (low + high) / 2, (high - low), 1.0 if high_bit else -1.0


def equivalent_delays(time, clk, bs, currents, vdd, pattern, start):
    """Each DAC's equivalent step time after the clock edge, for a change to BS = 1 and to BS = 0.

    A cycle from one rising clock edge to the next carries the charge Q = I0 t + I1 (T - t) when the
    current steps from I0 to I1 at t; t is solved from each cycle's integral, with I0 and I1 the mean
    currents over the last 8 ns of the cycles before and after. Cycles without a change must carry
    the held current.
    """
    half = vdd / 2
    rises = np.flatnonzero((clk[:-1] < half) & (clk[1:] >= half))
    edges = time[rises] + (half - clk[rises]) / (clk[rises + 1] - clk[rises]) * (time[rises + 1] - time[rises])
    if len(edges) < len(pattern):
        raise MeasureError(f"the edge run holds {len(edges)} clock edges, fewer than its {len(pattern)} decisions")

    def integral(first, last, current):
        inside = (time > first) & (time < last)
        points = np.concatenate([[first], time[inside], [last]])
        return float(np.trapezoid(np.interp(points, time, current), points))

    def held(index, current):
        last = edges[index] + PERIOD
        return integral(last - 8e-9, last, current) / 8e-9

    bits = [bs[np.searchsorted(time, edges[index] + 0.75 * PERIOD)] > half for index in range(len(pattern))]
    if bits != [bool(bit) for bit, _ in pattern]:
        raise MeasureError(f"the comparator decided {[int(bit) for bit in bits]}, not the pattern")
    found = {}
    for name, current in currents.items():
        delays = {"rise": [], "fall": []}
        for index in range(start, len(pattern)):
            before, after = held(index - 1, current), held(index, current)
            charge = integral(edges[index], edges[index] + PERIOD, current)
            if pattern[index][0] == pattern[index - 1][0]:
                if abs(charge - after * PERIOD) > 1e-3 * abs(after) * PERIOD:
                    raise MeasureError(f"{name}: a cycle without a change carried {charge:.4g} C, "
                                       f"not {after * PERIOD:.4g} C")
                continue
            if abs(after - before) < 0.5 * abs(after):
                raise MeasureError(f"{name}: the current did not change sign at edge {index}")
            delays["rise" if pattern[index][0] else "fall"].append((charge - after * PERIOD) / (before - after))
        if not delays["rise"] or not delays["fall"]:
            raise MeasureError(f"{name}: the pattern holds no change of each direction")
        found[name] = delays
    return found


def comparator_parameters(folder, vdd, range_b):
    threshold, resolution, cmp_sign = comparator_threshold(folder, vdd)
    run(folder, f"edges_{range_b}", edge_deck(vdd, range_b))
    _, data = columns.read(folder / "edges.txt", 8)
    time, clk, bs, dp = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    currents = {"dac1": (data[:, 4] - data[:, 5]) / 2, "dac2": (data[:, 6] - data[:, 7]) / 2}
    delays = equivalent_delays(time, clk, bs, currents, vdd, EDGE_PATTERN, EDGE_START)
    # code +1 is DP high, as in the front end's sweeps that give d1 and d2
    last_one = max(index for index, (bit, _) in enumerate(EDGE_PATTERN) if bit)
    code_bs1 = 1.0 if dp[np.searchsorted(time, 5.25e-9 + (last_one + 0.9) * PERIOD)] > vdd / 2 else -1.0
    parameters = {"vth": threshold, "cmp_sign": cmp_sign, "code_bs1": code_bs1,
                  "delay_rise": float(np.mean(delays["dac1"]["rise"])),
                  "delay_fall": float(np.mean(delays["dac1"]["fall"])),
                  "delay2_rise": float(np.mean(delays["dac2"]["rise"])),
                  "delay2_fall": float(np.mean(delays["dac2"]["fall"]))}
    spread = max(np.ptp(values) for dac in delays.values() for values in dac.values())
    return parameters, {"threshold_resolution": resolution, "delay_spread": float(spread)}


def extract(folder, range_b):
    """Every parameter of the model at the current corner, for range A (0) or B (1)."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    fullscale = 0.30 / (1 + range_b)
    parameters = {"period": PERIOD, "steps": 64, "vdd": vdd}
    frontend, fits = frontend_parameters(folder, range_b, vdd, fullscale)
    parameters.update(frontend)
    noise, rms = noise_parameters(folder, range_b, fullscale)
    parameters.update(noise)
    comparator, resolution = comparator_parameters(folder, vdd, range_b)
    parameters.update(comparator)
    rms.update(resolution)
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
    return parameters, rms, fits


def write(path, parameters, note):
    lines = [f"# {note}"] + [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")
