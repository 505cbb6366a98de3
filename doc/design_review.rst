Design review
=============

The plan was read by reviewers who had no part in it and worked concrete cases through it. Each finding
below held for the plan, and the plan was changed as the fix column says. No limit of the specification was
eased. The last column names the test or run in this project that covers the finding, or the row of
``signoff/pending`` that waits for the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - blocker
     - A whole-modulator run from power-up averages cycles 64 to 320 while the supply ramp and bias start-up
       are still going, and a bias 22% short moves the half-scale mean by about 11% of full scale.
     - Whole-modulator runs start from the DC operating point with every source at its value and the
       latches set by ``.ic``. A run fails when the mean of a bias node over the last 16 cycles of its window
       differs from its mean over the first 16 by more than 0.3 mV, which bounds the bias current error to
       1% for any device with gm/Id up to 33 per volt. Start-up belongs to the startup bench alone.
     - ``dsm_dc``, ``dsm_tone`` and ``dsm_power`` posts (``measure dcmean``, ``sqndr`` and ``steady``
       fail on a moving bias); ``bias_startup``; ``model_agree`` applies the same test to its transistor
       run before it compares the means
   * - DR-2
     - blocker
     - At ss_cold with C1 = 3 pF the first integrator swings ±0.125 V per side, and no VCM1 leaves room
       for both gm1's output branch and gm2's tail.
     - C1 = 6 pF, Gm2 = 40 µS, VCM1 = 0.60 V, long-channel gm2 input pair with VGS at most 0.40 V.
     - ``dsm_swing``, run by ``make crossings``, prints both integrators' largest swings, gm2's load headroom
       and its tail voltage with a −6 dBFS tone; ``dc_mean_error`` at ss_cold
   * - DR-3
     - blocker
     - A rectangular window on 2048 bits reads 42 to 50 dB on an ideal loop with 1 to 3% input offset.
     - Hann window on exactly 2048 bits after 128 settling cycles, tone in bin 2, DC bin excluded.
     - ``tests/test_spectrum.py``: an ideal second-order bitstream with 2% offset gives more than 70 dB with
       the Hann window and less than 55 dB with a rectangular one
   * - DR-4
     - major
     - The mean-error budget left out integrator leakage and the doubled offset in range B, and summed to
       4.8% in range B.
     - Design targets of 2% for IFS, 1% for the Gm ratio, 0.4 mV systematic offset and 40 dB of first
       integrator gain at ff_hot.
     - ``dc_mean_error`` at every corner and in both ranges; ``gm_ratio``
   * - DR-5
     - major
     - C1 and C2 float and the kit's MIM model has no plate parasitics, so the CMFB loop could cross near
       320 MHz with 17 to 31 degrees of margin at ff_hot.
     - The CMFB amplifier's output node carries the dominant pole, and the schematic carries 10% of each MIM
       half as bottom-plate capacitance.
     - ``cmfb1_stability`` and ``cmfb2_stability`` at every corner with the next stage's loads
   * - DR-6
     - major
     - A PMOS bias whose capacitor returns to VSSA stops following VDDA above its loop bandwidth, and the
       supply rejection at 10 MHz falls to 18 to 38 dB.
     - Every PMOS bias and its capacitors return to VDDA, every NMOS one to VSSA.
     - ``frontend_psrr``, 20 mismatch samples at each corner, DC to 10 MHz
   * - DR-7
     - major
     - Closed by CMFB1 alone, the first integrator saturates on a 2 mV offset, so the supply rejection bench
       would measure saturated samples.
     - A bench-only DC servo through a 1e9 s low-pass nulls v1 in every sample. In this DAC both switches on
       would join the two integrator nodes, so DAC1 is held at each code in turn, with the servo balancing it,
       and the worse of the two counts.
     - ``psrr`` prints the servo voltage of every sample, range and code
   * - DR-8
     - major
     - The SR latch drove the DAC switches directly, so each DAC edge followed the regeneration time, and
       an ideal loop falls from 84 to 61 dB at τ = 100 ps.
     - A retiming latch on a delayed clock switches the DACs at a fixed delay, within 8% of Ts.
     - ``comparator`` bench: decision time at 1 mV, retiming margin and DAC delay at every corner; the
       model's delay is measured at each corner by ``model_sndr`` and ``model_agree`` (1.40 to 2.33 ns)
   * - DR-9
     - major
     - The noise budget left out the replica that makes IFS, whose white noise reaches the band at full
       strength because y² = 1.
     - The IFS mirror gate is low-passed near 50 kHz by a MOS capacitor, and the model takes its noise from
       ``.noise`` on gm1, DAC1 and the IFS chain together.
     - the filter is in the bias cell, and its settling is inside ``bias_startup``; ``model_sndr`` takes
       the noise of the IFS chain and DAC1's sink apart from the rest and lets the bitstream multiply it
       (Failures, "Noise of the model at a held DAC code")
   * - DR-10
     - major
     - dsm_tone alone could take 18 minutes at the assumed 0.5 s per cycle, and the whole run could pass
       120 minutes on two cores.
     - The CPU time per cycle is measured and recorded, ``dsm_tone`` gets twice its measured time, and
       planted faults aim at block rows only.
     - the CPU time in the README; ``minutes`` of ``dsm_tone``
   * - DR-11
     - minor
     - The THD bench holds gm1's outputs at 0.60 V and the model had no output-swing term, so compression near
       the compliance reached no row.
     - C1 = 6 pF halves the swing, and a sweep of gm1's output voltage feeds the model.
     - ``model_sndr``: the first integrator's current against v1, swept over ±0.3 V and fitted to 7th order
       over ±0.15 V, gives the model its output conductance at each corner
   * - DR-12
     - minor
     - valid rose 15 µs after reset while the bias may settle for 30 µs, so a monitor could latch a start-up
       word.
     - valid stays low until eight words (1024 cycles, 40 µs) after reset.
     - ``decimator_sim``: its checker fails a valid strobe before edge 1024 after reset or off the word
       rate
   * - DR-13
     - major
     - The THD and supply-rejection rows are bound on the extracted layout, but the plan's one configuration
       is of kind models and simulates the schematic. Unequal wiring from VDDA or VBL to OUTP and OUTN could
       take the layout 5 dB short while both rows pass on the schematic.
     - A configuration of kind analog for gm1 runs ``gm1_thd`` and ``psrr`` on its extracted netlist, with
       the other blocks as schematics, and both benches fail where that netlist is missing.
     - ``signoff/gm1.toml`` judges ``gm1_thd_extracted`` on gm1's extracted layout, with the bias cell's
       schematic inside its bench; in ``signoff/dsm.toml`` every bench that holds gm1 simulates its extracted
       netlist
   * - DR-14
     - major
     - The planned crossings left out fast and hot at low supply, and varied passives only with typical
       transistors. With ss, −40 C, 1.08 V and bcs capacitors the swings widen, and gm2's output reaches
       0.86 V, leaving its tail 0.13 V.
     - ``make crossings`` adds ff, 85 C, 1.08 V with bcs passives, ss_cold with bcs passives and ff_hot with
       wcs passives, and runs ``dsm_swing``, a short whole-modulator bench, at each crossing.
     - ``make crossings``, run at these three crossings (README, Crossings). At ss, −40 C, 1.08 V with bcs
       passives the case held in part: the largest swings were 180 mV on v1 and 456 mV on v2, and gm2 kept
       217 mV across its tail and 169 mV across its loads; a DC sweep of one load device at ss_cold, run
       outside the project's benches, gave 96% of its 0.5 V current at 169 mV.
       The crossings found start-up and range-ratio misses, listed under the pending rows ``crossing_*``

