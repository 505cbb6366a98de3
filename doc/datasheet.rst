Datasheet
=========

``dsm`` is a second-order continuous-time gm-C delta-sigma modulator on IHP SG13G2 for monitor voltages in
an optical-module controller. It converts a differential input around 0.70 V into a one-bit stream at
25.6 MHz with an oversampling ratio of 128 for a 100 kHz band, from a single supply of 1.08 to 1.32 V and
over −40 to 85 C. RANGE selects a full scale of ±0.30 V or ±0.15 V peak differential.

Every figure below comes from the sign-off run named in the README. Each bench that holds gm1 simulates its
drawn layout, extracted; the bias cell, gm2, the DAC, the comparator and the clock buffer are schematics,
since they are not drawn yet.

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
     - 25.6 MHz, duty cycle 40 to 60%
   * - input common mode
     - 0.70 V
   * - reference VREFP − VREFN
     - 0.30 V around 0.70 V, gates only
   * - full scale, range A (RANGE = 0)
     - ±0.30 V peak differential
   * - full scale, range B (RANGE = 1)
     - ±0.15 V peak differential

Performance
-----------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - condition
   * - bitstream mean error at ±half scale
     - 1.56% of full scale at most
     - tt, ss_cold, ff_hot, both ranges, 256 bits after 64 cycles, no trim
   * - in-band SQNDR
     - 65.0 dB
     - −6 dBFS at 25 kHz, range A, tt, noise-free transient, 2048 bits after 128 cycles, Hann window
   * - first transconductor THD at full scale, 33 kHz
     - −63.8 dB (range A), −58.5 dB (range B) at the worst corner
     - extracted gm1, the other blocks schematics
   * - range B to range A transconductance ratio
     - 1.967 to 2.028
     - tt, ss_cold, ff_hot
   * - supply power
     - 297 µW (range A), 362 µW (range B)
     - tt, 1.2 V
   * - bias start-up
     - 9.3 to 12.0 µs
     - supply ramp of 10 µs, from 90% of the supply; tt, ss_cold, ff_hot
   * - BS delay after the rising edge of CLK
     - 1.29 to 1.94 ns
     - tt, ss_cold, ff_hot
   * - DAC switching delay after the rising edge of CLK
     - 1.39 to 2.21 ns
     - tt, ss_cold, ff_hot

The supply rejection of the front end is not met yet (0.1 dB at the worst sample, near 10 MHz, against
45 dB). The real-number model, the sinc3 decimator and the layouts of the blocks other than gm1 are not
built yet.

.. image:: psrr.png
   :alt: supply rejection against frequency, worst sample at each corner

.. image:: gm1_layout.png
   :alt: layout of gm1 with CMFB1

.. image:: spectrum.png
   :alt: bitstream spectrum at −6 dBFS
