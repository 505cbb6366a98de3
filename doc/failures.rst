Design failures
===============

Each failure below was met while the first cut of the circuits was simulated. The cause and the fix are given
for each, and a failure that is still open says so.

First transconductor
--------------------

Range B by shifting the load gate gave −30 to −45 dB THD
   The first cut halved the load conductance in range B by raising VBL, with the output copy on VBLA. The
   load and the copy then ran at different overdrives, and the triode curves of real SG13G2 devices do not
   scale together, so range B reached only −41 dB even with the load-voltage sum held ideally constant.
   Each load is now two equal halves, one on VBLA and one on VBL, and range B drives VBL to VDDA, which
   turns its half off. The ratio of two comes from device geometry.

Error amplifier for the output copy did not fit
   An NMOS-input error amplifier regulating the copy's drain to the load's drain needed more than 1.08 V
   with its inputs near 1.06 V, and its input noise was multiplied by about 4.5 into the output. A cascode
   mirror at equal current per finger, with a follower that lifts the input pair's drain, replaced it.

Gm ratio of 1.77, then 1.94
   The load and copy cascodes ran at unequal current density, and at L = 1 um with unequal drain voltages
   their thresholds differed by 18 mV through DIBL. Equal current per finger, the same finger width and
   L of 4 to 6 um brought the ratio to 1.96 to 1.98.

Collector cascode in triode at ss_cold
   The common-mode collector's cascode drain sat two VGS above ground, which shifted the ratio by 2.7%. The
   sink cascode is biased from a separate stack.

CMFB1 lost control in range B
   The output common mode rose to 0.76 V because the fixed-current cascode bias pushed the sink bottoms
   into the knee. The stack is biased from a copy of the collector current, the feedforward carries about
   100% of the output current, and a 2 uA pull-up on each output gives the trim amplifier a fixed job.

CMFB1 phase margin of 30 degrees
   Trim mirrors at L = 32 um put a pole near crossover. Devices of w = 1 um and L = 8 um restored 60
   degrees.

Load cascodes at the edge of triode
   The level-shift follower's VGS rose at 4 uA. The follower was widened to 16 um.

Integrator DC gain of 18 dB
   An uncascoded L = 8 um sink had about 170 kOhm of output resistance. The sinks are cascoded and the trim
   sinks lengthened, which gives 35 to 38 dB. The 40 dB design target is still missed (open), because the
   output cascode sits over a low-impedance triode copy.

THD of −51.5 dB at ss_cold in range A
   The input stage had been tuned at tt only. It was resized over all three corners.

Input stage rang near 8 MHz
   The follower that lifts the pair's drain and the load cascode it drives form a local loop with two
   poles near 1 MHz and a DC gain near 100. Every gm1 in the modulator rang with about 0.6 V peak to
   peak on its drains, which the THD bench did not show because its harmonics stop at 300 kHz. It was
   found in the start-up run of the bias block, whose replica of gm1 rang the same way. A MOS capacitor
   of about 12 pF on each drain makes that node the dominant pole. The replica's loop has 52 degrees of
   margin at ss_cold in ``bias_loop``; gm1's own loop is measured by ``gm1_loop``.

THD of −53.6 dB at ss_cold in range B after the drain compensation
   The 12 pF MOS capacitors on the pair's drains carry a current that follows the drain swing, which is
   nonlinear in range B at 1.08 V, and that current is taken from the signal path: range B fell from
   −55.5 dB to −53.6 dB at ss_cold. Swept at ss_cold in ``gm1_thd``: 0.1 pF gave −55.5 dB, 6 pF −54.9 dB.
   gm1 now carries about 6 pF on each drain, which leaves 60 to 65 degrees in ``gm1_loop``. The bias
   replica keeps 12 pF, because its load-bias loop kept only 42 degrees at ss_cold with 6 pF.

Drain compensation leaked and followed the wrong rail
   The drain capacitors were thin-oxide NMOS devices of about 6 pF (12 pF in the replica) returned to VSSA
   on nodes that hang from PMOS loads. Their gate leakage of 0.2 to 0.4 uA at ff_hot against 7.4 uA
   branches moved full scale by 2 to 4% and limited the supply rejection at DC to 40 to 44 dB, and at high
   frequency they held the drains to VSSA while the loads followed VDDA. They are cap_cmim devices of the
   same value returned to VDDA. The pole that they set near 1 MHz in the input-to-output path remains
   (open, see the supply rejection note).

THD of −37 dB at ss_cold and −40 dB at ff_hot with the bias cell
   The THD bench had biased gm1 from an ideal 2 uA into a diode, and gm1 had been tuned on that stand-in.
   With the bias cell in its place range A read −37.2 dB at ss_cold and −39.9 dB at ff_hot. A sweep of
   VBLA by ±0.1 V moved THD by less than 1 dB, while a sweep of an ideal bias unit from 1.2 to 3.0 uA showed
   a sharp null at 2.0 uA at all three corners, with −46 to −50 dB at ±10%. The cancellation of the
   third-order term by the input-gated triode pair depends on the tail current, and the constant-gm
   reference spread its unit current from 1.25 to 3.0 uA over the corners. The bias unit now mixes a
   threshold-referenced current (0.84) with the constant-gm current (0.16), which holds it within 2% of
   2 uA at the three sign-off corners, and THD reads −61 to −65 dB in range A there. The crossings still
   spread the unit current by 6% to 13% (resistor corners and sf, fs), and THD misses there (open, see the
   README's crossings table).

Range B load out of triode at ss_cold
   With the stable bias current range B read −23 dB at ss_cold: the one load half left on in range B ran
   0.29 V of source-drain voltage and left triode at full scale. The VBLA loop's target resistor was an
   rhigh, whose value rises by about 40% at cold with wcs passives. It is an rppd now, shorter in value,
   which lowers VBLA from 0.26 V to 0.14 V at ss_cold and gives −58 dB.

THD held by a null between two errors
   The first input stage reached −54 dB at the sign-off corners only because two third-order errors
   cancelled there: the compression of its triode degeneration, and the expansion as the stacked tails left
   saturation at full scale, where the pair's sources fell to 0.1 V at ss_cold. With ideal tails it read
   −39 dB, at ss_cold it read −59.4 dB at half scale against −64.2 dB at full scale, and the null moved with
   the tail unit current, so eight of nine crossings missed. The pair's width, the triode degeneration and
   the input-gated pair were swept with ideal tails at tt, ss_cold and ff_cold_high, in DC decks outside the
   project's benches. No ratio held −54 dB at the cold corners. Krummenacher's cancellation needs an
   overdrive on the pair above the 0.15 V swing of each input, which leaves no room for a saturated tail
   under an input at 0.55 V and a supply of 1.08 V. Once the pair is wide enough for its tails, the
   input-gated pair sets the linearity alone, and its mobility stops it at −52.3 dB at ss_cold and
   −50.9 dB at ff_cold_high. The input-gated pair is now degenerated by poly resistors, and the wide pair
   only follows the inputs. THD reads −61.7 to −62.5 dB at full scale at the three corners and falls
   steadily with level.

Range B drains squeezed with four-unit tails
   The resistor-degenerated pair carries about 9 uA a side of its own. With the tails left at four units
   the pair's drains fell to 0.57 V in range B, where one load half carries the whole current, and range B
   read −52.2 dB at tt and −45.5 dB at ff_hot in ``gm1_thd`` on the schematic. The tails only bias the
   followers now and carry two units, and range B reads −74.8 dB at tt.

Triode link between the sources distorted at low level
   With the pair in weak inversion, the triode devices between its sources see only the pair's VGS on their
   gates, conduct in weak inversion and saturate within about 0.1 V. In the DC decks a link 1 um wide cost
   1 dB at full scale and 15 dB at 10% of full scale, and 3 um wide cost 4 dB at full scale. The link was
   removed.

Range B drains out of room at 1.08 V and 85 C
   With the drain loop of the supply-rejection review (2 um cascodes, 0.73 pF of drain MIM, followers in
   isolated p-wells), range B read −48.7, −42.1 and −38.7 dB in ``gm1_thd`` on the extracted layout at ss,
   tt and ff, 1.08 V, 85 C (wcs, typical and bcs passives), while ``make crossings`` had last been run before
   those changes and had no typical corner there. At the full-scale peak the heavy side's input pair left
   saturation: 0.135 V of drain-source voltage against 0.177 V of saturation voltage at ss, 0.099 V against
   0.192 V at ff. Its drain sits at VDDA less the load half's drop (0.19 V at ss, the half carrying the
   whole pair current), less the load cascode's source-gate voltage, plus one follower VGS. The follower
   could not simply lift the drain further: the range-A cascode of the lighter side has only 0 to 50 mV to
   spare over the corners (none at slow NMOS with fast PMOS), while in range B, where that cascode carries
   twice the current, it has 0.10 V. Each follower is now split, a third always on and two thirds switched
   off by a PMOS on VBL, so in range B it runs at three times the density and lifts the drain about 60 mV
   more; and the loads and copies are twice as wide with the bias cell's RV at 9 um instead of 36 um, which
   halves the replica's part of the load drop with VBLA's sink still saturated. Range B reads −71.5, −72.1
   and −71.1 dB at those three crossings (``make crossings``). The lower load resistance degenerates the
   load cascodes less, so their noise reaches the output more: the input noise estimate at ss_cold rose
   from 80.4 to 86.5 uV, and the model's SNDR there reads 60.3 dB against 60.8 dB before (sign-off runs).
   At fast NMOS with slow PMOS, 1.08 V, 85 C, which no crossing runs, range B still misses at −50.3 dB on
   the schematic (−39.5 dB before), range A reads −60.4 dB (−50.6 dB before) and the range ratio 1.949
   (1.488 before).

