dsm: second-order continuous-time delta-sigma modulator
=======================================================

``dsm`` is a hard IP on IHP SG13G2 (sg13_lv devices) that digitises monitor voltages in an optical-module
controller. A differential input around 0.70 V is converted into a one-bit stream at 25.6 MHz, with an
oversampling ratio of 128 for a 100 kHz band, from one supply of 1.08 to 1.32 V over −40 to 85 C. The
loop is a cascade of two gm-C integrators with NRZ current feedback into both. The first transconductor
is a linearised class-AB cell whose load gate bias selects a full scale of 0.6 Vpp or 0.3 Vpp
differential, and the DAC current follows it over corners through a replica in the bias block. The
synthesisable sinc3 decimator ``sinc3`` turns the bitstream into 22-bit words at 200 kS/s.

Block diagram
-------------

::

                VREFP VREFN RANGE
                     |   |    |
                  +--v---v----v--+   VBL VBLA VBN VBP VCM1 VCM2 VBD VBDC
                  |     bias     |-----------------------------------------+
                  +--------------+                                         |
     INP  +--------+  i1  +----+ v1 +--------+  i2  +----+ v2 +------------+    BS   +-------+
     ---->|  gm1   |----->| C1 |--->|  gm2   |----->| C2 |--->| comparator |--+----->| sinc3 |--> DATA[21:0]
     INN  | +cmfb1 |  ^   +----+    | +cmfb2 |  ^   +----+    | SR + retime|  |      |  /128 |--> VALID
     ---->+--------+  |             +--------+  |             +------------+  |      +-------+
                      +------ dac: ID1 ---------+------ ID2 <------------------+
     CLK ---> clkgen ---> CK, CKR (comparator, retiming latch)

The comparator samples v2 on the rising edge of CLK. Two mirrored retiming latches on a delayed copy of the
clock then switch both DACs and BS at a fixed delay after the edge, so the feedback timing does not follow
the latch's regeneration time. Each DAC switch's driver starts from its own latch through the same stages,
so the DACs switch at the same instant for either direction of change.

Ports
-----

.. list-table:: Modulator
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDDA, VSSA
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog input
     - differential input around 0.70 V; full scale ±0.30 V (range A) or ±0.15 V (range B) peak
   * - VREFP, VREFN
     - analog input
     - full-scale reference, 0.85 V and 0.55 V; gates only
   * - RANGE
     - digital input
     - static CMOS level; 0 selects range A, 1 selects range B
   * - CLK
     - digital input
     - 25.6 MHz, duty cycle 40 to 60%
   * - BS
     - digital output
     - bitstream; 1 is the positive level; settles within 5 ns of the rising edge of CLK

.. list-table:: Decimator ``sinc3``
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``clk``
     - input
     - 1
     - the modulator's CLK; each rising edge samples ``bs``
   * - ``reset``
     - input
     - 1
     - synchronous reset, active high
   * - ``bs``
     - input
     - 1
     - the modulator's BS
   * - ``data``
     - output
     - 22
     - word in two's complement, held for 128 clock cycles
   * - ``valid``
     - output
     - 1
     - high for one clock cycle with each new word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply VDDA
     - 1.08 to 1.32 V
   * - temperature
     - −40 to 85 C
   * - clock CLK
     - 25.6 MHz, duty cycle 40 to 60%, edges of 0.5 ns from 50 Ω in every bench
   * - input common mode
     - 0.70 V
   * - input source impedance in every bench
     - 1 kΩ per side with 1 pF to ground
   * - reference
     - VREFP 0.85 V, VREFN 0.55 V, each through 1 kΩ in every bench
   * - BS load
     - 50 fF in every whole-modulator bench

Function
--------

