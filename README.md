# dsm: second-order continuous-time delta-sigma modulator on IHP SG13G2

`dsm` is a hard IP for an optical-module controller. It digitises laser-bias and photodiode monitor
voltages with 60 dB SNDR in a 100 kHz band, at an oversampling ratio of 128 from a 25.6 MHz clock. It runs on
sg13_lv devices from 1.08 to 1.32 V and from −40 to 85 C. The loop is a single-bit cascade of two gm-C
integrators with NRZ current feedback into both. The first transconductor is a linearised class-AB cell with
triode degeneration and triode loads, and its load gate bias selects a full scale of 0.6 Vpp or 0.3 Vpp
differential.

```
             VREFP VREFN RANGE
                  |   |    |
               +--v---v----v--+   VBL VBLA VBN VBP VCM1 VCM2 VBD VBDC
               |     bias     |------------------------------------------+
               +--------------+                                          |
  INP  +--------+  i1  +----+ v1 +--------+  i2  +----+ v2 +------------+   BS
  ---->|  gm1   |----->| C1 |--->|  gm2   |----->| C2 |--->| comparator |--+-->
  INN  | +cmfb1 |  ^   +----+    | +cmfb2 |  ^   +----+    | SR + retime|  |
  ---->+--------+  |             +--------+  |             +------------+  |
                   +------ dac: ID1 ---------+------ ID2 <-----------------+
  CLK ---> clkgen ---> CK, CKR (comparator, retiming latch)
```

## Results

The figures below come from `make signoff` on a clean clone of this project on the design machine on
2026-12-26, at commit d5b134d (the run called "sign-off run" below), which runs `signoff run` on both
configurations as `.ci/run` does. The commits after it change no circuit, deck or layout; they make
`dsm_dc` and `model_agree` share their common runs, and CI at the later commit 7a0cdf0 printed the same
figure for every row. In `signoff/dsm.toml` every bench that holds gm1 simulates its drawn layout, extracted by
Magic with its fingers merged (`make extract`); the bias cell, gm2, the DAC, the comparator and the clock
buffer are schematics, since only gm1 is drawn. The source column says which: "extracted gm1" for a bench
that holds gm1, "schematic" for one that does not, and "model" for the real-number model, whose parameters
come from block simulations at the same corner that hold the extracted gm1. signoff's own reports print
"met on the schematic" for the rows of `signoff/dsm.toml`, because some cell of each bench has no layout.
The worst corner is given, with the range of the three corners (tt, ss_cold at 1.08 V and −40 C, ff_hot
at 1.32 V and 85 C). The figures are those of the sign-off run in the CI run at commit ea4ad36, in which
`signoff/dsm.toml` ended SIGNOFF OPEN with `frontend_psrr` its one open row and every run gave a figure;
the CI run at commit 262e60c, after VCM1's change, gives `frontend_psrr` 43.86 dB, `tone_typical` 69.36 dB
and `model_tone_gap` 3.35 dB (open, `signoff/pending`); its other rows were not copied into the table.
Against the CI run at commit 6c83cdb, before integrator 1's common-mode MIMs, the rows of the supply
rejection, CMFB1 and CMFB2, the tone, the power and the model's SNDR moved, as the table gives; the others
printed the same figures. `signoff/gm1.toml` ended SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) is the IP's reference manual.