Model SNDR of 59.5 dB at ss, 1.08 V, 85 C
   After the loads were widened for range B's drain room (the note above), ``model_sndr`` at ss, 1.08 V,
   85 C with wcs passives read 59.54 dB against 60 dB (extracted gm1, the bench's own seed; 58.98 to 60.96
   dB with the model's seeds 1 to 12), 60.25 dB before. The bench ran at the sign-off corners only and
   ``make crossings`` did not run it, so the change was judged at ss_cold, where the row held. Cause: gm1's
   input noise estimate there rose from 92.3 to 98.3 µV. By device, about half of its power came from the
   four load cascodes and the two output cascodes, three quarters of that flicker noise: a cascode's
   gate-source noise moves the copied current through the triode loads, whose smaller drop degenerates it
   less. Fix: the load and output cascodes are 4 µm long with 15 µm fingers (2 µm and 7.5 µm before), four
   times the gate area at the same density, so the same source-gate voltage and drain room (84.3 µV on the
   schematic). Their gates load the drain followers four times as much, so the followers' sinks carry
   16 µA, the followers and their VBL switches are twice as wide, and a poly resistor of about 21 kΩ in
   series with each drain MIM puts a zero near 10 MHz. The bias cell's replica follows. Tried while
   designing and not kept: the cascodes 4 µm long at the old width, which took the input pair's drain room
   at 1.08 V and 85 C (range-B THD −46 dB at ff) and, with the drains lifted again by longer or narrower
   followers, the cascodes' room at ss_cold (supply rejection 38.0 to 39.6 dB on the schematic against
   41.6 dB); the cascodes twice as wide at 2 µm (94.4 µV: their larger gm carried more of the loads'
   noise); a 1.1 pF drain MIM in place of the resistor (the loop's crossover near 9 MHz); twice the
   follower current with the old switches, which saturated (supply rejection 25 dB at some ss_cold
   samples). ``make crossings`` now runs ``model_sndr`` at the three hot low-supply crossings, each with a
   row: at commit 4baf751 (extracted gm1, the bench's own seed) 60.72, 61.36 and 61.95 dB at ss, tt and ff,
   1.08 V, 85 C; with the model's seeds 1 to 12 the least is 60.04, 60.99 and 61.14 dB. At the sign-off
   corners ``sndr`` reads 61.39 to 61.81 dB (60.3 to 60.5 dB before).

Range B over mismatch at fast NMOS with slow PMOS, 1.2 V (open)
   With the cascodes of four times the gate area (the note above), ``gm1_thd`` at the crossing fs (1.2 V,
   27 C) in ``make crossings`` at commit 4baf751 reads −48.5 dB in range B at one of its 20 mismatch samples
   (sample 2; the next worst −59.2 dB; nominal −71.7 dB), against the −54 dB of the THD rows. The same 20
   samples read −58.8 dB or better at commit c907b4d, before the change (a run made for this comparison).
   No row holds the mismatch samples at that crossing, since the mismatch rows run at tt (range B −71.6 dB or
   better there in the sign-off run of CI at 4baf751). The cause was not traced: likely the range-B load cascode, which
   carries the whole pair current there, or the input pair leaving saturation at the peak with the slow
   PMOS's larger source-gate voltage, but neither device's operating point was read. Nothing was changed.

Bias and DAC
------------

Replica built from an earlier gm1
   The first bias cell copied gm1 as it stood before the range mechanism changed, so its full-scale current
   was 10% below the transconductor's, and the range multiplexer still selected a range-B load bias. The
   replica now copies the split loads, cascodes, level shifts and two of gm1's ten copy fingers, its
   output difference is 4/9 of IFS into a diode of 4/9 of the DAC's unit width, and range B takes VBL
   to VDDA. The front end then balances DAC1 at 300.5 mV in range A at tt, against 300 mV.

VBLA too high for the new loads
   The VBLA loop held the replica loads at the source-drain voltage of the earlier design (0.134 V), so
   VBLA sat at 0.46 V and range B ran its single load half far out of triode, with a range ratio of 1.2.
   The loop's reference resistor was shortened from 16 um to 7 um, which gives VBLA = 0.30 V at tt.

DAC sinks with plain cascodes
   SG13G2 lv NMOS devices have an intrinsic gain of only 25 to 35, so cascoded sinks reached 5 to 10 MOhm.
   The sinks use regulated cascodes with common-source boosters. A common-gate booster tried first had a
   stable off state.

VBD filter outside the diode loop
   Gate leakage of the 57 pF MOS capacitor (about 6 nA) dropped 1.1 mV across the 177 kOhm filter resistor,
   so ID1 was 1.2% low at tt and 7% low at ff_hot. The filter was moved inside the diode loop.

Loops of the first bias cut
   VBDC could latch low while the booster-load mirror was cascoded on it, the replica outputs collapsed
   with a common-gate holding device, the VBLA sense pair in weak inversion tracked the higher load
   instead of the mean, and the VBLA and VBLB loops had 7 to 9 degrees of margin. The cascode moved to
   VCM2, PMOS followers hold the replica outputs, the sense pair runs at a large overdrive, and stronger
   diodes, larger dominant capacitors and a zero gave the loops their margin. An rhigh zero resistor stopped
   the ff_hot operating point from converging and is a triode PMOS instead.

Threshold-referenced core stuck at a high current
   The first start-up of the threshold-referenced core pulled its diode down through a 1 um by 1 um device
   released by a 2 um by 1 um device on the core's gate node, and in the supply ramp the release never won:
   every bias ran at about 15 times its current. The pull-down is now 0.3 um by 2 um and the release 4 um
   by 1 um, and the core starts at every corner.

VBLA loop railed when its sink was doubled
   Doubling the VBLA sink to speed start-up drove VBLA to 0.05 V, where the loop has no gain. The sink was
   restored, and the loop's dominant MOS capacitor was halved instead, which keeps 92 to 164 degrees.

VBLA at its amplifier's lower rail at ff, 85 C, 1.08 V
   Found by ``make crossings`` with bcs passives. The replica loads carry the tail current set by the
   constant-gm reference, with the PMOS mobility low at 85 C, and their bias settled at 0.99 V of
   source-gate voltage; at 1.08 V that put VBLA at 0.09 V, with the loop's sink device left only 0.09 V
   across it, and the loop lost its gain (0.86 at 1 Hz). The loads and copies are now 4 um long instead of
   6 um in gm1 and its replica, and the unit copy that sets the loads' target is cascoded (its error moved
   the target by up to 28%), with the target resistor lengthened from 28 um to 36 um to keep the target at
   tt. A wide, short sink that would have given VBLA's driver more headroom was tried first: its low output
   resistance cost loop gain, and VBLA fell to 0.07 V. VBLA now sits at 0.18 V or more at every corner and
   crossing.

Unit copies far from their diodes' drain voltage
   At ff, −40 C, 1.32 V the copy of the bias unit into VBP ran at 0.84 V of drain voltage against its
   diode's 0.315 V and delivered 23% more, which took the whole trim range of CMFB2, and CMFB2 had no unity
   crossing. That copy and the one that sets VBLA's target are cascoded from a gate one cascode VGS above
   VBN. CMFB2's trim then carries the full unit it was sized for, its crossover moved up (62 to 53 degrees
   at ss_cold), and it was compensated again with a shorter zero resistor and a larger MOS capacitor.