The bitstream's mean over many cycles, as ±1, equals the differential input divided by the full scale.
Full scale is ID1/Gm1, and both follow the bias block's replica of gm1, so it holds without trim at the
sign-off corners and at the crossings of supply and temperature. At plus and minus half scale the mean is
within 3.13% FS of the input at the sign-off corners (sign-off run at commit d5b134d), and within 2.34% FS
in both ranges at the six crossings of supply and temperature of ``make crossings``, and at fast NMOS with
slow PMOS, 1.08 V and 85 C (``dsm_dc`` at each, extracted gm1, run at commit c777c4e outside CI, before gm1's cascodes were changed). At 1.2 V
and 27 C some points did not run through (Limits).

.. list-table::
   :header-rows: 1

   * - quantity
     - range A
     - range B
   * - full scale, peak differential
     - 0.30 V
     - 0.15 V
   * - Gm1 (circulating current per volt)
     - 25 µS
     - 50 µS
   * - ID1, ID2
     - 7.5 µA, 3.0 µA
     - 7.5 µA, 3.0 µA
   * - C1, C2 (differential, MIM; C1 is two anti-parallel 2.75 pF halves and a 1 pF common-mode MIM
       from each node to VSSA, which add 0.5 pF)
     - 6 pF, 1 pF
     - 6 pF, 1 pF
   * - Gm2
     - 40 µS
     - 40 µS
   * - integrator common modes VCM1, VCM2
     - 0.60 V, 0.65 V
     - 0.60 V, 0.65 V

The loop filter is the NRZ equivalent of NTF = (1 − z⁻¹)². ID2 is 0.4 × ID1, so the second DAC absorbs
the retiming delay of about 1.7 ns.

Performance
-----------

Every figure below comes from the sign-off run of CI at commit ea4ad36 (README), unless its row names another run, at the three sign-off corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, −40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives).
The source column says what was simulated. "Extracted gm1" means gm1's drawn layout, extracted, with the
other blocks as schematics, which carry junction areas and estimated wire loads. "Model" means the
real-number model with its parameters from block simulations at the same corner, which themselves hold
the extracted gm1.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 12 25

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - source and condition
   * - SNDR in 100 kHz, −6 dBFS, range A
     - 61.5 dB
     - 61.3 dB
     - 61.7 dB
     - ≥ 60 dB (64 dB stretch)
     - model with 7th-order fits, 16,384 bits after 512, Hann window, tone at 20.3 kHz, noise from
       ``.noise`` (an estimate); noise counted from 1.56 kHz (the record's first bin) to 100 kHz; flicker
       noise below 1.56 kHz is not included
   * - SNDR in 100 kHz, −6 dBFS, range B
     - 58.8 dB
     - not run
     - not run
     - none
     - model, as above; ``model_curves`` at tt (``make model`` at commit 4baf751); ``model_sndr`` extracts
       range A only
   * - in-band SQNDR, −6 dBFS, range A
     - 69.74 dB
     - 
     - 
     - ≥ 60 dB at tt
     - extracted gm1, whole modulator on transistors, 2048 bits after 128 at 25 kHz, noise-free
   * - HD2, HD3 of that tone
     - −70.9, −73.7 dBc
     - 
     - 
     - none
     - as above
   * - noise-free model against transistors, SQNDR on that tone
     - 3.35 dB in CI at commit 262e60c (model 72.70 dB, HD3 −74.6 dBc; transistors HD3 −69.7 dBc), above the project row's 3 dB (open); 2.55 dB before VCM1's change
     - 
     - 
     - ≤ 3 dB at tt
     - model with parameters extracted at tt, same input, record and measurement
   * - bitstream mean error at ±half scale
     - 1.56%
     - 2.34%
     - 0.78%
     - ≤ 4% FS
     - extracted gm1, whole modulator, both ranges, 256 bits after 64 cycles, worst of four points
   * - model against transistors, bitstream mean at ±half scale
     - 0.78%
     - 0.78%
     - 0.78%
     - ≤ 2% FS
     - model and extracted gm1 over the same 256 bits, range A
   * - gm1 THD at full scale, 33 kHz, range A
     - −62.3 dB
     - −60.1 dB
     - −63.9 dB
     - ≤ −54 dB
     - extracted gm1, outputs held at 0.60 V
   * - gm1 THD at full scale, 33 kHz, range B
     - −73.4 dB
     - −71.0 dB
     - −74.8 dB
     - ≤ −54 dB
     - extracted gm1, outputs held at 0.60 V
   * - gm1 THD at full scale over 20 mismatch samples, range A / range B
     - −62.1 / −71.6 dB
     - −59.7 / −63.3 dB
     - 
     - ≤ −54 dB
     - extracted gm1, worst sample; at ss_cold from ``gm1_thd --samples 20`` while designing at commit
       d5b134d, before the cascodes were changed, which no row gates (not run again)
   * - range B to range A Gm1 ratio
     - 1.976
     - 1.973
     - 1.977
     - 1.9 to 2.1
     - extracted gm1, DC sweeps over full scale, outputs held at 0.60 V
   * - front-end supply rejection, DC to 10 MHz
     - 48.8 dB
     - 43.9 dB
     - 49.5 dB
     - ≥ 45 dB
     - extracted gm1, at the first integrator's differential output (v1), referred to the input; worst of
       20 mismatch samples at the NRZ average, both ranges, the DAC switches' gates and RANGE driven by
       inverters on VDDA; not met at ss_cold in range A (range B 45.8 dB); crossings in Supply
   * - held-code difference within 400 kHz of fs/2, referred to the input
     - 21.8 dB
     - 20.3 dB
     - 19.8 dB
     - none
     - extracted gm1, range A, worst of 20 mismatch samples
   * - supply power, range A / range B
     - 352 / 422 µW
     - 
     - 
     - ≤ 500 µW at tt
     - extracted gm1, whole modulator, 128 cycles
   * - bias start-up, supply ramp of 10 µs
     - 9.64 µs
     - 11.51 µs
     - 10.47 µs
     - ≤ 20 µs
     - extracted gm1, from 90% of the supply until every bias is within 1%
   * - input offset before trim, mean ±3σ
     - −15.7 / +15.1 mV
     - 
     - 
     - ±6 mV (stretch)
     - extracted gm1, 20 mismatch samples at tt; not met
   * - phase margin, CMFB1 / CMFB2 / bias loops
     - 
     - 77.6° / 70.4° / 52.1°
     - 
     - ≥ 45°
     - at ss_cold, the least corner of CMFB2 and the bias loops; CMFB1's least is 77.5° at tt
   * - phase margin, gm1's drain loop
     - 
     - 
     - 48.7°
     - ≥ 45°
     - extracted gm1, least over corners (ff_hot)
   * - DAC switching after the rising edge of CLK
     - 
     - 2.19 ns
     - 
     - ≤ 3.1 ns
     - schematic, worst corner
   * - retiming margin after the slowest 1 mV decision
     - 
     - 0.28 ns
     - 
     - ≥ 0 ns
     - schematic, worst corner

An empty cell means that the figure is printed only at its worst corner or only at tt in the sign-off
run. The spec table of the run (``build/signoff/dsm/spec/table.md``) holds every corner.

Curves
------

.. image:: spectrum.png
   :alt: bitstream spectrum of the whole modulator at −6 dBFS

The spectrum is the bitstream of ``dsm_tone`` in the sign-off run, drawn as ``make tone`` draws it: the whole modulator on transistors
with the extracted gm1, tt, range A, −6 dBFS at 25 kHz, 2048 bits after 128 with a Hann window.
Transistors are silent in an ngspice transient, so it holds quantisation noise and distortion only.

.. image:: model_tone.png
   :alt: spectra of the transistors and of the noise-free model on the same tone

The same run's bitstream beside the noise-free model's on the same input, with the parameters extracted
at tt, both measured alike (``make tone``; CI at commit ea4ad36). The transistors read 69.74 dB SQNDR,
HD2 −70.9 dBc and HD3 −73.7 dBc, and the model 72.29 dB, −94.3 dBc and −74.9 dBc. A 2048-bit record holds the band's noise in
five bins, so either SQNDR moves by a dB or two with any small change of the loop. Before integrator 1's
common-mode MIMs (CI at commits 4baf751 and 6c83cdb) the transistors read 70.92 dB with HD2 at −95.4 dBc
and HD3 at −71.4 dBc; the HD2 bin now stands above the neighbouring in-band bins (picture above), and
the cause of its rise was not traced. Before gm1's loads and
followers were changed for range B's headroom (commit 64e2ca9) the transistors read 72.18 dB with HD3 at
−76.0 dBc and the model 71.15 dB with HD3 at −72.6 dBc; the third harmonic moved by 4 to 5 dB in opposite
directions in the two, which was not traced further. With the DAC drivers of the revision before (Design failures, Second
harmonic of −66 dBc from the DAC drivers) the transistors read 65.98 dB and −66.4 dBc of HD2, and the
model with that circuit's step times 64.4 dB and −67.2 dBc.

.. image:: sndr_level.png
   :alt: SNDR against input level, model, both ranges

SNDR against input level is from the model with the parameters that ``model_curves`` extracted at tt
(``make model`` at commit 4baf751, extracted gm1). It peaks at 62.0 dB at −5 dBFS in range A and at
61.6 dB at −1 dBFS in range B, and reads 55.1 and 57.7 dB at 0 dBFS, where the loop overloads. The
estimated noise sets the peak. The dynamic range was about 72 dB in range A at commit 90add41 and was not
read from this run.

.. image:: model_spectrum.png
   :alt: spectrum of the model's bitstream, 65,536 bits

The model's spectrum (``make sweeps``, run while designing at commit bfc1cd1, before gm1's input stage was
redesigned and the model's fits became 7th order, and not run again) covers 65,536 bits at tt,
range A, −6 dBFS, with a Blackman-Harris window, and holds the noise estimate. SNDR reads 63.6 dB, lower
than the 64.8 dB that ``model_sndr`` read in that run because the longer record reaches down to 0.8 kHz, where the estimated
flicker noise of the full-scale current is larger.

.. image:: gm1_thd.png
   :alt: gm1 THD against amplitude at three corners and against the bias unit current

gm1's THD is from ``gm1_thd`` with the extracted gm1 (``make thd-png``, run while designing at commit
d5b134d). On the left it is drawn against amplitude at the three corners: THD falls by about 12 dB for
each halving of the amplitude in both ranges, the slope of a third-order term, and reads −60.3 to −64.1 dB
at full scale in range A and −71.0 to −75.0 dB in range B. On the right it is drawn at full scale against
current added to the 2 µA bias unit, which moves every current that the bias cell sets. Over 1 to 4 µA
range A reads −61.9 to −66.0 dB at tt and −63.8 to −65.9 dB at ff, −40 C, 1.32 V, and range B stays
within 0.6 dB at both.