| row | limit | figure, worst corner | three corners | source | status |
|---|---|---|---|---|---|
| gm1_thd_a, THD at 0.6 Vpp, 33 kHz | ≤ −54 dB | −60.1 dB, ss_cold | −63.9 to −60.1 dB | extracted gm1 | met |
| gm1_thd_b, THD at 0.3 Vpp, 33 kHz | ≤ −54 dB | −71.0 dB, ss_cold | −74.8 to −71.0 dB | extracted gm1 | met |
| gm1_thd_levels_a (project row), THD at 10, 25, 50, 75 and 100% of full scale | ≤ −54 dB | −60.1 dB, ss_cold at full scale | −104.2 to −60.1 dB over 15 points | extracted gm1 | met |
| gm1_thd_levels_b (project row), as above in range B | ≤ −54 dB | −71.0 dB, ss_cold at full scale | −114.9 to −71.0 dB over 15 points | extracted gm1 | met |
| gm1_thd_mismatch_a and _b (project rows), full scale, 20 samples at tt | ≤ −54 dB | −62.1 dB (range A, sample 8), −71.6 dB (range B, sample 8) | tt only | extracted gm1 | met |
| gm1_thd_extracted (signoff/gm1.toml) | ≤ −54 dB | −60.1 dB, ss_cold (range A) | −74.8 to −60.1 dB over both ranges | extracted gm1 alone (the bias cell's schematic is part of the bench) | met |
| frontend_psrr, DC to 10 MHz, at the first integrator's differential output (v1), referred to the input, 20 samples, at the NRZ average, the DAC switches' gates and RANGE driven by inverters on VDDA | ≥ 45 dB | 43.9 dB, ss_cold sample 17 (range A, at 10 MHz) | worst sample 48.8 dB at tt (sample 15, range B), 43.9 dB at ss_cold (range B 45.8 dB), 49.5 dB at ff_hot; held-code difference 21.8, 20.3 and 19.8 dB | extracted gm1 | not met at ss_cold in range A |
| dc_mean_error, ±half scale, both ranges | ≤ 4% FS | 2.34% FS, ss_cold (range B, +half scale) | 0 to 2.34% | extracted gm1 | met; every point ran through at 2 ns steps |
| tone_typical, −6 dBFS, tt | ≥ 60 dB | 69.74 dB SQNDR, tt (HD2 −70.9 dBc, HD3 −73.7 dBc) | tt only | extracted gm1 | met |
| model_tone_gap (project row), noise-free model against the transistors on tone_typical's input and measurement | ≤ 3 dB | 3.35 dB in CI at 262e60c (transistors HD3 −69.7 dBc, model 72.70 dB, HD3 −74.6 dBc); 2.55 dB at ea4ad36 before VCM1's change | tt only | model against extracted gm1 | not met (open, not traced) |
| gm_ratio | 1.9 to 2.1 | 1.973, ss_cold; 1.977, ff_hot | 1.973 to 1.977 | extracted gm1, outputs held at 0.60 V | met |
| power, tt, larger range | ≤ 500 µW | 421.6 µW (range B; 351.7 µW in range A) | tt only | extracted gm1 | met |
| cmfb1_stability | ≥ 45° | 77.5°, tt | 77.5 to 78.2° | extracted gm1 | met |
| cmfb2_stability | ≥ 45° | 70.4°, ss_cold | 70.4 to 77.6° | schematic | met |
| bias_stability | ≥ 45° | 52.1°, ss_cold | 52.1 to 57.1° | schematic | met |
| bias_startup | ≤ 20 µs | 11.51 µs, ss_cold | 9.64 to 11.51 µs | extracted gm1 (start-up loaded by gm1, gm2 and the DAC) | met |
| input_offset, 3 sigma, stretch | ±6 mV | −15.7 / +15.1 mV (mean ± 3σ), tt | tt only, 20 samples | extracted gm1 | not met (stretch, gates nothing) |
| sndr, −6 dBFS, range A, noise counted from 1.56 kHz (the record's first bin) to 100 kHz; flicker noise below 1.56 kHz is not included | ≥ 60 dB | 61.3 dB, ss_cold | 61.3 to 61.7 dB | model, parameters extracted at each corner with 7th-order fits (noise from `.noise`, an estimate) | met |
| sndr_stretch, as sndr | ≥ 64 dB | 61.3 dB, ss_cold | 61.3 to 61.7 dB | model | not met at any corner (stretch, gates nothing) |
| model_agreement, ±half scale, range A | ≤ 2% FS | 0.78%, tt (+half scale) | 0 to 0.78% (at most one bit in 256) | model against extracted gm1 | met |
| decimator_bench, decimator_reset | 0 failures, 0 unknowns | 0 failures in 1,554 words, 0 unknowns on the ten state registers | tt only (Icarus) | RTL around the model | met |
| decimator_routed, slack at slow and fast (5% derate) | 0 violations, slack ≥ 0 | 0 violations; setup 28.40 / 28.67 ns, hold 0.314 / 0.105 ns (slow / fast) | the flow's own slow and fast corners | routed block, OpenRCX parasitics | met |
| gm1_drain_stability (project row) | ≥ 45° | 48.7°, ff_hot | 48.7 to 54.0° | extracted gm1 | met |
| retiming_margin (project row) | ≥ 0 ns | 0.28 ns, ss_cold | 0.28 to 0.63 ns | schematic | met |
| dac_delay (project row) | ≤ 3.1 ns | 2.19 ns, ss_cold | 1.39 to 2.19 ns | schematic | met |

Four faults are planted, each a patch applied by signoff to a copy of the project, and each was caught in
the sign-off run. `cmfb1_reversed_sense` (the CMFB1 mirror fed by the reference device instead of the sense
pair) is a patch to gm1's schematic that the layout script then draws as well (it wires each device from the
schematic's nets), so the extracted gm1 carries it; it fails cmfb1_stability. `dac1_sink_one_unit` (the DAC1
sink entered with one of its two halves) reaches the model through its extracted ID1 and leakage and fails
sndr. `sinc3_comb_top_bit` (the second comb one
bit short) fails decimator_bench. The layout fault `gm1_input_gate_crossed` (the gate of one device of the
input-gated pair strapped to the other input's trunk) is caught by LVS in `signoff/gm1.toml`.

![SNDR against input level, model](doc/sndr_level.png)

SNDR against input level is from the model with the parameters that `model_curves` extracted at tt (`make
model` at commit 4baf751, extracted gm1). It peaks at 62.0 dB at −5 dBFS in range A and 61.6 dB at −1 dBFS
in range B, and reads 61.5 and 58.8 dB at −6 dBFS. The estimated noise sets it: the input-referred noise
estimate is 76.1 µV in the band in range A.

![Spectrum of the dsm_tone bitstream](doc/spectrum.png)

The spectrum above is the bitstream of `dsm_tone` in the sign-off run (extracted gm1, tt, range A, −6 dBFS
at 25 kHz, 2048 bits after 128 skipped, Hann window, 69.74 dB SQNDR; CI at commit ea4ad36), drawn by `python3 -m measure.plot`
with the arguments of `make tone`, which draws the plot of a fresh run into `build/spectrum.png`.

![The transistors' and the noise-free model's spectra on dsm_tone's input](doc/model_tone.png)

`dsm_tone` also runs the noise-free model with the parameters extracted at tt on the same input, and
measures both bitstreams alike (drawn by `python3 -m measure.tone_pair` from the sign-off run's
`tone_bits.txt`, as `make tone` draws `build/model_tone.png`). The transistors read 69.74 dB with HD2 at
−70.9 dBc and HD3 at −73.7 dBc, the model 72.29 dB, −94.3 dBc and −74.9 dBc. With 2048 bits the noise sits
in five bins, so the SQNDR of either moves by a dB or two with any small change. Before integrator 1's
common-mode MIMs (CI at commits 4baf751 and 6c83cdb) the transistors read 70.92 dB with HD2 at −95.4 dBc
and HD3 at −71.4 dBc, and the model 73.83 dB; the transistors' HD2 bin now stands above the neighbouring
in-band bins, and the cause of its rise was not traced. At the revision before
gm1's loads and followers were changed for range B's headroom (commit 64e2ca9) the transistors read
72.18 dB with HD3 at −76.0 dBc and the model 71.15 dB with HD3 at −72.6 dBc: the loop's third harmonic
moved by 4 to 5 dB in opposite directions in the two, and was not traced further. Before the DAC switch drivers were made symmetric the
transistors read 65.98 dB with HD2 at −66.4 dBc, and the model with that circuit's step times (1747 and
1639 ps) 64.4 dB and −67.2 dBc (runs while designing, Design failures).

![Supply rejection against frequency](doc/psrr.png)

The supply-rejection curve is the worst of the 20 mismatch samples at each corner in the `psrr` bench
(`signoff sim signoff/dsm.toml psrr --corner tt,ss_cold,ff_hot --samples 20` at commit cd0cd3e, the
sign-off's own samples; extracted gm1, at the NRZ average, the DAC switches' gates and RANGE driven by
inverters on VDDA, both ranges, the lesser of the two), drawn by `python3 -m measure.rejection_plot` with
the arguments of `make psrr-png` from that run's records, to 20 MHz with the row's end at 10 MHz marked.
The worst samples read 48.8 dB at tt and 49.5 dB at ff_hot (both range B, at 10 MHz), and 43.9 dB at
ss_cold (sample 17, range A, at 10 MHz); range B's worst at ss_cold reads 45.8 dB. Before VCM1's diode was
fed by the bias unit (CI at commit ea4ad36) they read 48.8, 49.5 and 42.9 dB, and before integrator 1's
common-mode MIMs (CI at commit 6c83cdb) 48.4, 49.5 and 42.6 dB. Those MIMs take down the swing of integrator 1's common mode that VDDA drives above CMFB1's
crossover, which the mismatch of CMFB1's trim sinks turns into a difference, and they raise the part that comes
through DAC1's switches by 3 to 4 dB at 10 MHz (threshold sensitivities at tt, 1.08 V, −40 C; Design
failures). The analysis made at commit 58d2ed9 (not made again): at ss_cold and 1.08 V the DAC1 sink's
cascode has under 0.1 V of VDS, so the ripple that each on-switch's gate carries from VDDA drives a current
into the first integrator, and the two sink halves differ with mismatch. The row is in `signoff/pending`
with that analysis and three attempts, none of which aimed at the DAC sink.

CI time: `.ci/run` on a clean clone with an empty HOME, on eight cores, at commit 262e60c took 1 hour 12
minutes 47 s of wall time and 410.5 core-minutes (24,474.5 s of user and 157.2 s of system time, measured
by `/usr/bin/time -v` over the whole job), with nothing else running beside it after its first minutes,
and ended with exit status 0: `signoff/dsm.toml` SIGNOFF OPEN with `frontend_psrr` (43.86 dB at ss_cold)
and `model_tone_gap` (3.35 dB) its open rows, `signoff/gm1.toml` SIGNOFF PASS, faults 3 of 3 and 1 of 1,
tests 165 passed. Both miss their budgets of 30 minutes and 160 core-minutes by far. `dsm_tone` started
24.5 minutes in and took 43.4 minutes on two threads, against its bench limit of 90 minutes. The machine
ran slower in this session than at commit ea4ad36: 64 cycles of the tone's deck took 38,250 Newton
iterations in 150 s of CPU, against 36,477 in 39.3 s in the Run time table, and the whole tone 69
minutes on one thread (29 minutes in the CI run at ea4ad36). The CI run at commit 762b73f, on the
project's CI machine, failed after 5,574 s in the sign-off of `signoff/dsm.toml` (the part of its log at
hand does not name the check); by hand, the tone was stopped at its limit of 60 minutes (Design failures,
dsm_tone past its 60 minutes). On two cores (this machine's cores 0 and 1, the rest idle) a
clean-clone run at 762b73f had started 11 of the 12 `dsm_dc` points and not the tone after 95 minutes and
was stopped: CI does not fit 120 minutes on a two-core machine of this speed (open).

### Run time

The whole-modulator benches (`dsm_dc`, `dsm_tone`, `dsm_power`, and `dsm_swing` in the crossings) were
profiled with ngspice's own counters (`rusage all`) on the first 64 cycles of `dsm_dc` at tt (range A,
−half scale), one run a core, with the other cores busy:

| netlist of gm1 | tolerance, step ceiling | accepted / rejected points | Newton iterations | CPU | per cycle |
|---|---|---|---|---|---|
| Magic's, every finger a device | reltol 1e-4, 0.5 ns (the landed settings) | 16,731 / 5,364 | 73,800 | 183 s | 2.85 s |
| Magic's | reltol 1e-4, 2 ns | 13,585 / 5,381 | 68,293 | 165 s | 2.58 s |
| Magic's | reltol 1e-3, 2 ns | 6,279 / 1,796 | 34,695 | 106 s | 1.65 s |
| Magic's | reltol 1e-3, no ceiling | 7,901 / 1,518 | 72,494 | 105 s | 1.64 s |
| fingers merged | reltol 1e-4, 0.5 ns | 16,744 / 5,359 | 73,817 | 77 s | 1.20 s |
| fingers merged | reltol 1e-3, 2 ns | 6,275 / 1,799 | 34,674 | 37 s | 0.58 s |
| fingers merged | trapezoidal, reltol 1e-3, 2 ns | 4,279 / 959 | 25,487 | 28 s | 0.44 s |
| fingers merged, 0.1 pA, pivrel 0.1, edges in pieces, on an idle machine | reltol 5e-4, 2 ns | 11,777 / 2,079 | 43,018 | 44.7 s | 0.70 s |
| the same, as signed off | reltol 1e-3, 2 ns | 9,619 / 1,435 | 36,477 | 39.3 s | 0.61 s |

Nine tenths of the time goes into evaluating the devices (ngspice's matrix load time), not into solving.
Magic's netlist of the drawn gm1 holds 381 transistors, one a finger, with 38 shorted dummies, against 51
in the schematic, and it doubled the equations to 1,995. `make extract` merges fingers of equal size and
terminals into one device with a multiplier and leaves out the dummies whose terminals are all on one net
(`layout/merge_fingers.py`, tested in `tests/test_merge_fingers.py` against the unmerged fingers in
ngspice); the merged netlist took the same time points and iterations as Magic's to within 0.1%, in 42% of
the time. The 0.5 ns ceiling forced at least 78 points a cycle; without a ceiling the iterations doubled.
The trapezoidal rule was faster still but its bitstream departed from the reference at cycle 23, so it was
not taken.

At reltol 1e-3, and in one run at reltol 1e-4, runs stopped with 'timestep too small' at a clock edge,
always naming the first node of the matrix. Many settings (pivrel, trtol, cshunt, vntol, a finer ceiling,
KLU, gmin, decoupling) each moved the stop without removing it. The cause, found on the crossings' stopped
`dsm_swing` runs and the failed ss_cold operating points: ngspice's OSDI load starts the models (PSP 103,
R3-CMC) from the previous Newton iterate, and after a failed solve that iterate is the failed one, so a
single diverged solve (every stop began 0.15 to 0.3 ns into a clock edge) left every smaller retry starting
from nonsense or NaN, down to the smallest step, and every node then failed the test, the first one named.
Two changes keep most solves from diverging: the clock's 0.5 ns edges are drawn as five straight pieces,
whose corners are breakpoints, so no step spans most of an edge (same waveform, `benches/modulator.inc`);
and `.option noopiter` sends the operating point straight to gmin stepping. With the edges in pieces the
runs that had stopped at 2.9, 3.6, 4.7 and 7.4 µs ran through at the same CPU time to 1%, all 26 operating points of the
whole-modulator benches (three corners, nine crossings) converged, and both ss_cold range-B points of
`dsm_dc` read 1.56%. The bias placed last and `pivrel=0.1` stay from the earlier search. It is not a cure:
at the crossing ss_cold_bcs one 1.7 ns step between edges still diverged. A 1 ns ceiling took that run
through (same bits as 2 ns over 320 cycles in two tt points, 5% more CPU) but stopped the ss_cold, range-B,
+half-scale point of `dsm_dc` 0.7 ns before an edge in a clean-clone CI run; running the transient again
inside the deck after a stop does not help, since signoff voids a run whose log holds an ngspice error. The
decks keep the 2 ns ceiling.