Start-up beyond 20 µs at two crossings
   Found by ``make crossings``: 20.05 µs at ss, −40 C, 1.08 V with bcs passives, where VBLA settled last,
   and 21.3 µs at ff, 85 C, 1.32 V with wcs passives, where ID1 and its bias VBD settled last. Mended with
   the VBD filter below; the whole crossings run then read 8.4 to 19.7 µs.

Start-up of 20.2 µs at ff_hot
   Loaded by gm1 and gm2 themselves, the start-up bench read 20.2 µs at ff_hot against 20 µs: ID1 and VBD
   were the last to settle, at 29.2 µs, behind the VBD low-pass inside the full-scale diode loop. A booster
   load twice as strong made it slower (20.9 µs); the filter capacitor at two thirds of its value gave
   12.0 µs at ff_hot, 9.3 µs at tt and 11.8 µs at ss_cold, with the full-scale loop's margin at 67 degrees or
   more.

Comparator and clock
--------------------

Comparator held its last answer
   The StrongARM outputs drove the NAND SR latch directly, so their load depended on the latch state and
   gave more than 1 mV of hysteresis at tt. Two inverters now buffer each output, so the load is the same
   whatever the latch holds.

Retiming margin negative at ss_cold
   The delayed clock rose 0.15 ns before the slowest 1 mV decision at ss_cold. The three slow stages of the
   delay chain were lengthened from 0.5 um to 0.8 um.

Regeneration time constant of 91 ps at ss_cold (open)
   At 1.08 V and −40 C the latch outputs stall near 0.5 V, where both cross-coupled pairs sit close to their
   thresholds. Longer latch devices, wider devices and a weaker tail gave the same or worse. The retiming
   latch makes the DAC edges independent of the regeneration time, and the retiming margin stays positive
   (0.29 ns at ss_cold in the sign-off run), so the loop is not harmed; the 50 ps design target is missed.

Comparator operating point at ss_cold
   The comparator bench's operating point did not converge at ss_cold with both latch sides balanced. The
   bench sets the latch nodes with ``.nodeset``.

Second harmonic of −66 dBc from the DAC drivers
   The whole modulator's tone at tt read 66.0 dB SQNDR with a second harmonic of −66.4 dBc, where the model
   read 73.8 dB and −98 dBc. Both switch drivers started from the one retiming latch, DP's through its
   inverted output and DN's from the latch node itself, so DN rose a stage earlier than DP. The DAC's
   equivalent step time after the clock edge (the instant of an ideal step of the same charge, from a
   transient of the comparator and both DACs with the integrator nodes held) was 1747 ps for a change to
   BS = 1 and 1639 ps for a change to BS = 0. Each transition therefore lost the same charge whatever its
   direction, and the transition density, which falls with the input's magnitude, turned that into an
   even-order error. With the two step times in the model it read 64.4 dB and −67.2 dBc. A second retiming
   latch on Q, the mirror of the first, now starts DN's driver through the same four stages as DP's, with a
   dummy of the BS buffer on its output. The step times are 1732 ps for both directions (−0.08 ps apart),
   and the tone reads 72.2 dB with a second harmonic of −79.4 dBc, at the level of one bin of quantisation
   noise. The retiming itself was not a cause: the step times of decisions of 0.5 and 20 mV differ by
   1.5 ps or less.

Second integrator
-----------------

gm2 DC gain of 27 to 28.5 dB
   The NMOS pair's intrinsic gain is only 30 to 40 in this model even at long L, and 1.08 V leaves no room to
   stack a cascode. A weak cross-coupled NMOS pair on a 0.4 uA tail cancels about half of the output
   conductance, which gives 35 to 40 dB near balance and 29 to 31 dB over the full swing.

CMFB2 lost the common mode at large swing
   The undegenerated sense pairs saturated at about ±70 mV of differential swing. Each sense pair is widened
   by a triode resistor.

CMFB2 phase margin of 35 degrees at ss_cold
   Lengthening the CMFB amplifier's mirrors to 4 um added a pole near 6 MHz. The mirrors went back to 2 um.

Input transfer 14 dB down at 10 MHz
   On the schematic at tt, with its outputs held at 0.60 V, gm1's current transfer fell by 1.2 dB at 3.2 MHz
   and by 14.5 dB at 10 MHz. Two poles sat near 4 MHz. The 3 pF of drain MIM held the drain loop to a few
   MHz. Above about 5 MHz the gate capacitance of the 10 um long input-gated pair also carried the
   resistors' current straight from the inputs, past the pair's drains. Fix: 0.73 pF of drain MIM, load
   and output cascodes 2 um long at the same W/L (a quarter of the gate area that the followers drive),
   and an input-gated pair 3 um long at the same W/L. The transfer is now 0.09 dB down at 10 MHz at tt and
   0.24 dB down at ss_cold, and its loss reaches 3 dB near 25 MHz. The bias cell's replica was changed
   to match.