The input pair follows the inputs, and the input-gated pair carries the signal current from the pair's
sources into poly resistors of about 39 kΩ. The input-gated pair's gm is about ten times 1/R, so Gm1 is
set by the resistors and the linearity by that degeneration depth, not by a balance of two errors.

.. image:: psrr.png
   :alt: supply rejection against frequency, worst sample at each corner

The curve is the worst of the 20 mismatch samples at each corner in the ``psrr`` bench (the sign-off's
samples, run by ``signoff sim`` at commit cd0cd3e), which holds the front end at the NRZ average: each DAC sink's two halves are
steered to opposite sides, and the switches' gates and RANGE are driven by inverters on VDDA, as the
comparator and the user's logic drive them, so that an on-gate carries the supply's ripple.
The row ends at 10 MHz (the dotted line), and the curves run on to 20 MHz, where the worst sample is taken
by its least figure up to 10 MHz.
The worst samples read 48.8 dB at tt and 49.5 dB at ff_hot, both in range B at 10 MHz. At ss_cold the
worst reads 43.9 dB at 10 MHz in range A, and range B's worst there 45.8 dB. Integrator 1's 1 pF
common-mode MIMs hold down the swing of its common mode that VDDA drives above CMFB1's crossover, which the
mismatch of CMFB1's trim sinks turns into a difference; they raise the part that comes through DAC1's
switches, which rises with frequency to 10 MHz and sets the worst sample at ss_cold. An analysis made at
commit 58d2ed9, before gm1's cascodes and drain MIMs were changed (worst 41.0 dB then), and not made again:
at ss_cold and 1.08 V the DAC1 sink's
cascode has 74 to 99 mV of VDS (0.24 to 0.26 V at tt), so each on-switch's gate, which follows VDDA, moves
the sink's common source and drives 1.2 to 1.7 µA/V into its integrator node at 10 MHz; the sink's booster
takes it back only below about 100 kHz, and the two halves, on opposite nodes, differ by 16 to 21% with
mismatch.