Review of the landed netlists
-----------------------------

A review of the landed netlists, made by reading them and by running the project's own decks with one change
each (schematic, no mismatch, range A unless said), found five faults, R-1 to R-5, listed in the order found.
The last column names the run or row that now covers each; the sign-off run named there is the README's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - id
     - failing case
     - fix
     - covered by
   * - R-1
     - gm1's drain compensation (XM52/XM53, and two devices in the replica) was thin-oxide NMOS capacitors
       to VSSA on nodes that hang from PMOS loads. Their gate leakage followed the supply (supply rejection
       at DC 44.3 dB in range A, 40.1 dB in range B; full scale at ff_hot moved by 2.1% and 3.7%), each drew
       about 377 µA/V of supply current at 10 MHz, and they put a pole near 1 to 2 MHz in gm1's signal path,
       25 dB under an ideal integrator at 10 MHz.
     - Each drain capacitor is a MIM of 32 by 63 µm (about 3 pF) to VDDA, the rail that its node follows;
       the replica's are MIM to VDDA at twice gm1's value. The level-shift followers sink twice the current
       (8 µA), which raised the input-to-v1 transfer at 10 MHz from 0.004 to 0.0126. A pole of a few MHz
       stays in the signal path (the load cascodes' gate capacitance at 6 µm length); that part is open and
       stands under ``frontend_psrr`` in ``signoff/pending``.
     - ``gm1_drain_stability`` (``gm1_loop``), ``bias_stability`` (``bias_loop``) and ``frontend_psrr`` in
       the sign-off run; ``gm1_thd_a`` and ``gm1_thd_b``
   * - R-2
     - ``gm1_thd``, ``gm1_ratio`` and ``cmfb1_loop`` biased gm1 from ideal stand-ins, whose VBLA differed from
       the bias cell's by up to 0.19 V; with the bias cell in place ``gm1_thd`` read −37.2 dB (A) and
       −42.7 dB (B) at ss_cold.
     - Every bench of a locked row takes its biases from the bias cell through the references' source
       impedances; ``cmfb1_loop`` is loaded by gm2, DAC1 and C2 as in the modulator. THD followed gm1's tail
       current, not VBLA: the bias cell's unit current now mixes a threshold-referenced current (0.84) with a
       constant-gm current (0.16), which holds it within 3% of 2 µA at the three corners.
     - ``gm1_thd_a``, ``gm1_thd_b``, ``gm_ratio`` and ``cmfb1_stability`` in the sign-off run, at the three
       corners; ``make crossings`` adds ``gm1_thd`` at the nine crossings
   * - R-3
     - The first integrator's common mode was held only below about 1 MHz, and DAC1 sank its current on one
       side only, so the two outputs saw different impedances at every held code (−9.2 dB of differential
       supply response at 10 MHz with DAC1 at one code).
     - Not mended. A DAC1 with a matched dummy switch pair and an idle cascode drain beside each steered
       sink was tried and taken out again (it left the offset bench's operating point off balance at one
       sample and read −20.3 dB of supply rejection at another); the common-mode injection and the CMFB1
       bandwidth are unchanged. An AC run of the ``psrr`` deck at tt without mismatch, with a current probe
       in each drain on o1p, found where the 10 MHz supply current enters: 5.4 µA/V through gm1's output
       cascode (its drain junction to the VDDA well and its overlap to gatep, which follows VDDA to 0.955),
       2.3 µA/V through DAC1's PMOS cascode, 2.6 µA/V through the CMFB1 trim sink answering it; v1's common
       mode moves 0.13 V/V and the difference 7.4 mV/V, against 11.7 mV/V from the input. With the dummy
       DAC1 the difference still read 6.5 mV/V: at a held code gm1 itself carries the whole DAC1 current
       and its two halves sit at different points. That injection is junction capacitance on the supply, not
       a bias that fails to follow it.
     - open: ``frontend_psrr`` in ``signoff/pending``, with the three attempts
   * - R-4
     - ``startup`` loaded VBLA with 75 µm² of gate and VBL with 30 µm², against gm1's 576 µm² and 96 µm².
     - The start-up bench is loaded by gm1 and gm2 themselves and by the DAC. So loaded, it read 20.2 µs at
       ff_hot, behind the VBD low-pass; its capacitor is now two thirds of its first value.
     - ``bias_startup`` in the sign-off run; ``make crossings``
   * - R-5
     - CI took 62 minutes on eight cores, ``dsm_tone`` alone 51 minutes at 1.5 s of CPU a cycle.
     - Profiled with ngspice's counters (README, Run time): nine tenths of the time went into device
       evaluation, and Magic's netlist of the drawn gm1 doubled it again. The modulator's benches simulate
       that netlist with fingers merged by multiplier, solve to reltol 1e-3 with a 2 ns step ceiling and
       currents to 1 pA, and start from the bias core's operating point: 0.61 s of CPU a cycle at tt. The transients that stopped on a
       timestep too small did so because ngspice restarts its OSDI models from a failed Newton iterate; the
       clock's edges are drawn in five pieces and the operating point goes straight to gmin stepping, and
       the stopped sign-off runs ran through; at the crossing ss_cold_bcs one step between edges still
       diverged (Design failures, Timestep too small). With the resistor-degenerated gm1 the stops came back
       at ss_cold, and at a 1.08 V supply the decks now hold the truncation error to ``trtol=1``, with
       which every ss_cold point of ``dsm_dc`` tried and the crossing ss_cold_bcs ran through (Design failures, Timestep too small at
       ss_cold).
     - the README's Run time section, with the bitstream comparison and the CI figures of the last run

Review of the landed corners, layout, model and decimator
---------------------------------------------------------

A second review of the landed circuit, layout, model and decimator, made by reading them and by short runs of
the project's own decks with one change each, found eight faults, R-6 to R-13. Each is mended and names the
row or run that covers it. One row is still open: the supply rejection misses at ss_cold in both ranges with
mismatch (R-9, R-15).

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R-6
     - blocker
     - gm1's THD came from a null between two opposite third-order terms: the compression of the triode
       degeneration and the expansion as the stacked tails left saturation at full scale (the pair's sources
       at 0.105 V, the tail current 8.9% down). With ideal tails THD read −39 dB, the null sat at one tail
       unit current, eight of nine crossings missed (−37.5 dB worst), and at ss_cold THD was worse at half
       scale (−59.4 dB) than at full scale (−64.2 dB).
     - Linearity by degeneration depth. The reference paper's ratios were swept with ideal tails at tt,
       ss_cold and ff_cold_high (Design failures, THD held by a null between two errors): at a 0.70 V input
       common mode and 1.08 V no ratio holds −54 dB at the cold corners, because Krummenacher's cancellation
       needs more overdrive on the pair than a saturated tail leaves room for. The pair (12 µm) now follows
       the inputs with its tails at two units and 54 mV of saturation margin at full scale at ss_cold, the
       input-gated pair carries the signal current into poly resistors of about 39 kΩ with a gm about ten
       times 1/R, and the triode link between the sources is gone. The bias unit is still the mixed
       threshold-referenced and constant-gm current: THD no longer depends on it (within 2.5 dB from 1 to
       4 µA in range A, ``make thd-png``), so it was not derived from devices. THD falls steadily with
       level.
     - ``gm1_thd_a``, ``gm1_thd_b``, ``gm1_thd_levels_a`` and ``gm1_thd_levels_b`` (10 to 100% of full
       scale, three corners) in the sign-off run; ``make crossings``; ``make thd-png``. Range B misses at
       the crossing ff, 85 C, 1.08 V (open, ``signoff/pending``)
   * - R-7
     - blocker
     - The sndr row passed through a cubic least-squares fit of gm1 over ±full scale, which put HD3 at
       −6 dBFS about 20 dB below the transistors' (tt −86.6 against −64.3 dB). On ``dsm_tone``'s own
       measurement at tt the noise-free model read 78.4 dB against the transistors' 63.4 dB, whose largest
       in-band bin is the second harmonic's; ``model_agree`` compares DC means only.
     - Every transfer of the model is a 7th-order fit whose residual and harmonic miss at 10 to 100% of its
       range must stay 80 dB under the first DAC's current (60 dB under the second's for the second
       integrator's transfers), or the extraction fails; the third-order coefficient is still printed.
       The even-order bin came from the DAC edges: the switch drivers were a stage apart, so a change to
       BS = 1 switched the DACs 108 ps later than a change to BS = 0 (equivalent step times of 1747 and
       1639 ps at tt), and every transition lost the same charge whatever its direction, which the
       transition density turns into a second harmonic. The comparator's retiming was the other candidate
       and is not a cause: decisions of 0.5 and 20 mV switch the DACs within 1.5 ps of each other. The model
       now takes each DAC's step time for both directions from a block transient at the corner, and with
       the old drivers it read 64.4 dB and −67.2 dBc against the transistors' 66.0 dB and −66.4 dBc. A
       second retiming latch now drives DN's switch through the same stages as DP's (Design failures,
       Second harmonic of −66 dBc from the DAC drivers). In the sign-off run the transistors read 72.18 dB
       with −79.4 dBc of HD2 and −76.0 dBc of HD3, and the noise-free model 71.15 dB, −93.7 and −72.6 dBc,
       1.03 dB apart. The model's figure on a 2048-bit record moves by a dB or two with any small change
       of the loop (73.93 dB in a run while designing whose step times differed by 0.04 ps).
     - ``model_sndr`` at the three corners, ``tests/test_model.py``, and ``model_tone_gap`` (project row:
       the noise-free model and the transistors on ``dsm_tone``'s input and measurement, within 3 dB at tt,
       with both HD2 and HD3 printed)
   * - R-8
     - blocker
     - The supply-rejection bench holds both DACs at one code, so its servo drives gm1 to ±full scale and
       integrator 2 saturates (0.381 and 1.108 V): the row measures a state the loop never runs in.
     - Each DAC sink is built of two halves with a switch pair each, and the bench steers the halves to
       opposite sides, so each integrator node sees one on-drain and one off-drain of half width. Both
       integrators are held by bench-only unit-gain servos whose outputs every AC run holds. The
       difference of the supply transfers at the two held codes of range A, within 400 kHz of fs/2, is
       printed beside the row (``held_code_min_db``, 18.4 to 26.5 dB at the three corners' worst samples).
     - ``frontend_psrr`` at the three corners, 20 samples, both ranges; ``make running``, whose supply tone
       at fs/2 − 50 kHz shows at tt a line at the band's edge 25 dB above the held-code difference's
       prediction, not traced (datasheet, Running loop)
   * - R-9
     - major
     - At the NRZ average the 10 MHz difference is made inside gm1: the drain followers carry the drains'
       supply swing to the cascode gates and their mismatch differs between the halves, a pole of a few MHz
       in the drain loop takes 13 dB of the input transfer at 10 MHz, and the extracted wiring is asymmetric
       (OUTP and OUTN 14.0 and 12.3 fF to VDDA, copyp and copyn 18.3 and 22.3 fF).
     - The followers sit in isolated p-wells with their bodies on their sources. The drain loop closes
       above 30 MHz (0.73 pF of drain MIM, 2 µm cascodes, a 3 µm input-gated pair), and gm1's transfer is
       0.09 dB down at 10 MHz at tt instead of 14.5 dB. Every extracted coupling matches its mirror within
       0.1 fF or 5% except three in the output sinks' rows (OUTP and OUTN 3.28 fF to VDDA, copyp and
       copyn 9.41 fF). Without mismatch the extracted front end reads 64.5 dB or more at every corner. The
       common mode of v1 still peaks near 2.5 MHz in range B; ss_cold with mismatch misses 45 dB (R-15).
     - ``frontend_psrr`` (met at tt and ff_hot, open at ss_cold in ``signoff/pending``),
       ``gm1_drain_stability``, ``cmfb1_stability``
   * - R-10
     - major
     - At ff, 85 C, 1.08 V the bias loop had no unity crossing (loop gain 0.86): VBLA sat at 0.106 V with
       its sink in triode, because the triode loads needed 0.97 V of gate drive.
     - The loads and copies are 4 µm long instead of 6 µm in gm1 and its replica, and the unit copy that
       sets the loads' target voltage is cascoded with its resistor lengthened to keep that target. VBLA now
       sits at 0.18 V or more at every corner and crossing (0.183 V at ff, 85 C, 1.08 V).
     - ``bias_stability`` in the sign-off run; ``bias_loop`` at every crossing in ``make crossings``
   * - R-11
     - major
     - At ff, −40 C, 1.32 V CMFB2 had no unity crossing: the unit copy XMNB2 ran at 0.84 V of drain voltage
       against its diode's 0.315 V and delivered 23% more, which took gm2's trim range (XMNR likewise, +28%
       at ff_hot_low).
     - XMNB2 and XMNR are cascoded from a gate one cascode VGS above VBN, and CMFB2 is compensated again
       for the larger trim current (shorter zero resistor, larger MOS capacitor). gm2's own unit copies
       have no room for a cascode at ss_cold and are left as they are.
     - ``cmfb2_stability`` and ``bias_stability`` in the sign-off run; ``cmfb2_loop`` and ``bias_loop`` at
       every crossing in ``make crossings``
   * - R-12
     - major
     - Layout: the pair and the degeneration devices were not placed for matching, dummies had the pair's
       length, and the common-mode copies sat away from the output copies.
     - gm1 is drawn again about one centre line. The input pair and the sense pair are interdigitated, the
       input-gated pair, the triode loads and the tails alternate so that each piece faces its partner
       across the line, every matched group has dummies of its devices' own length, the common-mode
       copies share the output copies' row, and the trunks of each p/n pair swap tracks at the centre so
       that both halves cross the same wiring. The tails are one piece pitch (about 6 µm) from common
       centroid.
     - ``input_offset`` (stretch) and ``gm1_thd_mismatch_a`` and ``_b`` (20 samples at tt, project rows);
       DRC, LVS and the layout fault in ``signoff/gm1.toml``
   * - R-13
     - minor
     - ``model_agree``'s windows are one cycle apart, the comparator offset reads the midpoint of its ramp's
       step at every corner, the reset row misses a register without reset, and ``measure psrr`` stops on
       a sweep with no point at exactly 10 MHz.
     - The model writes each cycle's bit at the end of the cycle, the decision of that cycle's edge, as
       the transistor benches read it. The comparator threshold is bisected 14 times between ±2 mV, one
       decision from rest each time, and its resolution is printed (0.24 µV; −1.10 µV at tt with the
       symmetric retiming). The reset check counts unknowns on all ten state registers of both
       decimators from the first reset edge on, and a run with each register's reset removed in a patched
       copy is caught by that count for every one of the ten. ``measure psrr`` interpolates the rejection
       at the limit between the points on either side when a sweep has no point there, and the bench now
       sweeps to 20 MHz with a point at 10 MHz. ngspice spreads a decade sweep's points back from its
       stop, so a sweep to 20 MHz had none at 10 MHz (7.96 and 10.02 MHz); the stop is 10^7.3 Hz.
     - ``model_agree`` and ``tests/test_model.py`` (each bit the decision of its own edge);
       ``comparator_offset_resolution_uv`` in every model bench; ``decimator_reset`` and
       ``tests/test_decimator_reset.py`` (the ten removals); ``tests/test_command.py``; ``doc/psrr.png``
   * - R-14
     - major
     - Range B THD −38.7 to −48.7 dB at 1.08 V, 85 C: the input pair's drains had no room.
     - Followers split, two thirds off in range B; loads twice as wide, RV 9 µm.
     - ``make crossings`` (three hot-low rows)
   * - R-15
     - major
     - The supply-rejection bench held the DAC switches' on-gates and RANGE on ideal sources, so VDDA's
       ripple never reached them.
     - Inverters on VDDA drive them, as in the chip.
     - ``frontend_psrr``: 41.0 dB at ss_cold (open)
   * - R-16
     - minor
     - Documents named no node for supply rejection, claimed full scale over all process, hid the SNDR band's
       lower edge, and called the gm1 benches' fixed 0.60 V VCM1.
     - Each stated as run.
     - ``dsm_dc`` at the crossings (README, Crossings)
   * - R-17
     - major
     - Model SNDR 59.5 dB at ss, 1.08 V, 85 C: wider loads passed the cascodes' flicker noise; no crossing
       ran the model.
     - 4 µm cascodes; a zero resistor in series with each drain MIM.
     - three crossing SNDR rows
   * - R-18
     - major
     - Supply rejection 45.2 dB, or no figure, at −40 C crossings: integrator 1's common mode followed VDDA
       and CMFB1's trim sinks made it differential.
     - 1 pF common-mode MIMs; servo 1 at gain 0.3.
     - five crossing psrr rows
   * - R-19
     - major
     - Supply rejection 40.2 dB at ss, 1.08 V, 85 C, range B: gm1's output cascodes lost their room as VCM1
       rose 0.9 mV/K.
     - VCM1's diode fed by the bias unit, four times larger.
     - three crossing psrr rows