Supply difference from the drain followers
   The drain followers had their bodies on VSSA, so their body effect let the cascode gates follow the
   drains at about 0.8 V/V. Mismatch between the halves then turned the supply swing into a difference.
   With 20 mismatch samples on the schematic, the worst sample read 43.6 dB at ss_cold, 47.3 dB at tt and
   46.7 dB at ff_hot. Fix: each follower sits in an isolated p-well (nBuLay under an n-well ring on VDDA)
   with its body tied to its source. On the schematic the worst sample then reads 45.7 dB at ss_cold,
   52.8 dB at tt and 54.5 dB at ff_hot.

Extracted supply rejection of 42 dB without mismatch
   With gm1 drawn again for matching, the extracted front end read 42.2 dB at tt with no mismatch, against
   about 170 dB when every coupling capacitance was replaced by the mean of it and its mirror (p and n
   swapped in both nets). Fifty pairs differed by more than 0.1 fF and 5%, among them VDDA to sourcep
   2.62 fF against 0.49 fF to sourcen: supply current into the input pair's sources reaches the output as
   an input does. Each p/n pair of trunks ran on two tracks across the whole cell, so the drops of the two
   halves crossed different wiring. Fix: the two trunks of a pair swap tracks at the centre line, every
   piece faces its partner across the line, and a shared net gets a stub at the mirror of a drop that has
   none. Three pairs in the output sinks' rows still differ (VSSA to sinkn 67.0 fF against 61.9 fF to
   sinkp), and the front end reads 64.5 dB or more at every corner without mismatch.