.. image:: gm1_layout.png
   :alt: layout of gm1 with CMFB1

gm1 with CMFB1 is 147.6 by 182.4 µm, drawn from the kit's PCells by ``layout/gm1.py`` about one centre
line, with its matched devices interdigitated, the drain followers in isolated p-wells and the drain
capacitors' zero resistors at the two ends of a row of their own. It passes the kit's DRC
and LVS in ``signoff/gm1.toml``. The other blocks are not drawn.

Power and start-up
------------------

The modulator draws 293 µA from 1.2 V in range A and 352 µA in range B at tt (``dsm_power``, 351.7 and
421.6 µW). gm1 takes the largest share, and more in range B, because range B turns off half of each load
and raises the copies' current; the sign-off run does not split the current by block. The bias cell starts by itself. After a supply ramp of 10 µs, every bias
current and reference is within 1% of its final value 9.6 to 11.5 µs after the supply reaches 90%
(``startup``, both ranges, worst at ss_cold), and within 14.4 µs at every crossing of ``make crossings``.

Running loop
------------

The running loop was simulated outside CI (``make running``), each case as one whole-modulator transient on
transistors at tt with the extracted gm1 and the netlists of commit 7a0cdf0 (the RANGE case with the
1 ns step of commit 1e61406), in range A unless stated (runs while designing). Normal swing is the range of each integrator's differential voltage over cycles 64
to 192 at the case's own input, widened by 20% of its span on each side, and a recovery is counted from the
first decision after the event until every later 32-bit window of the bitstream averages within 0.1 of
full scale of the input and the integrator stays within its normal swing.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - case
     - result
   * - overload: +1.5 times full scale for 100 cycles, from and back to +0.5 of full scale (DC)
     - v1 reaches 689 mV and v2 1055 mV (o2p at 1.173 V, o2n at 0.097 V), both at their limits. The
       bitstream mean is back after 24 cycles, v1 within its normal swing after 35 and v2 after 33
   * - RANGE taken from 0 to VDDA at cycle 192, 0.075 V DC (a quarter of range A's full scale)
     - VBL goes from 0.470 to 1.200 V within one cycle, and with it two thirds of each drain follower turn
       off. VBLA dips 11.9 mV and is within 1 mV of its final value after 108 cycles (4.2 µs). The mean
       moves from 0.234 to 0.500 (ideal 0.25 and 0.5) and is within 0.1 of full scale from the first
       decision in range B
   * - CLK held low for 10 µs (256 edges missing), +0.5 of full scale (DC)
     - BS holds 1. At the end of the stop v1 is −725 mV and still drifts by −0.46 mV/µs, and v2 is −1119 mV
       with o2p at 0.079 V and o2n at 1.197 V, on the supply rails. After the restart the mean is back after
       17 cycles and both integrators within their normal swing after 29
   * - 10 mV peak on VDDA at 10 MHz, −6 dBFS input at 37.5 kHz
     - SQNDR 75.4 dB. The largest in-band line that is not a harmonic reads −84.4 dBFS at 50 kHz, a
       noise bin. A 10 MHz ripple aliases to 2.8 MHz around fs/2, out of band, and the held-code difference
       of the psrr bench spans 12.4 to 13.2 MHz only, so no prediction is printed for it
   * - 10 mV peak on VDDA at fs/2 − 50 kHz (12.75 MHz), −6 dBFS input at 37.5 kHz
     - SQNDR 66.9 dB, against 75.4 dB with the ripple at 10 MHz. HD3 (112.5 kHz, out of band) reads −66.7
       dBc against −73.7 dBc there, and the largest in-band line that is not a harmonic reads −77.0 dBFS
       (−70.8 dBc) at 100 kHz, the band's last bin, beside it. The psrr bench's held-code difference at
       12.75 MHz (tt, no mismatch, commit 58d2ed9) is 29.3 dB, which refers 9.98 mV of ripple to 0.34 mV at
       the input, switched by the bitstream; the simulated bits hold little at fs/2 (a mean of 0.014 at the
       line after demodulation by the alternating sequence), which predicts −102.0 dBFS at 100 kHz and at
       most −90.1 dBFS at 50 kHz. The line and the higher HD3 are therefore not the held-code mechanism,
       and were not traced further. At commit ec06fb1, before gm1's loads and followers were changed, this
       case read 72.6 dB with no line above the noise

The last two cases use a 2048-bit record after 128 cycles with the Hann window of ``dsm_tone``. The tone
and its harmonics are taken out before the window when the lines beside them are read, because the
window's main lobe would otherwise spread half of the tone's bin 3 into bin 4. No run without the ripple
was made beside them; the 8.5 dB between the two SQNDRs is more than the dB or two by which a 2048-bit
record spreads.

Decimator
---------

``sinc3`` is a cascaded integrator-comb filter with three integrators at the clock rate and three combs
of differential delay one at the word rate. Every stage is 22 bits wide and wraps modulo 2\ :sup:`22`,
which is exact because the kernel sums to 2\ :sup:`21`. With bs(m) the bit sampled on edge m, the word
written on edge n is

.. math::

   \mathrm{data}(n) = \sum_{k=0}^{381} h(k)\, \mathrm{bs}(n-3-k) - 2^{20}

where h is the convolution of three runs of 128 ones. The group delay is 193.5 clock cycles (7.56 µs).
The modulator's full scale reads ±2\ :sup:`20`, with one bit of headroom: a bitstream of all ones gives
+1 048 576, and a stream of mean m (as ±1) gives 2\ :sup:`20` m.

``reset`` is sampled on the rising edge of ``clk``, and the first edge with ``reset`` high clears every
register, so ``data`` and ``valid`` are 0 from that edge on. Counting the edges after reset is released
from 1, words are written on edges 128, 256 and so on. ``valid`` stays low for the first seven of them
and is first high after edge 1024 (40 µs), then after every 128th edge. The kernel alone settles in three
words, and the longer wait covers the analog bias, which may take up to 20 µs after the supply reaches
90%. ``data`` also changes on the seven unflagged edges.

The block is placed and routed with OpenROAD-flow-scripts on the ihp-sg13g2 platform at 25.6 MHz
(``flow/run.sh``) and timed with one corner's Liberty at a time, with a derate of 0.95 early and 1.05 late
on cell and net delays.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - words checked against an independent sum, both decimators
     - 1554, no failure
   * - unknowns on the ten state registers from the first reset edge on, both decimators
     - 0
   * - cells, fill aside (the flow's report)
     - 1654, of which 165 flip-flops
   * - die
     - 228.5 µm × 228.5 µm
   * - violations left by the detailed router
     - 0
   * - setup and hold slack, slow corner (1.08 V, 125 C)
     - 28.40 ns, 0.314 ns
   * - setup and hold slack, fast corner (1.32 V, −40 C)
     - 28.67 ns, 0.105 ns

The reset check was run once with each register's reset removed, each in a patched copy of
``rtl/sinc3.sv``, over the full bench (runs while designing at commit ec06fb1, RTL around the model with
``model/nominal.params``). Icarus takes the else branch of an unknown condition, so a register without
reset need not reach ``data`` or ``valid``, and the count covers every state register for that reason.
Every removal is caught by the count of unknowns.

.. list-table::
   :header-rows: 1

   * - reset removed from
     - words
     - failures
     - unknowns counted
     - registers seen unknown
   * - integrator1
     - 1554
     - 1554
     - 1 411 171
     - integrator1 to 3, delay1 to 3, data
   * - integrator2
     - 1554
     - 1554
     - 1 209 361
     - integrator2 and 3, delay1 to 3, data
   * - integrator3
     - 1554
     - 1554
     - 1 007 548
     - integrator3, delay1 to 3, data
   * - delay1
     - 1554
     - 0
     - 1796
     - delay1 to 3, data
   * - delay2
     - 1554
     - 0
     - 1028
     - delay2 and 3, data
   * - delay3
     - 1554
     - 0
     - 516
     - delay3, data
   * - phase
     - 0
     - 1554
     - 201 820
     - phase
   * - words
     - 0
     - 1575
     - 203 395
     - words, valid
   * - data
     - 1554
     - 7
     - 260
     - data
   * - valid
     - 1554
     - 6
     - 6
     - valid, while reset is held

The unknown words of delay1 to delay3 fall among the seven words dropped after reset, so only the count of
unknowns sees them. With phase or words unknown no word is written, and the bench fails as well because
it printed no word. The test ``tests/test_decimator_reset.py`` runs all ten removals over 1500 cycles.

The constraints give ``bs`` and ``reset`` 0.5 to 5.0 ns after the mean clock arrival at the registers and
``data`` and ``valid`` 0 to 10 ns, with 0.2 ns of setup and 0.05 ns of hold uncertainty. Both corners use
the platform's one set of extraction rules. The routed netlist has not been simulated, and its GDS has not
been run through the kit's DRC and LVS decks.

Real-number model
-----------------

``model/dsm_model.sv`` is the loop in the circuit's own coordinates, in SystemVerilog reals, integrated
by forward Euler at 64 steps a clock period. v1 and v2 are the integrators' differential voltages, and each
i is the differential current that the blocks push into that integrator's node pair, C dv/dt = i:

.. math::

   i_1 = i_{01} + \sum_{k=1}^{7} g_{1,k} u^k + c\, d_1 (1 + n) - \sum_{k=1}^{7} g_{o1,k} v_1^k

   i_2 = i_{02} + \sum_{k=1}^{7} g_{2,k} v_1^k + c\, d_2 (1 + n) - \sum_{k=1}^{7} g_{o2,k} v_2^k

u is the input plus white input noise, c = ±1 is the DAC code, and n is the relative noise of the
full-scale current, which the bitstream multiplies. The comparator compares v2 with its threshold on the
rising edge of CLK. Each DAC's code changes at its equivalent step time after the edge, the instant of an
ideal step that carries the same charge as the simulated edge, which may differ between a change to the
code of BS = 1 (rise) and to that of BS = 0 (fall). A step that holds the change takes the code's mean over
the step, so a difference of a few picoseconds keeps its charge. A difference between rise and fall gives
every transition the same charge error whatever its direction, and because the transition density falls
with the input's magnitude, it appears as a second harmonic. Neither integrator swings beyond the supply.
Noise is seeded, so a run repeats exactly. The model writes each cycle's bit at the end of the cycle, the
decision of that cycle's rising edge, which is the bit that the transistor benches read three quarters of
the way through the cycle.

The coefficients of the powers 1 to 7 carry the suffixes "", q, c, quartic, quintic, sextic and septic
(g1, g1q, g1c, g1quartic to g1septic, and likewise go1, g2 and go2). Each polynomial holds over the range it
was fitted on (u_limit, v1_limit, v2_limit). Beyond it the transfer follows its tangent at the limit,
because a 7th-order polynomial diverges quickly outside its range.

Each parameter is measured at the corner by the bench that uses it, on the cells that signoff hands over
(``model/extract.py``):

.. list-table::
   :header-rows: 1

   * - parameter
     - simulation
   * - g1 to g1septic, i01; d1
     - DC sweep of the input over 1.1 times the range's full scale with v1 held at zero by a source between
       the nodes, at both DAC codes; the mean of the two is gm1's transfer, fitted over full scale, and half
       the difference is d1
   * - go1 to go1septic; g2 to g2septic, i02
     - DC sweep of v1 over ±0.3 V in 5 mV steps, fitted over ±0.15 V: the first integrator's current gives
       its output conductance, and the second integrator's current gives gm2's transfer
   * - go2 to go2septic; d2
     - DC sweep of v2 over ±0.3 V in 5 mV steps, fitted over ±0.25 V; d2 from the input sweep at both codes
   * - C1, C2
     - AC admittance of each node pair at 1 MHz, with the MIM capacitors, plate and wire estimates and the
       blocks' own capacitance
   * - noise_density; chain_white, chain_flicker
     - ``.noise`` from 1 to 100 kHz at one DAC code, every device's contribution summed in two groups (see
       below); the chain's white part from a second run between 1 and 2 MHz
   * - vth, cmp_sign
     - the comparator with the clock buffer, one decision from rest at a DC input, bisected 14 times between
       ±2 mV: the threshold to 0.24 µV (printed as ``comparator_offset_resolution_uv``) and the polarity of BS
   * - code_bs1; delay_rise, delay_fall, delay2_rise, delay2_fall
     - transient of the comparator, the clock buffer, the bias cell and both DACs over 10 decisions of 0.5
       and 20 mV, with the integrator nodes held at their common modes: the DAC code that BS = 1 sets, and
       each DAC's equivalent step time after the clock edge for a change of each direction, solved from the
       charge of each cycle. The spread between decisions of 0.5 and 20 mV is printed as
       ``dac_delay_spread_ps``

In the sign-off run the threshold reads −1.10 µV at tt and −0.12 µV at ss_cold and ff_hot, each to
0.24 µV, and DAC1's step time reads 1.732, 2.324 and 1.491 ns at tt, ss_cold and ff_hot, with rise and
fall within 0.3 ps of each other and decisions of 0.5 and 20 mV within 1.7 ps.

Every transfer is a least-squares 7th-order polynomial, and the extraction fails when a fit misses the
swept points by more than −80 dB of the first integrator's full-scale current (ID1, for gm1 and go1) or
−60 dB of the second's (ID2, for gm2 and go2). A current error in the second integrator reaches the input
divided by the first integrator's gain, which is more than 20 dB at the third harmonic of an in-band tone. The miss is taken in two ways: as the rms residual over the fitted range, and at 0.1, 0.25, 0.5,
0.75 and 1.0 of that range as the harmonics of a sine through the polynomial less those through a cubic
spline of the swept points, against the fundamental that a full-scale current would give at that level.
The first bound is 20 dB under the 60 dB SNDR that the model must show at −6 dBFS, so a fit that passes
moves that SNDR by less than 1 dB. ``model_sndr`` prints each fit's residual, its largest miss and gm1's HD3 at
−6 dBFS from the swept points and from the polynomial. At −6 dBFS v1 swings up to about 0.14 V and v2 up to
about 0.30 V in the model. The fitted ranges stop short of the knees where the output stages leave
saturation at ss_cold, which no 7th-order polynomial follows within the bound.

The noise figures are estimates from ``.noise``, because ngspice has no periodic noise analysis. The
devices of the bias cell, the reference resistors and DAC1's sink move the full-scale current, so the
model multiplies ID1 and ID2 by their noise: the white part, and the flicker part from a bank of nine
first-order processes a half decade apart from 100 Hz to 1 MHz. gm1, DAC1's PMOS sources and the source
resistance are added at the input as white noise of equal power in the band. At tt the input noise reads
76.1 µV and the chain's 108.1 µV in 1 to 100 kHz, input-referred (sign-off run; 74.4 and 112.6 µV at
ss_cold, 84.3 and 111.0 µV at ss, 1.08 V, 85 C in ``make crossings``). The same ``.noise`` run with DAC1 simply
held at one code reads 115 µV at the input, which would put the chain's flicker noise in the band at full
strength.

