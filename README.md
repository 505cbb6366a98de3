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

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff run
signoff/dsm.toml` in a clean clone of this project on the design machine on 2026-12-24 (the run called
"sign-off run" below), except where the run column names another. The worst corner is given, with the range
of the three corners (tt, ss_cold at 1.08 V and −40 C, ff_hot at 1.32 V and 85 C).

| row | limit | figure, worst corner | three corners | source | run | status |
|---|---|---|---|---|---|---|
| gm1_thd_a, THD at 0.6 Vpp, 33 kHz | ≤ −54 dB | −56.0 dB, ff_hot | −60.1 to −56.0 dB | schematic (bound on the extracted layout) | sign-off run | met on the schematic |
| gm1_thd_b, THD at 0.3 Vpp, 33 kHz | ≤ −54 dB | −54.9 dB, ss_cold | −81.1 to −54.9 dB | schematic (bound on the extracted layout) | sign-off run | met on the schematic |
| frontend_psrr, DC to 10 MHz, 20 samples | ≥ 45 dB | −29.7 dB, ss_cold | worst sample −16.8 dB at tt, −29.7 dB at ss_cold, −15.2 dB at ff_hot, each at 10 MHz | schematic (bound on the extracted layout) | sign-off run | not met |
| dc_mean_error, ±half scale, both ranges | ≤ 4% FS | 1.56%, tt (range B, −half scale) | 0 to 1.56% over 12 points | schematic | sign-off run | met |
| tone_typical, −6 dBFS, tt | ≥ 60 dB | 65.1 dB, bitstream mean 0.001 FS | tt only | schematic | sign-off run | met |
| gm_ratio | 1.9 to 2.1 | 1.961, ss_cold | 1.961 to 2.006 | schematic | sign-off run | met |
| power, tt, larger range | ≤ 500 µW | 331.6 µW (range B; 266.4 µW in range A) | tt only | schematic | sign-off run | met |
| cmfb1_stability | ≥ 45° | 72.2°, ss_cold | 72.2 to 74.5° | schematic | sign-off run | met |
| cmfb2_stability | ≥ 45° | 64.5°, ss_cold | 64.5 to 73.7° | schematic | sign-off run | met |
| bias_stability | ≥ 45° | 52.0°, ss_cold | 52.0 to 69.4° | schematic | sign-off run | met |
| bias_startup | ≤ 20 µs | 19.99 µs, ss_cold | 16.62 to 19.99 µs | schematic | sign-off run | met, with 10 ns to spare |
| input_offset, 3 sigma, stretch | ±6 mV | −11.0 / +10.8 mV, tt | tt only, 20 samples | schematic | sign-off run | not met (stretch, gates nothing) |
| sndr, model | ≥ 60 dB | not built | | model | | not built |
| sndr_stretch, model | ≥ 64 dB | not built | | model | | not built |
| model_agreement | ≤ 2% FS | not built | | model | | not built |
| decimator rows (bench, reset, routed, slack at slow and fast) | 0 failures, 0 unknowns, 0 violations, slack ≥ 0 | not built | | logic | | not built |
| gm1_drain_stability (project row) | ≥ 45° | 60.2°, ss_cold | 60.2 to 64.7° | schematic | sign-off run | met |
| retiming_margin (project row) | ≥ 0 ns | 0.29 ns, ss_cold | 0.29 to 0.63 ns | schematic | sign-off run | met |
| dac_delay (project row) | ≤ 3.1 ns | 2.21 ns, ss_cold | 1.39 to 2.21 ns | schematic | sign-off run | met |

The planted fault `cmfb1_reversed_sense` (the CMFB1 mirror fed by the reference device instead of the sense
pair) is caught by cmfb1_stability, which reads 0° at every corner under it.

![Spectrum of the dsm_tone bitstream](doc/spectrum.png)

The spectrum above is the bitstream of `dsm_tone` in the sign-off run (schematic, tt, range A, −6 dBFS at
25 kHz, 2048 bits after 128 skipped, Hann window), drawn by `python3 -m measure.plot`; `make tone` draws
the same plot of a fresh run into `build/spectrum.png`.

The whole transistor modulator takes 1.50 s of CPU time per clock cycle on this machine (a 133-cycle
run at tt took 200 s on one core), so dsm_tone, at 2176 cycles, takes about 55 minutes, and its `minutes`
is set to 110; in the sign-off run it took 51 minutes, each dsm_dc point 6 to 7 minutes, and all the
benches together 62 minutes on eight cores.

### Crossings

`make crossings` was run in part, at the three crossings that the sign-off corners leave out and that bound
headroom (schematic, `signoff sim crossings/crossings.toml`, each block's shortest bench and `dsm_swing`, on
2026-12-24 with the circuits of this revision). The other crossings of `make crossings` were not run.
Figures in bold miss their row.

| crossing | gm_ratio | cmfb1, cmfb2 margin | bias margin, start-up | retiming margin, DAC delay | v1 and v2 largest swing, differential | gm2 load headroom, tail |
|---|---|---|---|---|---|---|
| ss, −40 C, 1.08 V, bcs passives | 1.961 | 72.2°, 77.2° | 56.0°, **20.05 µs** | 0.29 ns, 2.21 ns | 180 mV, 456 mV | 169 mV, 217 mV |
| ff, 85 C, 1.08 V, bcs passives | **1.769** | 76.3°, 79.6° | **no unity crossing**, **25.5 µs** | 0.78 ns, 1.83 ns | 95 mV, 243 mV | 279 mV, 345 mV |
| ff, 85 C, 1.32 V, wcs passives | 2.006 | 74.5°, 69.1° | 69.0°, **21.3 µs** | 0.63 ns, 1.39 ns | 86 mV, 201 mV | 572 mV, 317 mV |

The swings come from `dsm_swing`, the whole modulator with a −6 dBFS tone at 100 kHz for 320 cycles; it
prints figures and judges none. At ff, 85 C and 1.08 V the range-A load bias VBLA settles at 0.09 V, near
the lower rail of its amplifier, where the loop loses its gain: the range ratio misses, the bias loop's gain
stays below one, so its margin can't be measured, and start-up is slow. Start-up also misses by 0.05 µs and
1.3 µs at the other two crossings. Each miss stands in `signoff/pending` under a key starting `crossing_`
until it is mended.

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
| `make setup tone` | installs the Python packages, then runs the whole modulator at tt in range A with a −6 dBFS tone, prints SQNDR and the bitstream mean, and writes `build/spectrum.png` |
| `bash .ci/run` | installs the Python packages, then runs the README's test command, `make test`: the measurement tests and `signoff run` on every configuration in `signoff/` |

`make bench BENCH=gm1_thd CORNER=ss_cold` runs one bench at one corner while designing, and
`make crossings` runs each block's shortest bench at the process, supply, temperature and passive
crossings that the sign-off corners do not reach.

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
| C1, differential (two anti-parallel 3 pF MIM halves) | 6 pF | 6 pF |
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
| gm1 | NMOS input pair with triode degeneration gated by the inputs, a second input-gated triode pair, class-AB triode PMOS loads split into a VBLA half and a VBL half, cascode mirror copies of 2.5 load widths, cascoded feed-forward sinks and a gates-only CMFB1 trim amplifier | 102 µA (A), 156 µA (B) |
| gm2 | long-channel NMOS pair degenerated by an rppd resistor, PMOS current-source loads, a weak cross-coupled pair for gain, CMFB2 with its dominant pole on the amplifier's own output | 24 µA |
| comparator | StrongARM latch, NAND SR latch, retiming latch transparent while CKR is high, DAC drivers that cross high, BS buffer | 5 µA with clkgen |
| dac | cascoded PMOS sources and regulated-cascode NMOS sinks, steered by DP and DN, for ID1 and ID2 | 24 µA |
| bias | constant-gm reference with start-up, VCM1 and VCM2 from narrow NMOS diodes, the range-A replica of gm1 on VREFP and VREFN that makes IFS, the VBD low-pass near 50 kHz, the VBLA loop and the RANGE multiplexer | about 90 µA |
| clkgen | CLK buffer and the inverter chain that delays CKR | with the comparator |

The first transconductor follows the class-AB linearised cell of "Low-Voltage, Low-Power CMOS Operation
Transconductance Amplifier with Rail-to-Rail Differential Input Range" (T.-K. Nguyen and S.-G. Lee, ISCAS
2006), Section II.B. Its output copies conduct in proportion to the triode loads, so Gm1 is the input
stage's transconductance times the ratio of copy width to active load width. RANGE acts on the load gate
bias only: in range A both halves of each load sit on VBLA, and in range B the multiplexer takes VBL to
VDDA, which turns one half off and doubles Gm1 while the DAC current stays put. The range ratio is
therefore set by device geometry.

The DAC current follows the transconductor over corners through a replica of gm1 in the bias block, held at
range A between VREFP and VREFN, with its outputs held near VCM1. Two of gm1's ten copy fingers give an
output difference of 4/9 of IFS, which flows into a diode of 4/9 of the DAC's unit width.

### Changes from the starting values

| item | starting value | this design | reason |
|---|---|---|---|
| range B | VBL raised so that a replica sets the load conductance to half | VBL taken to VDDA, turning one load half off | shifting the whole load's overdrive gave −30 to −45 dB THD in range B, because the loads and the copies no longer share one triode curve |
| DAC unit | w = 2 µm, l = 4 µm at 7.5 µA | w = 4 µm, l = 4 µm at 7.5 µA | the smaller unit needed 0.27 to 0.34 V and left no room for a cascode at ss_cold |
| ID2 | 2.9 µA | 3.0 µA | absorbs the retiming delay |
| supply-rejection bench | DAC1 with both switches on | DAC1 at each code in turn | both switches on join OUTP and OUTN through the switch pair |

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
| gm1_thd | full-scale 33 kHz sine through 1 kOhm per side, outputs held at VCM1, THD of the circulating output current over four periods, both ranges |
| gm1_ratio | DC sweeps over each range's full scale, ratio of least-squares slopes |
| cmfb1_loop, cmfb2_loop | common-mode loop gain from two injections (a step on the reference and a common-mode current into the outputs), because the sense gates and the load drains share one pin; next-stage loads and the MIM plate estimate in place |
| bias_loop | every feedback loop of the bias cell opened in turn at a device gate of a copy made from the netlist under test, with a large inductor and capacitor; the constant-gm core's positive-feedback gain is printed beside the margins |
| startup | supply ramp 0 to vdd in 10 µs, time from 9 µs until every bias current and reference is within 1% of its final value, both ranges |
| comparator | decision time at ±1 mV, retiming margin, DAC switching delay and BS delay |
| psrr | AC from the supply and from the input with the first integrator closed by CMFB1, loaded by gm2 and DAC1, and a bench-only DC servo through a 1e9 s low-pass that balances DAC1; least ratio from 1 Hz to 10 MHz over both ranges and both DAC codes, 20 mismatch samples |
| offset | DC servo balancing DAC1 at each code; the mean of the two is the input-referred offset |
| dsm_dc | whole modulator, DC input at ±half scale, mean of 256 bits after 64 cycles, both ranges |
| dsm_tone | whole modulator, −6 dBFS tone at 25 kHz, Hann window on 2048 bits after 128 cycles, bins 1 to 8 with the DC bin excluded |
| dsm_power | supply power averaged over 128 cycles, the larger of the two ranges |

The gm1 block benches drive VBN, VBP, VBL, VBLA and VCM1 from bench stand-ins (diode units on bench currents
and fixed voltages), not from the bias block; every other bench uses the bias block.

## Not built yet

The real-number model, the sinc3 decimator, the layout of gm1 with CMFB1 and its configuration of kind
analog, and the planted faults that need them are not built yet. Each stands in `signoff/pending`, and
the rows that depend on them are printed as not met. The THD and supply-rejection rows are bound on the
extracted layout; until gm1 is drawn they are judged on the schematic, and the table says so.