Drain loop at 37 degrees with the body-tied followers
   Without body effect the followers' gain rose to one and the drain loop crossed higher. ``gm1_loop`` read
   37.3 degrees at ff_hot with 0.3 pF of drain MIM, and the bias loop, which closes through the replica's
   drain loop, read 43.5 degrees. The drain MIM is now 0.73 pF (the replica's twice that area), and the
   margins read 56.5 and 52.1 degrees; with the split followers and wider loads of the range-B headroom
   repair they read 50.7 and 52.1 degrees in the sign-off run.

Follower parts coupled unequally to the sink-cascode bias
   With each drain follower drawn as two pieces in its isolated p-well, the switched piece outermost on
   both sides, the extraction coupled gatep and gaten unequally to the sink-cascode bias nets (0.73 against
   0.27 fF to mirror, 0.43 against 0.90 fF to cascode). Those two nets are not a mirror pair (XM35's drop
   on mirror lies left of the centre line, XM36's on cascode right of it); which of their metal3 runs the
   followers' drops passed was not traced. With the always-on piece outermost on both sides every coupling
   matches its mirror within 0.1 fF or 5% again, except the three in the output sinks' rows.

Range B THD over mismatch at ss_cold
   The project rows ``gm1_thd_mismatch_a`` and ``_b`` run 20 mismatch samples at tt. Run at ss_cold on the
   schematic, range B read −17.9 dB at its worst sample and 5 of the 20 samples were above −54 dB. At full
   scale the heavy side needed more current than its one load half gave at 1.08 V and −40 C: the VBLA
   loop's amplifier carries a systematic offset of about 33 mV and a mismatch offset on top, so the load's
   gate drive at ss_cold was small, and with it the current the half can carry. With the wider loads and
   the smaller RV of the range-B headroom repair (above), the extracted layout reads −63.3 dB at the worst
   of the 20 samples at ss_cold and range A −59.7 dB (``gm1_thd --samples 20`` while designing). No row
   gates it at ss_cold.

Supply rejection below 45 dB at the −40 C crossings
   ``frontend_psrr`` ran at the three sign-off corners only, so the change of gm1's cascodes and drain zero
   resistors (the model's SNDR note) was judged at ss_cold. Run at the −40 C crossings at commit ade553b
   (extracted gm1, the bench's 20 samples), the worst sample read 45.19 dB at tt, 1.08 V (two samples
   without a figure), 45.46 dB at tt, 1.32 V (eight without), 46.30 dB at ff, 1.08 V with bcs passives and
   45.99 dB at ff, 1.32 V (seven samples run); at ss, 1.32 V with wcs passives seven of eight schematic
   samples had no figure. A sample without a figure fails the row. Analysis, at the schematic's worst sample
   at tt, 1.08 V, −40 C (sample 2 of 8, 42.7 dB in range A at 10 MHz): a 1 mV source in series with the gate
   of each paired device in turn, without mismatch, gives its transfer from VDDA to the difference; scaled
   by the kit's threshold mismatch, their root sum is 53 to 55 dB at 8 to 10 MHz at the four −40 C crossings
   run, and the trim sinks XM46 and XM47 of CMFB1 alone reach 54 to 56 dB, the tails XM7 to XM10 62 to 65 dB
   and DAC1's switches 61 to 63 dB. Above CMFB1's crossover integrator 1's common mode follows VDDA (0.07
   V/V at 100 kHz, 0.4 V/V at 7.6 MHz, without mismatch), the CMFB1 trim node at up to 0.66 V/V, and the
   trim sinks' 1.4 mV of threshold mismatch makes a difference of it. The sample's own drawn thresholds
   (read from the models) in that sum predict 49 dB; with those of XM46 and XM47 cancelled by gate sources
   in the mismatch run itself the sample reads 46.6 dB, and with every gm1 device's cancelled 49.7 dB.
   Attempts at the drains' tie to VDDA, which the zero resistors had loosened, each at the same sample with
   the draws held equal: (1) a smaller zero resistor on a larger MIM (10 kΩ with 1.5 pF, 14 kΩ with 0.9 pF):
   drain loop 67 and 54 degrees at ff_hot, crossing 8 to 16 MHz, 40.8 and 42.3 dB; (2) the resistor kept and
   0.2 or 0.4 pF straight from each drain to VDDA: 47 and 48 degrees, 42.5 and 42.2 dB; (3) the resistor at
   10 or 14 kΩ on the same MIM: 40 and 46 degrees, 43.1 and 42.9 dB; twice the followers' current with the
   resistor: 25 degrees at tt, 1.08 V, −40 C, 42.0 dB. The resistors bypassed read 44.0 dB in range A and
   43.3 dB in range B with the loop at 20 to 35 degrees. The tails' part moved by about 1 dB at most with
   any of these. None was kept. Fix: a 1 pF MIM from each integrator-1 node to VSSA, with C1's halves at
   2.75 pF so that C1 stays 6 pF across. At that sample 47.7 dB in both ranges (42.7 and 43.2 dB before);
   the trim sinks' part falls to 62 to 64 dB, DAC1's switches' part rises to 59 and 58 dB at 8 and 10 MHz,
   and the root sum reads 57.5, 55.9 and 54.8 dB at 5, 8 and 10 MHz (54.3, 52.8 and 53.1 dB before). CMFB1
   crosses near 2 MHz with 76 to 83 degrees on the schematic at the sign-off corners and three crossings (60
   degrees before) and 77.5 degrees or more extracted in CI; CMFB2 68.6 degrees or more. gm1, its layout and
   the drain loop are unchanged. The sign-off corners' worst samples read 48.8 dB at tt, 49.5 dB at ff_hot
   and 42.9 dB at ss_cold (48.4, 49.5 and 42.6 dB before): at ss_cold the worst sample falls with frequency
   to 10 MHz, as DAC1's switch path does, whose part the common-mode MIMs raised by 3 to 4 dB at 10 MHz (the
   listed miss). At the −40 C crossings (commit ea4ad36, extracted gm1, 20 samples each) the worst samples
   read 47.34 dB at tt, 1.08 V, 48.23 dB at tt, 1.32 V, 49.02 dB at ff, 1.08 V, 48.53 dB at ff, 1.32 V and
   47.05 dB at ss, 1.32 V; one sample each at tt, 1.32 V and ff, 1.32 V gave no figure (the bench note
   below), so those two rows stay open. With the draws held equal on the schematic at ff, 1.08 V (8 samples,
   the deck of commit ade553b, the new resistors left unconnected in copies of the earlier gm1 and bias
   cell), gm1 before its cascodes and zero resistors changed read 46.06 dB at its worst sample (sample 2)
   and after it 44.21 dB (the same sample); with the common-mode MIMs added it reads 49.16 dB at its worst
   (again sample 2).

Benches
-------

Supply rejection with both DAC1 switches on
   The plan held DAC1 with both switches on, so that gm1 would sit at zero input. In this DAC the switch pair
   shares the sink's cascode node, so both switches on join OUTP and OUTN through two switch resistances and
   the first integrator loses its gain: the bench read −22 dB. The bench then held DAC1 at each code in
   turn, which drove gm1 to full scale and put integrator 2 on its rails, a state the loop never runs in.
   Each DAC sink is now built of two halves with a switch pair each. The bench steers the halves to
   opposite sides, so that each integrator node sees one on-drain and one off-drain of half width, the NRZ
   average.

DC servo found a false operating point
   The unbounded servo of the offset bench converged to ±645 V with gm1's outputs at the rails. The servo is
   now limited to ±0.6 V by a tanh, and finds the balance at every corner.

Supply-rejection bench at the NRZ average: operating points
   The bench's first servo, a gain of 1000 limited to ±0.6 V through a 1e9 s low-pass, found operating
   points that were not solutions. When ngspice's search failed it fell back to a transient start, which
   left the 1 F servo capacitor at its initial value. At three of 20 samples at tt the input transfer then
   read 5.8 to 12.2 at low frequency against about 48 at the others. A gain of 10 still failed in range B,
   and a repeated AC run could fail an operating point that the first run had found. Fix: both servos are
   static unit gains, every AC run holds their outputs at the values that they settled to, range B starts
   from range A's operating point, and the held codes are reached from the average in steps. ``measure
   psrr`` fails a run whose row needed the transient fallback, and counts those of the held codes.

Supply-rejection bench drove the DAC switches' gates from ideal sources
   The bench held the on-gates of the DAC sink halves and RANGE on ideal DC sources, so no part of VDDA's
   ripple reached them, while in the chip the comparator's last stage and the logic that drives RANGE are
   inverters on VDDA. Its worst samples read 50.2, 44.9 and 53.0 dB at tt, ss_cold and ff_hot. Fix: each
   gate is driven by an inverter of the comparator's last stage and RANGE by a minimum inverter, both on
   VDDA (commit 58d2ed9). The same 20 samples then read 49.9, 41.0 and 52.5 dB at worst: at ss_cold and
   1.08 V the DAC1 sink's cascode has under 0.1 V of VDS, each on-gate's ripple moves the sink's common
   source and drives 1.2 to 1.7 µA/V into its integrator node at 10 MHz, and the two halves differ by 16
   to 21% with mismatch. Open: the row stays in ``signoff/pending``; no change to the DAC was made.

Supply-rejection bench's operating point at ff, 1.32 V, −40 C
   With the switches' gates and RANGE driven by inverters (commit 58d2ed9), sample 1 of 8 at the crossing
   ff, 1.32 V, −40 C with bcs passives needed ngspice's transient fallback for the operating point of its
   first range-A AC run, after the servos were held; ``measure psrr`` fails such a run, so the sample gave
   no figure. With the gates on ideal sources the same sample converged (47.6 dB). The next note but
   one gives the cause found later and the fix.

Supply-rejection bench's operating points with gm1's large cascodes
   With the load and output cascodes of four times the gate area (the model's SNDR note), one ss_cold
   mismatch sample in ten to twenty fell back to ngspice's transient operating point, in the range-B pass
   (started from range A's solution) or at the AC run after the servos were held, and ``measure psrr``
   failed the run (sample 18 with the extracted gm1, sample 5 on the schematic). The same deck rerun by
   hand failed at the other of the two places, so the search was near its limit rather than wrong.
   Fix: the deck allows more Newton steps for each operating point (``itl1`` and ``itl2``, 100 by
   default). At 400 all 20 ss_cold samples converged without the fallback, but in CI at commit 4baf751
   tt sample 13 fell back after a held servo, and ``frontend_psrr`` had no figure; at 1000 that sample
   converged by hand, and the deck now allows 1000 (commit b16f3d0, not run in CI).

Supply-rejection bench's operating points in range B at −40 C
   Run at the −40 C crossings (commit ade553b, extracted gm1), the range-B operating point fell back to
   ngspice's transient search at 2 of 20 samples at tt, 1.08 V and 8 of 20 at tt, 1.32 V, and at 7 of 8
   schematic samples at ss, 1.32 V; ``measure psrr`` fails those runs. With servo 1 open the same points
   converged at once, and so did one of them (ss, 1.32 V, schematic sample 1) at a gain of 0.3 with it
   closed: the unit-gain loop through integrator 1, 30 to 34 dB of DC gain, defeated the gmin and source
   stepping. Not kept: range B from a fresh start, RANGE stepped down in four steps, 1e9 Ω of shunt on every
   node, more gmin and source steps, a larger gmin or abstol. Fix: servo 1 works at a gain of 0.3 and each
   operating point is found twice, the second time with the first one's servo output held in its source,
   which leaves integrator 1 less out of balance than the unit gain did. With three such settles the three
   failing samples tried (tt, 1.32 V, samples 1 and 2, extracted; ss, 1.32 V, schematic sample 1) converged
   at every operating point; the deck settles twice. In the crossing rows' runs at commit ea4ad36 (100
   samples) it fell back at two: tt, 1.32 V, sample 17 and ff, 1.32 V, sample 5, both in range B, and at
   four held-code operating points beside the row, which the bench counts; every operating point of the
   sign-off run's 60 samples converged. Run by hand after that CI run, servo 1 at a gain of 0.1 settled
   three times converged at every operating point of both samples' row in both ranges (the held codes were
   not run); that deck was not run in CI and is not in the project (open). After VCM1's change (commit
   cd0cd3e) those two samples converge, and tt, 1.32 V, sample 16 and ss, 1.32 V, sample 14 fall back in
   range B instead, with the deck's Newton limits of before as well; servo 1 at 0.1 settled three times,
   by hand, converged both (62.11 and 48.43 dB).

Supply-rejection bench's CPU time, and CI stopped at its two hours
   A clean-clone CI run took 306.8 core-minutes on eight cores, so on the two-core machine that runs CI
   it ran past its 120 minutes and nothing landed. ``psrr``'s 60 samples took most of them (391 s of CPU
   for tt sample 1 alone): each operating point (24 a sample, as every ac finds its own) failed the direct Newton attempt at 1000 steps and then, in
   dynamic gmin stepping, ran each gmin step that failed to 1000 steps, though those steps never
   converged (8,194 Newton steps, 11 s, for the first point of tt sample 1). Fix (commit 6c0e1d5): the
   direct attempt is skipped (noopiter), a failing gmin step stops at 100 steps, and each pass runs only
   the input sweep it uses; the same 60 sign-off samples give the same figures within 0.0002 dB in 2,372 s
   of CPU.