The command benches that use the model are these. ``model_sndr`` extracts range A and prints the SNDR at
−6 dBFS. ``model_curves`` (``make model``, in no row) extracts both ranges and sweeps the input level.
``model_agree`` runs the whole modulator on transistors and the model at the same DC input and compares
their bitstream means over the same 256 cycles after 64. ``dsm_tone`` extracts range A's parameters while
the transistors run its tone, then runs the model with its noise set to zero on the same input, and
measures both bitstreams in the same way: SQNDR, HD2 and HD3 of each, and the difference of the two
SQNDRs, which the project row ``model_tone_gap`` bounds at 3 dB at tt (3.35 dB since VCM1's change, open). The decimator's testbench runs the model with
``model/nominal.params``, the design values typed in by hand. A run of 16,896 cycles took 17 s of CPU in
Icarus Verilog on a loaded machine.

Integration
-----------

Clocking
   CLK must be a 25.6 MHz clock with a duty cycle of 40 to 60%. The comparator decides on the rising edge,
   and BS and the DACs change about 1.4 to 2.3 ns later, so the decimator samples BS on the next rising
   edge. While CLK is held low the DACs hold the last code and both integrators run to their limits. After
   a stop of 10 µs the loop converts again within 29 cycles at tt (Running loop). The decimator runs on the same clock and needs no constraint across the interface beyond the
   5 ns input budget given above.

Input
   INP and INN must sit at 0.70 V common mode. The benches drive them through 1 kΩ with 1 pF per side,
   and the input pair takes only gate current. Above full scale the loop overloads: SNDR falls from its
   peak at −3 dBFS to about 50 dB at 0 dBFS. After 100 cycles at 1.5 times full scale the loop converts
   again within 35 cycles at tt (Running loop).

Reference
   VREFP and VREFN set the full scale through the bias block's replica of gm1 and drive gates only. Their
   difference of 0.30 V sets range A's full scale, and their noise moves the full-scale current.

Range
   RANGE is a static CMOS level referred to VDDA. It may change while the modulator runs: at tt VBLA is
   within 1 mV of its final value 4.2 µs after the change, and the bitstream mean follows from the next
   decision (Running loop).

Start-up
   The bias needs up to 11.5 µs after a 10 µs supply ramp at the sign-off corners, and up to 14.4 µs at
   the crossings. The decimator's ``valid`` rises 1024 cycles after
   reset, so a reset released when the supply is good gives a first word after the bias has settled.

Supply
   The front end's supply rejection is 48.8 dB or more from DC to 10 MHz at tt and ff_hot for every
   mismatch sample (20 at each corner), and falls to 43.9 dB at 10 MHz at ss_cold (45.8 dB in range B).
   At the crossings (``make crossings``' ``psrr`` entries, 20 samples each, commit cd0cd3e) the worst
   samples read 47.19 dB at tt, 1.08 V, 48.25 dB at tt, 1.32 V, 48.95 dB at ff, 1.08 V, 48.54 dB at ff,
   1.32 V and 46.96 dB at ss, 1.32 V, all at −40 C, and 46.90, 47.83 and 49.52 dB at ss, tt and ff at
   1.08 V and 85 C; at tt and ss, 1.32 V, −40 C one sample each gave no figure (Limits). Not run after
   integrator 1's common-mode MIMs: ss at 1.08 V and −40 C with bcs passives (41.2 dB at commit 58d2ed9)
   and the 85 C crossings at 1.32 V. Supply noise above 1 MHz must be filtered before VDDA at the low
   supply and cold, where ss_cold misses; at the crossings the worst samples that gave a figure leave 1.9
   to 4.5 dB over the specification's 45 dB (46.90 to 49.52 dB).

Limits
------

The front end's supply rejection misses the specification's 45 dB at ss_cold in range A, at 43.9 dB at its
worst mismatch sample (45.8 dB in range B), with the DAC1 sink's cascode under 0.1 V of VDS at 1.08 V and
cold as the analysed cause (open). At the −40 C crossings with 1.32 V, tt and ss, one mismatch sample each
gave no figure: the bench's range-B operating point fell back to ngspice's transient search (open; every
sample that gave a figure there reads 46.96 dB or more). At the crossings of ``make crossings`` (commit
4baf751) gm1's THD reads −59.6 dB or better in range A and −70.3 dB or better in range B, and the range
ratio 1.952 to 1.979; over 20 mismatch samples one sample at fast NMOS with slow PMOS, 1.2 V, reads
−48.5 dB in range B (open, Design failures), where no row holds the samples. The model's SNDR at ss, tt
and ff, 1.08 V, 85 C reads 60.7, 61.4 and 62.0 dB. At fast NMOS with slow PMOS, 1.08 V and 85 C, which no
crossing runs, gm1's range-B THD missed at −50.3 dB on the schematic before the cascodes were changed (not
run again): the drain followers' level shift is
an NMOS VGS, which shrinks with the input pair's threshold just where the pair needs more room, while the
slow load cascodes take more of the supply. The full scale holds there (bitstream mean at plus and minus
half scale within 1.56% FS in range B with typical, wcs and bcs passives, 0% in range A; ``dsm_dc`` at
commit c777c4e, before gm1's cascodes were changed). At the four crossings at 1.2 V and 27 C four of 16 ``dsm_dc`` points stopped on ngspice's
timestep too small and gave no figure (tt with wcs passives in range B at both signs, fs in range B and tt
with bcs passives in range A at plus half scale, at commit c777c4e); the stops were the simulator's, not
the circuit's, and those points were not run again (Design failures, Timestep too small in the
whole-modulator runs). gm1's
input noise estimate is above its block target of 30 µV at every corner, and the input offset's ±3σ exceeds
its stretch limit of ±6 mV. Each is listed in ``signoff/pending`` or in the design failures with its
figure.
