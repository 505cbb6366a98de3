Datasheet
=========

``dsm`` is a second-order continuous-time gm-C delta-sigma modulator on IHP SG13G2 for monitor voltages in
an optical-module controller. It converts a differential input around 0.70 V into a one-bit stream at
25.6 MHz with an oversampling ratio of 128 for a 100 kHz band, from a single supply of 1.08 to 1.32 V and
over −40 to 85 C. RANGE selects a full scale of ±0.30 V or ±0.15 V peak differential.

Every figure below comes from schematic simulation, without extracted layout, in the sign-off run named in
the README.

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
     - 65.1 dB
     - −6 dBFS at 25 kHz, range A, tt, noise-free transient
   * - first transconductor THD at full scale, 33 kHz
     - −56.0 dB (range A), −54.9 dB (range B) at the worst corner
     - schematic; the specification binds the extracted layout
   * - range B to range A transconductance ratio
     - 1.961 to 2.006
     - tt, ss_cold, ff_hot
   * - supply power
     - 267 µW (range A), 332 µW (range B)
     - tt, 1.2 V
   * - bias start-up
     - 16.6 to 19.99 µs
     - supply ramp of 10 µs, from 90% of the supply; tt, ss_cold, ff_hot
   * - BS delay after the rising edge of CLK
     - 1.29 to 1.94 ns
     - tt, ss_cold, ff_hot
   * - DAC switching delay after the rising edge of CLK
     - 1.39 to 2.21 ns
     - tt, ss_cold, ff_hot

The supply rejection of the front end is not met yet (−29.7 dB at the worst sample, at 10 MHz, against 45 dB). The
real-number model, the sinc3 decimator and the layout are not built yet.

.. image:: spectrum.png
   :alt: bitstream spectrum at −6 dBFS