Supply rejection below 45 dB at ss, 1.08 V, 85 C in range B
   ``psrr`` at the 85 C low-supply crossings (commit 6b19af6, extracted gm1, 20 samples each) read 40.16 dB
   at ss with wcs passives, sample 6, range B, at 10 MHz: the supply's differential transfer stayed near
   0.5 mV/V from 4 to 16 MHz while the input's fell with the integrator. tt and ff read 47.12 and
   49.43 dB. The miss is older than integrator 1's common-mode MIMs (41.21 dB at that sample with commit
   ade553b's front end). At that sample, zeroing the drawn mismatch of every gm1 device reads 46.7 dB, of
   every bias-cell device 49.8 dB, of DAC1 39.8 dB; no single gm1 device moves it by more than 2 dB.
   Cause: in range B the output cascodes XM25 and XM27 carry twice range A's current behind a load copy
   that drops twice as much, so at 1.08 V and 85 C their source-drain voltage leaves 0.107 V over
   saturation at the nominal point and 0.062 V at sample 6, where the bias cell's draws raise VCM1 by
   20 mV and VBLA by 35 mV. VCM1, a narrow diode fed by the constant-gm current, rose about 0.9 mV/K.
   With VCM1's diode threshold shifted by −20, −40 and −60 mV at that sample, XM25 gets 13, 26 and 41 mV
   more room and the row reads 44.7, 49.6 and 54.5 dB; shifting the drain followers' VGS by −30 mV
   (0.03 V more room for the load cascodes) moved it by 0.27 dB only. Attempts (nominal operating points
   at twelve corners; sample 6 by hand): XMPV1's gate on VBP alone moved integrator 1's common mode by
   −15 mV at ss, 85 C and +68 mV at ss_cold but −86 mV at ff_hot; XMV1 0.3 µm by 3.7 µm alone read
   47.2 dB at sample 6. Fix (commit cd0cd3e): both. VCM1's diode, four times larger at the same W/L, is fed
   by the bias unit (VBP), which falls with temperature faster than the core's current, so VCM1 stays
   within about 30 mV from −40 to 85 C and its spread halves; sample 6 reads 51.7 dB. Over 20 samples
   (``signoff sim crossings/crossings.toml psrr``, extracted gm1, outside CI) ss, tt and ff at 1.08 V and
   85 C read 46.90, 47.83 and 49.52 dB, and the −40 C crossings 46.96 to 48.95 dB; ss, 1.32 V, −40 C reads
   0.09 dB under its 47.05 dB before the change, which its worst sample's small slope against VCM1 (47.01
   to 46.93 dB for −20 to +10 mV) puts on the 30 to 40 mV higher common mode at −40 C. At ss_cold in the
   sign-off corners the worst sample rose from 42.87 to 43.86 dB.

Latch initial conditions ignored
   ngspice ignored ``.ic`` on the comparator's latch nodes, because a node that only OSDI devices touch is not
   known when the initial conditions are read. The latch nodes carry their estimated wire capacitance in the
   comparator cell, which makes them known early.

CMFB1 bench loaded by a small stand-in for gm2
   The CMFB1 loop bench loaded each output with one 4 um by 4 um NMOS gate, while gm2's input devices are
   40 um by 2 um in eight fingers. The bench now carries gm2's own input devices, and the margin reads 72 to
   75 degrees instead of 65 to 66.

Bias drift check tripped by clock ripple
   The first settled-bias check compared single samples at the window's ends and failed on the ripple that
   each clock edge leaves on VBL and VCM1. It now compares the means over 16 cycles at each end of the window.

Whole-modulator runs at 2.9 s of CPU a cycle with the drawn gm1
   Magic's netlist of the drawn gm1 holds every finger as a transistor of its own, 381 in all with 38
   dummies, against 51 instances in the schematic, and the modulator's equations doubled to 1,995; nine
   tenths of the run went into evaluating devices. The modulator's benches now simulate the same netlist
   with equal fingers merged by a multiplier and the shorted dummies left out (``make extract``), which took
   the same time points and iterations in a third of the time.

Whole-modulator runs on ngspice's own threads
   The whole-modulator, supply-rejection and offset decks did not set ``num_threads``, so ngspice evaluated
   the devices on several threads. A 64-cycle run of ``dsm_dc`` at tt took 79 s of CPU in 40 s alone,
   against 50 s in 50 s on one thread, and eight such runs side by side ran about ten times slower than
   alone, because the threads of every run waited on one another for the cores. Every deck now runs on
   one thread.

dsm_tone past its 60 minutes
   The clean-clone CI run at commit 762b73f failed after 5,574 s in the sign-off of ``signoff/dsm.toml``;
   the part of its log at hand does not name the check. The same ``dsm_tone`` run by hand on this machine
   (signoff sim, tt) was stopped at its limit of 60 minutes, and every other row ran through. Cause of the
   stop: the machine ran slower than before, not the circuit: 64 cycles of the tone's deck took 38,263
   and 38,250 Newton iterations with VCM1's old and new bias, in 148 and 150 s of CPU, against 36,477
   iterations in 39.3 s in the README's Run time table, and the whole tone took 69 minutes on one thread (29 minutes in CI at commit ea4ad36). Fix
   (commit 262e60c): the tone runs on two ngspice threads that spin while they wait
   (OMP_WAIT_POLICY=active) where six or more cores are free to it, and on one below; its limit is 90
   minutes. 13 cycles at tt beside seven single-threaded runs: one thread 25.7 s, two 21.6 s, four 82 s;
   on two cores beside one run, two threads took 74.9 s against 22.9 s on one, hence one thread there.
   On one and on two threads the tone gave the same 2,176 bits (its sampled waveform within 5 nV). The
   tone then took 47.5 minutes by hand and 43.4 minutes in CI at 262e60c. Open: CI does not fit its 30
   minutes and 160 core-minutes, nor 120 minutes on a two-core machine of this speed.

More workers than cores for the sign-off run
   To start the tone beside the twelve ``dsm_dc`` points instead of after the first of them, the sign-off
   of ``signoff/dsm.toml`` was run with fourteen workers on eight cores. The tone started 3.2 minutes in
   rather than 8.8, but CI took 38 min 46 s and 179.6 core-minutes with ngspice's own threads, and 33 min
   30 s and 199.7 core-minutes on one thread, because every run slowed when fourteen shared eight cores.
   signoff keeps its own count of workers again.

Shared DC run never shared
   ``dsm_dc`` and ``model_agree`` simulate the same deck at the same corner and input in range A, and
   ``python3 -m model`` keys each run by the deck, the header and the netlist, so that the second bench
   copies the first one's records. The unit test shared runs between identical headers, but the headers
   that signoff writes carry each bench's own title line and parameters (``.param range_b=0`` for
   ``dsm_dc`` alone), and the netlist's first line names the bench, so every key differed and both benches
   simulated (18 runs where 12 would do, about 25 core-minutes). The key now leaves out comment lines and
   the header's ``dc_fs`` and ``range_b``, which the deck sets again at its end; a unit test gives the two
   benches headers and netlists of the form that signoff writes.