With the resistor-degenerated gm1 the stops came back at ss_cold: four of eight `dsm_dc` points (plus and
minus a quarter and a half of full scale, both ranges) stopped, one of them examined point by point 1 ns
after a rising edge, after the steps had grown to 74 and 92 ps while the StrongARM latch regenerated. KLU,
gmin, a shunt on every node, a 1 ns ceiling, the trapezoidal rule and 1 fF on every comparator node each
left two or three of the eight stopped. At a 1.08 V supply, where the latch regenerates slowest, the decks
set `trtol=1` (ngspice's default is 7), which holds the truncation error to a seventh and keeps the steps
short through the regeneration: all 16 ss_cold points ran through (Design failures, Timestep too small at
ss_cold). It costs 1.03 s of CPU a cycle against 0.65 (320 cycles of `dsm_dc` at tt: 330 s against 209 s),
so at 1.2 and 1.32 V, where fourteen tt points and eight ff_hot points at 7 ran through, the default
stays: `dsm_tone` took 20.3 minutes in the sign-off run, against 39 minutes at trtol 1 in the CI run of
commit a493fda (with design runs beside it). Some stops had come in a quiet stretch before an edge, for a reason not found, so the cure is
measured, not proven.

A stop that names gm1's degeneration node is not gm1's: the whole solution has gone to NaN, and that node
is the first of the flattened netlist. The divergence begins on a comparator net whose only capacitance is
its junctions, when a long step meets a switching there, and ngspice restarts the kit's OSDI models from
the failed iterate, so the run cannot recover (Design failures, Timestep too small in the whole-modulator
runs). `python3 -m model` therefore runs a whole-modulator transient that stops again at half its step
ceiling, at most twice, keeps the stopped run's log and prints the stop; in the last CI run one `dsm_dc`
point needed it.

The bitstream was compared with the landed settings (reltol 1e-4, 0.5 ns ceiling) on the same circuit over
320 cycles at tt, in all four `dsm_dc` points: the bits agree for the first 12 to 222 cycles, after which
the two loops take different but equivalent paths; the running sum of the difference never passes one
bit, and the count of ones over the measured 256 cycles differs by at most one (65 against 65, 192 against
192 and 191 against 191 at reltol 1e-3; 65 against 66 at reltol 5e-4).
The edges in pieces and `noopiter` were compared in the same way against the sign-off run of the commit
before them, over 320 cycles in the four tt points and two ff_hot points of `dsm_dc`: the bits agree for
the first 39 to 216 cycles, the running difference never passes one bit, and the count of ones over the
measured 256 cycles is the same in all six (191, 66, 191, 65, 193 and 62).

The tolerance then went from reltol 5e-4 to 1e-3 (0.61 s of CPU a cycle against 0.70 on the first 64
cycles at tt, table above). Compared with the clean-clone CI run at 5e-4 over 320 cycles in all twelve
`dsm_dc` points (three corners, both ranges, ±half scale): the bits agree for the first 12 to 150 cycles,
the running difference never passes one bit, and the count of ones over the measured 256 cycles is the
same in all twelve; `dsm_power` read 361.7 µW against 361.4 µW.

### Model sweeps

`make sweeps` runs `model_sndr` at the three corners and then the model, outside CI, with the parameters
that each run extracted. The figures below are from one such run while designing, at commit bfc1cd1, before
gm1's input stage was redesigned and before the model's transfers became 7th-order fits; they were not run
again, and the figures of `model_sndr` and `model_curves` above supersede them. All are model figures, with noise from `.noise` (an
estimate), range A, 16,384 bits after 512 with a Hann window unless a line says otherwise.

| tone at −6 dBFS, tt | 4.7 kHz | 7.8 kHz | 14.1 kHz | 20.3 kHz | 32.8 kHz | 48.4 kHz | 64.1 kHz | 79.7 kHz | 95.3 kHz |
|---|---|---|---|---|---|---|---|---|---|
| SNDR | 65.6 dB | 64.2 dB | 64.2 dB | 64.8 dB | 64.0 dB | 64.7 dB | 64.2 dB | 64.4 dB | 64.0 dB |

| level, 20.3 kHz | −40 dBFS | −20 dBFS | −10 dBFS | −6 dBFS | −3 dBFS | −1 dBFS | 0 dBFS |
|---|---|---|---|---|---|---|---|
| tt | 32.2 dB | 52.1 dB | 61.3 dB | 64.8 dB | 66.7 dB | 62.9 dB | 49.5 dB |
| ss_cold | 33.2 dB | 53.7 dB | 62.9 dB | 65.5 dB | 65.2 dB | 60.6 dB | 49.5 dB |
| ff_hot | 30.3 dB | 49.9 dB | 60.6 dB | 63.2 dB | 65.4 dB | 60.9 dB | 41.4 dB |

The loop overloads at full scale at every corner, worst at ff_hot (41.4 dB). With 65,536 bits and a
Blackman-Harris window (tone at 20.70 kHz, tt), SNDR reads 63.6 dB; the longer record reaches down to
0.8 kHz, where the estimated flicker noise of the full-scale current is larger.

![Spectrum of the model's bitstream](doc/model_spectrum.png)

Offset study: at zero input, tt, an input offset moves the bitstream mean by the offset over the full scale
to within 0.06% FS from −15 to +15 mV (3,584 bits after 512), so the loop passes an offset as DC and a
trim by a digital offset in the decimator's words, or by a current into the first integrator, removes it
one for one. With the transistor offset bench's ±3σ of −10.3 and +11.0 mV at tt, the mean moves by 3.6% FS.
SNDR at −6 dBFS with −11, 0 and +11 mV of offset reads 67.1, 66.2 and 65.8 dB (Blackman-Harris, whose DC
lobe is left out; with the Hann window the offset's own lobe fills the first bin and the figure falls to
24.5 dB, a measurement effect). The spread of about 1 dB between those three runs is that of the seeded
noise. No trim circuit is built.

### Crossings

`make crossings` was run at commit 4baf751 (`signoff sim crossings/crossings.toml`, extracted gm1, on
2026-12-27, beside a sign-off run that was stopped part way): each block's shortest bench at every
crossing, `dsm_swing`, the whole modulator with a −6 dBFS tone at 100 kHz for 320 cycles, which prints
figures and judges none, and `model_sndr` at the three hot low-supply crossings. Eight of its 83 runs were
ended with the stopped sign-off run and were run again with the same commands at the same commit, so no
wall time is given. After VCM1's change, at commit cd0cd3e, every entry but `comparator`'s retiming and
DAC delay columns was run again with `signoff sim crossings/crossings.toml` (its `psrr` entries with
`--samples 20` at the eight corners at once, the other benches at the ten crossings at once, `model_sndr`
at its three), outside CI: the table's CMFB, swing and model SNDR columns are from that run, and its THD,
ratio, bias and start-up columns read the same there within 0.1 dB, 0.001, 0.1° and 0.1 µs. Each
crossing where a block once missed has a row in `crossings/crossings.toml`; every row is met but two of the
eight supply-rejection rows, at tt and ss, 1.32 V, −40 C, where one sample each gave no figure (below).

| crossing | gm1 THD A, B (dB) | gm_ratio | cmfb1, cmfb2 margin | bias margin, start-up | retiming margin, DAC delay | v1, v2 largest swing (mV) | model SNDR (dB) |
|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.08 V, wcs passives (ss_hot_low) | −61.4, −71.4 | 1.971 | 80.9°, 104.8° | 61.2°, 14.4 µs | 0.73 ns, 2.49 ns | 73, 249 | 60.55 |
| tt, 85 C, 1.08 V (tt_hot_low) | −62.3, −72.0 | 1.972 | 80.3°, 92.8° | 61.4°, 13.2 µs | 0.78 ns, 2.12 ns | 89, 211 | 61.38 |
| ff, −40 C, 1.32 V, bcs (ff_cold_high) | −63.9, −75.3 | 1.977 | 73.7°, 67.0° | 51.9°, 5.3 µs | 0.41 ns, 1.14 ns | 115, 317 | not run |
| ff, 85 C, 1.08 V, bcs (ff_hot_low) | −62.9, −71.0 | 1.971 | 81.0°, 83.8° | 56.4°, 11.6 µs | 0.78 ns, 1.82 ns | 113, 304 | 61.72 |
| ss, −40 C, 1.08 V, bcs (ss_cold_bcs) | −59.6, −70.3 | 1.972 | 74.8°, 84.1° | 48.6°, 13.4 µs | 0.28 ns, 2.19 ns | 125, 406 | not run |
| ff, 85 C, 1.32 V, wcs (ff_hot_wcs) | −64.5, −75.6 | 1.979 | 81.6°, 73.8° | 63.3°, 11.4 µs | 0.63 ns, 1.39 ns | 77, 169 | not run |
| slow n, fast p, 1.2 V, 27 C (sf) | −59.9, −70.7 | 1.952 | 77.1°, 80.2° | 56.3°, 10.2 µs | 0.56 ns, 1.67 ns | 81, 222 | not run |
| fast n, slow p, 1.2 V, 27 C (fs) | −63.0, −71.7 | 1.972 | 77.9°, 75.3° | 57.9°, 9.6 µs | 0.56 ns, 1.64 ns | stopped (see below) | not run |
| tt, 1.2 V, 27 C, wcs passives (tt_wcs) | −62.6, −73.8 | 1.977 | 78.8°, 72.2° | 58.1°, 9.7 µs | 0.56 ns, 1.65 ns | 75, 176 | not run |
| tt, 1.2 V, 27 C, bcs passives (tt_bcs) | −62.0, −73.0 | 1.976 | 76.0°, 81.3° | 55.8°, 9.4 µs | 0.56 ns, 1.65 ns | 119, 358 | not run |

gm1's THD is −59.6 dB or better in range A and −70.3 dB or better in range B at every crossing; its
linearity comes from the resistor degeneration of the input-gated pair, not from a null. In range B at
1.08 V and 85 C the input pair's drains keep their room because two thirds of each drain follower are off
there and the loads drop little (Design). Over 20 mismatch samples, which `gm1_thd` runs at every
crossing, the worst reads −59.3 dB in range A (ss, −40 C, 1.08 V) and, in range B, −64.0 dB or better at
every crossing but fast NMOS with slow PMOS at 1.2 V, where one sample of 20 reads −48.5 dB
(sample 2; the next worst −59.2 dB), where the same 20 samples read −58.8 dB or better before the cascodes
were changed (a run at commit c907b4d made for this comparison). No row holds the mismatch samples there
(the mismatch rows run at tt); the cause is not traced (Design failures, open). The range ratio reads 1.952 to 1.979. The bias loop and CMFB2 cross unity with 48.6°
or more, CMFB1 with 73.7° or more. Start-up meets 20 µs at every crossing (14.4 µs at ss, 85 C, 1.08 V is
the slowest). The model's SNDR at −6 dBFS reads 60.55, 61.38 and 61.72 dB at ss, tt and ff, 1.08 V, 85 C,
with the bench's own seed (60.72, 61.36 and 61.95 dB at commit 4baf751); with the model's seeds 1 to 12 the least is 60.04, 60.99 and 61.14 dB and the
figure from the mean error power 61.14, 61.68 and 62.10 dB (runs by hand on each crossing's extracted
parameters, before VCM1's change). `dsm_swing` runs through at nine crossings; the largest swings are
125 mV on v1 and 406 mV on v2 at ss, −40 C, 1.08 V. At fast NMOS with slow PMOS, 1.2 V, it stopped at 0.44 µs on ngspice's
timestep too small, reported at gm1's degeneration node, the first node of the netlist; the same deck run
by hand with steps of at most 1 ns, or with trtol 1, ran through (v1 94 and 103 mV, v2 221 and 261 mV). It
was not run again, and as a plain deck it has no rerun (Design failures, Timestep too small in the
whole-modulator runs). Fast NMOS with
slow PMOS at 1.08 V and 85 C is no crossing of the file; there gm1's range-B THD read −50.3 dB on the
schematic before the cascodes were changed (runs while designing), against −54 dB, and was not run again.

Supply rejection at the crossings: `psrr` with 20 mismatch samples (extracted gm1, `signoff sim
crossings/crossings.toml psrr` at commit cd0cd3e, the entries that `make crossings` runs, outside CI)
reads, at the worst sample (range B, at 10 MHz), 47.19 dB at tt, 1.08 V, −40 C (sample 14), 48.25 dB at
tt, 1.32 V, −40 C (sample 15), 48.95 dB at ff, 1.08 V, −40 C with bcs passives, 48.54 dB at ff, 1.32 V,
−40 C with bcs passives, 46.96 dB at ss, 1.32 V, −40 C with wcs passives (sample 15), and 46.90, 47.83
and 49.52 dB at ss (wcs passives), tt and ff (bcs passives) at 1.08 V and 85 C. At tt, 1.32 V (sample
16) and ss, 1.32 V (sample 14), −40 C, one sample each gave no figure, because its range-B operating point
fell back to ngspice's transient search, so those two rows are open (Open items); run by hand with servo
1 at a gain of 0.1, settled three times, they read 62.11 and 48.43 dB. Before VCM1's change (commits
ea4ad36 and 6b19af6) ss, 1.08 V, 85 C failed in range B at 40.16 dB (sample 6), and the −40 C crossings
read 47.05 dB or more with two other samples without a figure (Design failures). ss, 1.08 V, −40 C with
bcs passives was not run after integrator 1's common-mode MIMs (41.2 dB at commit 58d2ed9), nor the
85 C crossings at 1.32 V.

Full scale at the crossings: `dsm_dc` (plus and minus half scale, both ranges, extracted gm1) was run at
every crossing above and at fast NMOS with slow PMOS, 1.08 V and 85 C, at commit c777c4e (before gm1's
cascodes were changed; not run again), outside
`make crossings` and CI (`signoff sim` with a corner file of its own, not committed; 40 points at the ten
crossings, 4 at that corner and 6 more there in range B, about 8 minutes of CPU each on one thread). The
bitstream mean is within 2.34% FS of the input at all 24 points of the six crossings at 1.08 and 1.32 V.
At fast NMOS with slow PMOS, 1.08 V and 85 C it reads 0% FS in range A and 1.56% FS in range B, with typical, wcs and bcs passives alike (range B also on gm1's schematic, 1.56% FS), so there
the miss is gm1's linearity, not its full scale. At the four crossings at 1.2 V and 27 C, 12 of 16 points
ran through (within 2.34% FS) and four stopped on ngspice's timestep too small and gave no figure: tt with
wcs passives in range B at both signs, fs in range B and tt with bcs passives in range A, each at plus
half scale. The stops were the simulator's, not gm1's (Design failures, Timestep too small in the
whole-modulator runs); the points were not run again with the mend.

## Sign-off

The project is judged by `signoff`, a tool this project needs on the PATH (it is installed on the design
machines; `signoff help` describes it). `signoff run signoff/dsm.toml` runs every bench of the
configuration at the typical, slow-cold and fast-hot corners and holds each figure to the specification's
limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which also lists every part of the specification that is not
built yet.

## Use

Two commands set up a fresh machine and run the project:

| command | what it does |
|---|---|
| `make setup tone` | installs the Python packages, then runs the whole modulator at tt in range A with a −6 dBFS tone and the noise-free model on the same input, prints both SQNDRs with their HD2 and HD3, and writes `build/spectrum.png` and `build/model_tone.png` |
| `bash .ci/run` | installs the Python packages, then runs the README's test command, `make test`: the measurement tests and `signoff run` on every configuration in `signoff/` |

`make bench BENCH=gm1_thd CORNER=ss_cold` runs one bench at one corner while designing, and
`make crossings` runs each block's shortest bench at the process, supply, temperature and passive
crossings that the sign-off corners do not reach. `make layout` draws gm1 into `build/layout/gm1.gds`,
`make extract` writes Magic's netlist of it and the merged one that the modulator's benches simulate,
`make kit-rules` runs the project's own check of two kit rules on the GDS, and `make layout-png` and
`make psrr-png` draw the committed pictures `doc/gm1_layout.png` and `doc/psrr.png`.

| command | what it does |
|---|---|
| `make model` | the bench `model_curves` at tt: the model's parameters in both ranges, then the model over input levels from −80 to 0 dBFS; prints the curve and draws `build/sndr_level.png` (committed as `doc/sndr_level.png`) |
| `make thd-png` | `gm1_thd` at the three corners at 10 to 100% of full scale, and at tt and ff_cold_high at full scale against current added to the bias unit, drawn into `build/gm1_thd.png` (committed as `doc/gm1_thd.png`) |
| `make rtl` | lints `rtl/sinc3.sv` with Icarus Verilog and with Yosys's `read_slang` |
| `make decimator` | the decimator's self-checking testbench around the model, and its reset test |
| `make running` | the running loop on transistors at tt, outside CI: overload, a RANGE change, a stopped clock and two supply tones (Running loop in the datasheet) |
| `make flow` | the decimator through OpenROAD-flow-scripts, then its timing at the slow and fast corners |

The project needs on the PATH: `signoff` (the sign-off command, installed on the design machines),
ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic and netgen, which `signoff` calls for
extraction and LVS, Icarus Verilog (`iverilog`, `vvp`), Yosys, and OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`; `.ci/run` stops with a message if `ngspice`, `klayout`, `signoff`, `iverilog`, `vvp`,
`yosys` or `openroad` is missing.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input around 0.70 V; full scale ±0.30 V (range A) or ±0.15 V (range B) |
| VREFP, VREFN | input | full-scale reference, VREFP − VREFN = 0.30 V around 0.70 V, gates only |
| RANGE | input | static CMOS level, 0 selects range A, 1 selects range B |
| CLK | input | 25.6 MHz, duty cycle 40 to 60% |
| BS | output | bitstream, 1 is positive; settles within 5 ns of the rising edge of CLK and holds until the next one |

## Design

The loop filter is the NRZ equivalent of NTF = (1 − z⁻¹)². Each transconductance below is the current that
circulates through the integrating capacitor per volt of differential input, and each DAC current is the
circulating current that it steers.

| quantity | range A | range B |
|---|---|---|
| full scale, peak differential | 0.30 V | 0.15 V |
| Gm1 | 25 µS | 50 µS |
| ID1 = IFS | 7.5 µA | 7.5 µA |
| C1, differential (two anti-parallel 2.75 pF MIM halves and a 1 pF common-mode MIM from each node to VSSA, which add 0.5 pF) | 6 pF | 6 pF |
| Gm2, C2 | 40 µS, 1 pF | 40 µS, 1 pF |
| ID2 | 3.0 µA | 3.0 µA |
| VCM1, VCM2 | 0.60 V, 0.65 V | 0.60 V, 0.65 V |

ID2 is 0.4 × ID1 rather than the 0.39 × ID1 of the ideal loop, because the DACs switch about 1.6 ns after
the clock edge (the retiming delay) and the second DAC absorbs that delay.

Each block is one hand-written subcircuit under `spice/`. `spice/frontend.spice` joins the bias, both
integrators with their MIM capacitors and the DAC, and `spice/dsm.spice` adds the clock buffer and the
comparator. The estimated MIM bottom-plate capacitance (10% of each half) and about 20 fF of wire on every
routed net sit in those two files.

| block | contents | supply current at tt |
|---|---|---|
| gm1 | NMOS input pair whose sources follow the inputs, on two-unit tails; an input-gated pair from those sources into rppd resistors, which sets Gm1; class-AB triode PMOS loads split into a VBLA half and a VBL half, drain followers of which VBL switches two thirds off, cascode mirror copies of 2.5 load widths with 4 µm cascodes, a zero resistor in series with each drain MIM, cascoded feed-forward sinks and a gates-only CMFB1 trim amplifier | 131 µA (A), 189 µA (B) |
| gm2 | long-channel NMOS pair degenerated by an rppd resistor, PMOS current-source loads, a weak cross-coupled pair for gain, CMFB2 with its dominant pole on the amplifier's own output | 24 µA |
| comparator | StrongARM latch, NAND SR latch, two mirrored retiming latches (on Q and on QB) transparent while CKR is high, DAC drivers that cross high, each started from its own latch through the same four stages, BS buffer and its dummy | 5 µA with clkgen |
| dac | cascoded PMOS sources and regulated-cascode NMOS sinks, steered by DP and DN, for ID1 and ID2 | 24 µA |
| bias | constant-gm reference with start-up, VCM1 and VCM2 from narrow NMOS diodes, the range-A replica of gm1 on VREFP and VREFN that makes IFS, the VBD low-pass near 75 kHz, the VBLA loop and the RANGE multiplexer | about 106 µA |
| clkgen | CLK buffer and the inverter chain that delays CKR | with the comparator |

The supply currents of gm1 and the bias cell are from an operating point at tt on their schematics at commit
01c5698, inputs at 0.70 V and gm1's outputs held at 0.60 V, run by hand; the other rows' currents were
not run again with this change, which does not touch those blocks.

The first transconductor keeps the class-AB triode loads of "Low-Voltage, Low-Power CMOS Operation
Transconductance Amplifier with Rail-to-Rail Differential Input Range" (T.-K. Nguyen and S.-G. Lee, ISCAS
2006), Section II.B, but not its input stage. The paper's triode degeneration (Krummenacher's ratio of 6.7)
and input-gated triode pair (K1/K7 = 5) were swept on SG13G2 with ideal tails: at a 0.70 V input common
mode and 1.08 V, the degeneration needs more overdrive on the pair than a saturated tail leaves room for,
and a pair wide enough for its tails leaves the linearity to the input-gated pair alone, which stops at
−52 dB at the cold corners (Design failures in `doc/failures.rst`). In this design the pair (XM1, XM2)
only follows the inputs, and the input-gated pair (XM5, XM6) carries the signal current from the pair's
sources into two rppd resistors of about 39 kΩ. Its gm is about ten times 1/R, so the resistor sets Gm1
and the depth of that degeneration sets the linearity: THD falls steadily with level and hardly moves with
the bias unit current. The output copies conduct in proportion to the triode loads, so Gm1 is the input
stage's transconductance times the ratio of copy width to active load width. RANGE acts on the load gate
bias only: in range A both halves of each load sit on VBLA, and in range B the multiplexer takes VBL to
VDDA, which turns one half off and doubles Gm1 while the DAC current stays put. The range ratio is
therefore set by device geometry. VBL also drives a PMOS switch in the drain of two thirds of each drain
follower: in range B, where the one load half carries the whole pair current, the rest of the follower
runs at three times the density and lifts the input pair's drain about 60 mV more, the room that the pair
needs at full scale at 1.08 V and 85 C.

The DAC current follows the transconductor over corners through a replica of gm1 in the bias block, held at
range A between VREFP and VREFN, with its outputs held near VCM1. Two of gm1's ten copy fingers give an
output difference of 4/9 of IFS, which flows into a diode of 4/9 of the DAC's unit width.

### Changes from the starting values

| item | starting value | this design | reason |
|---|---|---|---|
| range B | VBL raised so that a replica sets the load conductance to half | VBL taken to VDDA, turning one load half off | shifting the whole load's overdrive gave −30 to −45 dB THD in range B, because the loads and the copies no longer share one triode curve |
| DAC unit | w = 2 µm, l = 4 µm at 7.5 µA | w = 4 µm, l = 4 µm at 7.5 µA | the smaller unit needed 0.27 to 0.34 V and left no room for a cascode at ss_cold |
| ID2 | 2.9 µA | 3.0 µA | absorbs the retiming delay |
| supply-rejection bench | DAC1 with both switches on | each DAC sink in two halves, steered to opposite sides (the NRZ average) | both switches on join OUTP and OUTN through the switch pair, and a held code drives gm1 to full scale and integrator 2 to its rails |
| gm1 input stage | triode degeneration and input-gated triode pair at the reference paper's ratios | a following pair and an input-gated pair degenerated by rppd resistors | no ratio of the paper's held −54 dB at the cold corners with its tails in saturation; the first input stage reached it only through a null that the crossings moved |
| gm1 loads and cascodes | 6 µm | 4 µm | VBLA at its amplifier's rail at ff, 85 C, 1.08 V, and the pair's drain headroom in range B |
| gm1 loads, copies and followers | loads 8 µm and copies 40 µm wide, the bias cell's RV 36 µm, followers whole | loads 16 µm and copies 80 µm wide, RV 9 µm, two thirds of each follower switched off by VBL | range B at 1.08 V and 85 C: the input pair left saturation at full scale (−38.7 to −48.7 dB THD) |
| DAC switch drivers | both from one retiming latch, DN's driver a stage shorter than DP's | each from its own retiming latch, the two latches mirrored, with a dummy of the BS buffer | a change to BS = 1 switched the DACs 108 ps later than a change to BS = 0, and the transition density made a second harmonic of −66 dBc |
| gm1 drain loop | followers with their bodies on VSSA, 3 pF of drain MIM, 4 µm cascodes, a 10 µm input-gated pair | followers in isolated p-wells with body on source, 0.73 pF, 2 µm cascodes (since changed, next row), a 3 µm input-gated pair | the loop held gm1's transfer to a few MHz (14.5 dB down at 10 MHz) and the followers' body effect made a supply difference from mismatch |
| gm1 cascodes | 2 µm long with 7.5 µm fingers, 8 µA followers, the drain MIM alone (previous row) | 4 µm long, 15 µm fingers, 16 µA followers, a poly resistor in series with each drain MIM | with the loads widened for range B, the cascodes' flicker noise took the model's SNDR to 59.5 dB at ss, 1.08 V, 85 C |

C1 = 6 pF, Gm2 = 40 µS, VCM1 = 0.60 V, VCM2 = 0.65 V, the input common mode of 0.70 V and
VREFP − VREFN = 0.30 V are the starting values, unchanged.

## Benches

Benches are plain ngspice decks under `benches/`, and the measurements that their post scripts call are
the package `measure/` with its tests under `tests/`. Whole-modulator runs start from the DC operating
point with every source at its value and the latches set by `.ic`. Their post scripts fail the run when a
bias node (VBN, VBP, VBD, VBL, VCM1, VCM2) moves by more than 0.3 mV between the means of the first and the
last 16 cycles of the window, which bounds the bias current error to 1% for gm/Id up to 33 per volt.

| bench | what it does |
|---|---|
| gm1_thd | full-scale 33 kHz sine through 1 kOhm per side, outputs held at 0.60 V, THD of the circulating output current over two periods after one to settle, both ranges |
| gm1_ratio | DC sweeps over each range's full scale, outputs held at 0.60 V, ratio of least-squares slopes |
| cmfb1_loop, cmfb2_loop | common-mode loop gain from two injections (a step on the reference and a common-mode current into the outputs), because the sense gates and the load drains share one pin; next-stage loads and the MIM plate estimate in place |
| bias_loop | every feedback loop of the bias cell opened in turn at a device gate of a copy made from the netlist under test, with a large inductor and capacitor; the constant-gm core's positive-feedback gain is printed beside the margins |
| startup | supply ramp 0 to vdd in 10 µs, time from 9 µs until every bias current and reference is within 1% of its final value, both ranges; the biases load gm1, gm2 and the DAC themselves |
| comparator | decision time at ±1 mV, retiming margin, DAC switching delay and BS delay; the DAC switching delay is the crossing of DP and DN, and the model's extraction measures each DAC's equivalent step time separately |
| psrr | AC from the supply and from the input at the NRZ average, at the first integrator's differential output (v1), referred to the input: the two halves of each DAC sink steered to opposite sides, the first integrator closed by CMFB1 and loaded by gm2, both integrators held by bench-only DC servos (integrator 1's at a gain of 0.3, each operating point found twice, the second time from the first one's servo output) whose outputs every AC run holds; swept from 1 Hz to 20 MHz in decade steps that hold a point at 10 MHz; the switches' gates driven by inverters of the comparator's last stage and RANGE by a minimum inverter, all on VDDA, so that an on-gate carries the supply's ripple as in the chip; least ratio from 1 Hz to 10 MHz over both ranges, 20 mismatch samples; beside it the held-code difference, the difference of the supply transfers at the two held codes of range A within 400 kHz of fs/2 referred to the input transfer there |
| offset | DC servo balancing DAC1 at each code; the mean of the two is the input-referred offset |
| dsm_dc | whole modulator, DC input at ±half scale, mean of 256 bits after 64 cycles, both ranges; run through `python3 -m model dc`, which keys each run by the deck and the contents of the header and netlist and keeps it in the signoff run's own folder, so that `model_agree` could copy it; signoff writes each bench's own parameters and title into the header, so the keys differ and each bench still simulates its own run (Design failures) |
| dsm_tone | whole modulator, −6 dBFS tone at 25 kHz, Hann window on 2048 bits after 128 cycles, bins 1 to 8 with the DC bin excluded; beside it, while the transistors run, the model's parameters are extracted, and the noise-free model runs on the same input with the same measurement (`python3 -m model tone`); SQNDR, HD2 and HD3 of both and the SQNDR gap |
| dsm_power | supply power averaged over 128 cycles, the larger of the two ranges |
| gm1_alone (signoff/gm1.toml) | gm1_thd's deck on gm1 alone, for the row on the drawn cell; the bias cell's schematic is part of the bench, so signoff judges gm1's extracted layout |
| model_sndr | the model's parameters from block simulations at the corner (`model/extract.py`, range A), then the model at −6 dBFS: SNDR from 16,384 bits after 512 with a Hann window, noise counted from the record's first bin (1.56 kHz) to 100 kHz |
| model_curves (in no row) | both ranges' parameters at the corner, then SNDR against input level (`make model`) |
| model_agree | the whole modulator on transistors at ±half scale in range A (dsm_dc's deck with its settled-bias test) and the model with parameters extracted at the same corner; difference of the two bitstream means over the same 256 cycles after 64 |
| decimator_sim | `rtl/tb/sinc3_tb.sv` in Icarus: the model's bitstream into two decimators, every word against a sum computed in the testbench, the valid timing, and a reset test that counts unknowns on all ten state registers from the first reset edge on |
| decimator_flow | `flow/run.sh`: the stock flow on `rtl/sinc3.sv` at 25.6 MHz, then OpenROAD's timing at the slow and fast corners with a 5% derate, and the detailed router's violations |
| dac (design bench, in no configuration) | the DAC with the bias cell: IFS, and the supply and common-mode transfer into the output currents |

Every bench takes its biases from the bias cell, with the references and the range pin through their source
impedances, and loads gm1 with what it drives in the modulator (the CMFB1 bench with gm2, DAC1 and C2). The
whole-modulator benches share `benches/modulator.inc`, whose simulator settings the Run time section
explains.

## Layout

`layout/gm1.py` is a KLayout script that draws gm1 with CMFB1 from the kit's PCells about one centre line,
with every right-hand piece wired as the mirror image of its partner. It reads every size and net from
`spice/gm1.spice`, and stops when a mirrored pair of nets stops being drawn as mirror images.

| group | order, left to right (d is a dummy of the device's own length) |
|---|---|
| input_pair | d XM1 XM2 XM1 XM2 d |
| gated_pair | d XM5 XM6 XM5 XM6 d (two fingers a piece) |
| tails | d XM8 XM7 XM9 XM10 XM8 XM7 XM9 XM10 d |
| sense_pair | d XM39 XM40 XM39 XM40 d, with the halves of XM41 outside the dummies |
| triode_loads | d XM12 XM11 XM13 XM14 XM12 XM11 XM13 XM14 d |
| output_copies | d XM26 XM25 XM27 XM28 d |
| followers | XM19S XM19 and XM21 XM21S, each follower's two parts side by side in an isolated p-well (nBuLay under an n-well ring on VDDA) with its body on its source; their switches XM19W and XM21W at the ends of the load cascodes' row |
| zero resistors | XR52 and XR53 in a row of their own below the degeneration resistors, one at each end, mirror images; each drain MIM's top plate runs to its resistor's outer head on a track of its own (zerop, zeron) |

The two metal4 trunks of each p/n pair swap tracks at the centre line, so the drops of both halves cross
the same wiring, and a net shared by both halves carries a stub at the mirror of any drop that has none.
In the extraction every coupling capacitance matches its mirror within 0.1 fF or 5% except three in the
output sinks' rows (VSSA to sinkn 67.0 fF against 61.8 fF to sinkp) and OUTN to the CMFB1 tail, 1.38 fF
against 1.25 fF from OUTP, which came with the longer output cascodes and was not traced (compared by a
script run by hand on `build/extracted/gm1.spice`, not committed). OUTP and OUTN see 5.26 fF to VDDA and
copyp and copyn 13.42 fF. The tails are not common-centroid: each device's two pieces are one piece
pitch (about 6 µm) apart, because a row of mirrored partners and a common centroid could not both be had
with two pieces a device. The junction between each follower's p-well and the buried layer is not in
Magic's netlist, since the kit's extraction has no value for it. The cell is 147.6 by 182.4 µm (26,922
µm²). `signoff run signoff/gm1.toml` runs the kit's KLayout DRC deck (zero errors), LVS (matched, the
followers' bodies included) and the extraction in the sign-off run.

![Layout of gm1 with CMFB1](doc/gm1_layout.png)

`layout/kit_rules.py` measures two of the kit's rules on the GDS: every part of an N+ area outside a well
lies within 20 µm of a substrate tie (LU.b; the farthest point in gm1 is 4.4 µm away), and the space beside
a wide line on Metal1 to Metal5 and TopMetal2; `tests/test_kit_rules.py` draws cases that pass and fail each
rule by a few nanometres. gm1 has no violation of either in the sign-off run.

## Open items

Every figure not met stands in `signoff/pending` with its best value, and `.ci/run` prints the list. The
front end's supply rejection is met at tt and ff_hot and missed at ss_cold with mismatch in range A (43.9 dB
at 10 MHz; range B 45.8 dB; `signoff sim` at commit cd0cd3e). At the five −40 C crossings and the three 85 C
low-supply crossings (20 samples each, commit cd0cd3e) every sample that gave a figure reads 46.90 dB or
more, but one sample each at tt and ss, 1.32 V, −40 C gave none, because the bench's range-B operating point
fell back to ngspice's transient search; those two rows stand in `signoff/pending` (with servo 1 at a gain of
0.1, run by hand and not in the project, both converged). ss at 1.08 V and −40 C with bcs passives, and the
85 C crossings at 1.32 V, were not run after integrator 1's common-mode MIMs. The ss_cold row's analysis names the DAC1 sink's cascode headroom at 1.08 V and cold, and
its three recorded attempts aimed at gm1's drain loop, none at the DAC sink. gm1's THD holds −54 dB at every
crossing of `make crossings` at nominal, and over its 20 mismatch samples at every crossing but fast NMOS
with slow PMOS at 1.2 V, where one sample reads −48.5 dB in range B (−58.8 dB or better before the cascodes
were changed; not traced); its project rows over mismatch run at tt only. At fast NMOS with slow PMOS, 1.08
V and 85 C, which no crossing runs, gm1's range-B THD read −50.3 dB on the schematic before that change.
Whole-modulator runs can stop on ngspice's timestep too small, a divergence that begins on the comparator's
bare nets and that ngspice does not recover from with the kit's models (Run time); `python3 -m model` runs
such a run again at a shorter step, and `dsm_power` and `dsm_swing`, plain decks, have no rerun. Four of 16
`dsm_dc` points at the 1.2 V crossings (commit c777c4e) and `dsm_swing` at fast NMOS with slow PMOS, 1.2 V
(4baf751) stopped that way and were not run again (Crossings). With 10 mV of supply ripple at fs/2 − 50 kHz
the loop's SQNDR at tt reads 66.9 dB (75.4 dB with the ripple at 10 MHz), with HD3 higher and a line at the
band's edge that the held-code difference does not predict; not traced (datasheet, Running loop). Only gm1
with CMFB1 is drawn; the other blocks are simulated as schematics with junction areas and estimated wire
loads. The sign-off run takes longer than the 30 minutes of wall time that CI may take on eight cores, and
more than its 160 core-minutes (Results, CI time): `dsm_tone` starts only after the first `dsm_dc` points
end, and its 2,176 cycles on one thread took 31 to 35 minutes in the runs before gm1's cascodes were changed,
52 minutes in CI at commit 6c83cdb, 29 minutes in CI at ea4ad36 and 43.4 minutes on two threads in the
last CI run (262e60c), against its bench limit (90 minutes since 262e60c, 60 before) of
60. `doc/gm1_thd.png` comes from an earlier
revision (d5b134d) and was not drawn again.