Timestep too small at the first node of the matrix
   With the whole-modulator runs at reltol 1e-3, and in one run at 1e-4, the transient stopped at a clock
   edge with 'timestep too small', always naming the first node of the matrix (the bias core's cgn, or
   gm1's drainp once the bias was listed last). Decoupling cgn, removing the start-up devices, an ideal
   resistor in the core, tighter current tolerance, a lower gmin, the KLU solver, pivrel, trtol, cshunt,
   vntol and a finer step ceiling each moved the stop to another time without removing it.
   Cause: every stop began 0.15 to 0.3 ns into a clock edge, and at ss_cold in range B the operating point
   showed the mechanism in its printout, NaN on every node. ngspice's OSDI load starts the models (PSP 103
   and R3-CMC here) from the previous Newton iterate, and after a failed solve ngspice keeps the failed
   iterate; its own devices restart from their stored states, the OSDI models do not. One solve that
   diverged, on a step that carried a large part of an edge through the latch and driver chain, therefore
   left every smaller step starting from nonsense, down to the smallest step. The first node is named
   because every node then fails the test.
   Fix: in ``benches/modulator.inc`` the clock's 0.5 ns edges are drawn as five straight pieces, whose
   corners are breakpoints, so no step spans most of an edge; the waveform is the same. With it the
   crossings' ``dsm_swing`` runs that had stopped at 2.9, 3.6, 4.7 and 7.4 us ran through, at the same
   CPU time to 1%, and the bitstream at tt and ff_hot matched the earlier settings' to within one bit of
   running difference over 320 cycles (README, Run time). Not cured: at the crossing ss_cold_bcs a 1.7 ns step
   between edges still diverged, 1.7 ns before a rising edge. A 1 ns ceiling took that run through (same
   bits over 320 cycles at tt, 5% more CPU) but stopped the point at ss_cold, range B, +half scale of
   ``dsm_dc`` 0.7 ns before an edge, and a second transient inside the deck after a stop is no way out,
   since signoff voids a run whose log holds an ngspice error. The sign-off settings keep 2 ns, with which
   every run of the sign-off corners went through; the crossing's run stays stopped. With the edges in
   pieces and ``noopiter`` the decks then went to reltol 1e-3, where the stops had first appeared, and every
   run of the sign-off corners went through in the clean-clone CI run (README, CI time).

No operating point for the whole modulator at ss_cold in range B
   At reltol 5e-4 with the bias core's node set, the operating point of the whole modulator at ss_cold in
   range B failed in every stepping method. Plain ``op`` on the same deck converged in 3 s; the failure
   needed the node set and the latches' initial conditions together. The direct solve ended in NaN, and for
   the reason above gmin and source stepping then started from it. ``.option noopiter`` in
   ``benches/modulator.inc`` goes straight to gmin stepping: all 26 operating points of the whole-modulator
   benches, at the three corners and the nine crossings, converged, with VBLA at tt as before (0.2078 V).

Timestep too small at ss_cold
   With the resistor-degenerated gm1, four of eight ss_cold points of ``dsm_dc`` (plus and minus a quarter
   and a half of full scale, both ranges) stopped with 'timestep too small', at 0.94, 5.94, 7.04 and
   11.3 us. With a resistor of 1e15 ohm placed first in the netlist, a stopped run stopped at the same time
   and named the new first node, and the kit's R3-CMC resistors printed during the failing step that their
   terminals had passed 9.9e9 V: one solve diverged from a converged point and every retry started from it
   (Timestep too small at the first node of the matrix, above). PSP 103 and R3-CMC in the kit hold no
   ``$limit`` on their voltages. The stop at 0.94 us, examined point by point, came 0.98 ns after a rising
   clock edge began, while the StrongARM latch regenerated and the delay chain switched (its nodes
   overshooting to -0.17 and 1.22 V), after the steps had grown to 74 and 92 ps; the other stops came 0.8 to
   1.1 ns after an edge, or 1 to 3.5 ns before one in a quiet stretch (4.26 us in five runs of different
   settings and inputs), whose trigger was not found.
   Single changes on the same eight points each moved the stops: with KLU two stopped, with a gmin of
   1e-10 two, with a shunt of 1 Gohm on every node three (and the range-B half-scale points moved to 2.34%),
   with a 1 ns ceiling three, with the trapezoidal rule two, and with 1 fF of wire load on every
   comparator and clock-buffer node two, with or without the fix below. With PSP 103's induced-gate-noise
   node switched off in a copy of the kit's model cards six stopped, at the baseline's own times where both
   stopped, so that node is not the cause.
   Fix: at a 1.08 V supply, where the latch regenerates slowest, ``benches/modulator.inc`` sets
   ``trtol=1`` (ngspice's default is 7), which holds the truncation error to a seventh and keeps the steps
   short through the regeneration. All 16 ss_cold points (plus and minus 0.1, 0.25, 0.4 and 0.5 of full
   scale, both ranges) ran through, and so did the eight of tt and ff_hot at plus and minus a half with
   it. At 1.2 and 1.32 V the default stays, since trtol 1 costs 1.03 s of CPU a cycle against 0.65: the
   tone's 2176 cycles at tt took 39 minutes at trtol 1 in the CI run of commit a493fda (with design runs
   beside it) and 20.3 minutes at 7 in the sign-off run of 32301dd; fourteen tt points of ``dsm_dc``
   (seven levels, both ranges) and eight ff_hot points ran through at 7. The quiet-stretch stops are not
   explained, and with the comparator's added wire loads two points still stopped, so this is a measured
   cure for the circuit as it stands, not a proven one; a change to the comparator or the clock buffer has
   to run the ss_cold points again.

Timestep too small in the RANGE run
   ``run_range`` (``make running``, range A until cycle 192 at trtol 1) stopped at 4.89 us on a timestep
   too small at gm1's degenn once gm1's loads were widened and its followers split. It stopped at the same
   instant at trtol 7, and ran through at trtol 2, and at trtol 1 with steps of at most 1 ns instead of
   2 ns, both with the same bits and bias records. The deck now takes steps of at most 1 ns. A stop at
   the same instant in another run was later traced to the clock's repeating pwl (Timestep too small in
   the whole-modulator runs); this one was not run again.

Timestep too small in range B
   Once the drain followers had their bodies on their sources, the tt, +half-scale, range-B point of
   ``dsm_dc`` stopped at 4.26 µs with a timestep of 2.5e-21 s at gm1's degeneration node, the same at each
   repeat. Range B now runs at ``trtol=1`` at every supply, as 1.08 V already did, and the four range-B
   points at tt and ff_hot run through (1.56% FS at worst). ``dsm_tone`` is in range A and keeps the
   default. Stops at 4.26 µs in runs of other inputs and settings point to the clock's repeating pwl,
   found later (Timestep too small in the whole-modulator runs); this one was not run again.

Timestep too small in the whole-modulator runs
   Runs that stopped with a timestep of 2.5e-21 s at gm1's degeneration node (four ``dsm_dc`` points at
   the 1.2 V crossings at commit c777c4e, the ss_cold, range-B, minus-half-scale point in CI at commit
   4baf751, the ff_hot, range-A, minus-half-scale point at 1 ns steps after commit b16f3d0, ``dsm_swing``
   at fs) had no fault there. With ``set ngdebug`` ngspice reports that node as NaN, and degenn is the
   first node of the flattened netlist (the first line of the extracted gm1), so it is named whichever node
   diverged (Timestep too small at the first node of the matrix, above). The CI stop was reproduced to the
   printed time with the CI run's own netlist.
   Where a divergence starts was found with a probe compiled with OpenVAF (outside the project) on each of
   the 196 nodes, which printed every Newton iterate beyond 5 V. Over 3 µs at six ``dsm_dc`` points every
   such event began on a comparator net: the SR latch's stack midpoints, the DAC drivers' NAND nodes, the
   StrongARM latch's XP and XN and the retiming latches. Most reached 5 to 12 V and recovered. At ss_cold
   one reached 692 V and one 3.4e8 V, where VDDA and every other node followed and the run stopped. Each
   came on a step of 0.3 to 1.8 ns that met a switching of those nets, whose only capacitance was their
   junctions (0.2 to 1 fF), so one Newton step of a linearised inverter moved them by tens of volts. The
   kit's PSP 103 holds no limit on its voltages, and ngspice restarts the OSDI models from the failed
   iterate, so one such solve ends the run.
   Other stops came in a quiet stretch just before the edges of cycles 109 and 125 (4.26 and 4.89 µs) in
   runs of different inputs and settings (``run_range``, and the tt, range-A, plus-half-scale point with
   the wire loads tried below). With the clock's repeating pwl written out in full, the stopped tt run took the same
   time points up to there (all 64 BS edges within 0.44 ns) and ran through, so that stop came from the
   repeat of ngspice's pwl source, and the recurring instants point to it for the others.
   Tried, not kept: an estimated wire load of 1 fF on each of the comparator's 22 inner nets that had
   none, and the clock's five pieces as five pulse sources in series with the same corners (the waveforms
   differ by 3.5 pV). With the wire loads the largest iterate in the probe runs fell to 73 V and the
   events at ff_hot from 39 to 16 in 3 µs, and the retiming margin at ss_cold went from 0.28 to 0.23 ns.
   With both, 10 of the 12 ``dsm_dc`` points ran through at 2 ns steps; ss_cold, range A, plus half scale
   stopped at 0.10 µs (a decision that took 15 ns at start-up, with v2's common mode at 0.29 V) and
   ff_hot, range A, minus half scale at 3.40 µs, and both ran through at 1 ns. So neither makes a stop
   impossible, and with both ``dsm_tone`` at tt read 69.6 dB with HD2 at −76.5 dBc (70.9 dB and −95.4 dBc
   in CI at commit 4baf751) and the model's gap 3.32 dB, over its 3 dB (``signoff sim`` on the uncommitted
   change); which of the two moved HD2 was not separated.
   Fix: ``python3 -m model`` runs a whole-modulator transient (``dsm_dc``, ``model_agree``, ``dsm_tone``)
   that stops on a timestep too small again with its step ceiling halved, at most twice, keeps each
   stopped run's log and prints where it stopped, and ``dsm_dc`` is back at the 2 ns of the other decks
   (the circuit, clock and deck as at commit 4baf751). The CI run's stopped point, ss_cold, range B, minus
   half scale, ran through at 1 ns (−0.484 against −0.5, 1.56% FS). ``dsm_power`` and ``dsm_swing`` are
   plain decks that signoff runs, without the rerun, and ``dsm_tone``'s rerun would not fit in its bench
   limit of 60 minutes after a first run of 52, so a stop there still leaves its rows without a figure.
   The stops stay possible in every whole-modulator run; the rerun makes one less likely to leave a row
   without a figure, it does not remove them.

gm1's THD at the crossings
   The whole crossings run found gm1's THD short of −54 dB at eight of nine crossings (−37.5 to −48.2 dB
   in range A), while the three sign-off corners read −58.5 dB or better. The THD had a sharp null near a
   tail unit of 2.0 µA, where the tail stack leaving saturation cancelled the degeneration's compression;
   the resistor corners and the skewed processes moved the unit away from it.
   Fix: gm1 was designed again so that its linearity comes from the degeneration depth (an rppd resistor
   of about 39 kΩ under each input device, with an input-gated pair for the large-signal current) and
   every tail and sink device keeps its headroom at full scale (datasheet, Curves). THD
   then falls steadily with the level and no longer depends on the unit current. In ``make crossings`` at
   commit 90add41 range A met −54 dB at all nine crossings; range B at ff, 85 C, 1.08 V reads
   −43.2 dB at full scale and stays open in ``signoff/pending`` with its three attempts.

Real-number model
-----------------

Noise of the model at a held DAC code
   The first ``model_sndr`` run at tt read 58.9 dB, short of the 60 dB row. Its noise came from one
   ``.noise`` run of gm1, the DAC and the bias cell with DAC1 held at one code, which read 115 µV in the
   band (1 to 100 kHz, input-referred), and the model added it at the input. Nine tenths of that power
   came from the bias cell's IFS chain and DAC1's sink, mostly as flicker noise. Their noise moves the
   full-scale current, which the bitstream multiplies, so in the loop its low-frequency part is carried to
   the bitstream's own spectrum and leaves the band, except for the part that the in-band signal carries.
   The held code kept it in the band at full strength.
   Fix: ``model/extract.py`` sums the devices' contributions in two groups. The IFS chain, the bias cell,
   the reference resistors and DAC1's sink move the full-scale current (``chain_white``, taken between 1
   and 2 MHz, and ``chain_flicker``, the rest in the band), and the model multiplies ID1 and ID2 by that
   noise, the flicker part from a bank of first-order processes a half decade apart. The rest (gm1, DAC1's
   PMOS sources and the source resistance) is added at the input. SNDR at tt then read 64.8 dB. Both
   figures remain estimates from ``.noise``, since ngspice has no periodic noise analysis, and every
   ``model_sndr`` run prints the three noise figures.

gm1's input noise above its target (open)
   The architecture gives gm1 at most 30 µV of input-referred noise in 100 kHz. The estimate of
   ``model_sndr`` for gm1 with DAC1's sources and the source resistance reads 45 µV at ss_cold, 59 µV at
   tt and 72 µV at ff_hot, mostly from gm1's degeneration and load devices. No row of the specification
   binds it, and ``sndr`` holds at every corner with it (63.2 dB at ff_hot). Not mended.

The comparator extraction ran for three minutes
   The first comparator run of the model's extraction printed at 10 ps over 96 cycles, which held ngspice
   to 10 ps steps: 3 minutes at each corner. It now ramps through ±2 mV in 32 cycles with a 0.2 ns step
   ceiling and takes under a second. The threshold is resolved to 0.125 mV, a step of the ramp.

Sinc3 decimator
---------------

Unknown outputs counted on known values
   A run of the decimator's testbench with a temporary monitor added counted three cycles in which the
   second decimator's outputs were unknown, although the values printed in those cycles were known.
   Cause: in Icarus Verilog 13, ``$isunknown`` on a concatenation returned true for known operands when
   another process on the same edge printed a real computed from a signed vector. A test case of a dozen
   lines showed the same, and neither separate ``$isunknown`` calls nor a reduction XOR compared with x
   did. Fix: the checker tests for unknown bits with a reduction XOR.

The flow stopped under the parallel test target
   Once ``make test`` ran its parts with ``make -j4``, the clean-clone CI run failed ``decimator_flow``
   within a second: the stock flow's make stopped with "No rule to make target ... 2_1_floorplan.sdc".
   The job server and flags of the calling make reached the stock flow through MAKEFLAGS, since signoff
   runs the bench's command inside it. Fix: ``flow/run.sh`` unsets MAKEFLAGS, MFLAGS and MAKELEVEL before
   it calls the stock flow.
