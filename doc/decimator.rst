Sinc3 decimator
===============

``sinc3`` filters the modulator's bitstream with a third-order sinc kernel and decimates it by 128, from
25.6 MHz to 22-bit words at 200 kS/s. It is a cascaded integrator-comb filter with three integrators at
the clock rate and three combs of differential delay one at the word rate. Every stage is 22 bits wide and
wraps modulo 2\ :sup:`22`, which is exact because the kernel sums to 2\ :sup:`21`. The RTL is
``rtl/sinc3.sv``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - description
   * - ``clk``
     - input
     - 1
     - modulator clock, 25.6 MHz; each rising edge samples ``bs``
   * - ``reset``
     - input
     - 1
     - synchronous reset, active high
   * - ``bs``
     - input
     - 1
     - bitstream, 1 for the positive feedback level
   * - ``data``
     - output
     - 22
     - word in two's complement, held for 128 clock cycles
   * - ``valid``
     - output
     - 1
     - high for one clock cycle with each new word

Operation
---------

Each rising edge of ``clk`` samples ``bs`` as 0 or 1, and every 128th edge writes a word to ``data``. With
bs(m) the bit sampled on edge m, the word written on edge n is

.. math::

   \mathrm{data}(n) = \sum_{k=0}^{381} h(k)\, \mathrm{bs}(n-3-k) - 2^{20}

where h is the convolution of three runs of 128 ones, 382 taps that sum to 2\ :sup:`21`. The newest bit
of a word is therefore the one sampled three edges before the edge that writes it, and the group delay is
193.5 clock cycles (7.56 µs). ``valid`` rises on the same edge as the word and falls on the next.

.. list-table::
   :header-rows: 1

   * - bitstream
     - ``data``
   * - all ones
     - +1 048 576 (+2\ :sup:`20`)
   * - all zeros
     - −1 048 576 (−2\ :sup:`20`)
   * - mean m of the ±1 stream
     - 2\ :sup:`20` m

The modulator's full scale thus reads ±2\ :sup:`20`, with one bit of headroom in the word.

Reset and start-up
------------------

``reset`` is sampled on the rising edge of ``clk``. The first edge with ``reset`` high clears every
register, so ``data`` and ``valid`` are 0 from that edge on, whatever they held before. Counting the
edges after reset is released from 1, words are written on edges 128, 256 and so on. ``valid`` stays low
for the first seven of them, so it is first high after edge 1024 and then after every 128th edge. The
kernel alone settles within three words, and the longer wait covers the analog bias, which may still
settle for up to 30 µs after the supply starts. The first flagged word holds only bits sampled after reset.
``data`` also changes on the seven unflagged edges.

Verification
------------

The testbench (``rtl/tb/sinc3_tb.sv``) feeds the bitstream of the modulator's real-number model
(``dsm_model`` with ``model/nominal.params``) to two decimators. The input is a −6 dBFS tone at 3.03 kHz
for 160 000 clock cycles, followed by dc steps of −0.24, −0.12, 0, 0.12 and 0.24 V of 8192 cycles each. A
checker keeps the bits and computes each word directly as the sum above, with a kernel of its own. Every
word flagged by ``valid`` must equal it, and ``valid`` must be high after edge 1024 and every 128th edge
after, and at no other time. The second decimator runs without reset for 100 cycles, so its registers
start unknown, and then gets a reset of two cycles and a one-cycle reset at cycle 90 001. Each clock cycle
after the first reset edge in which ``data`` or ``valid`` holds an unknown bit is counted.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - words checked, both decimators
     - 3116
   * - ``failures`` (words that differ and strobes out of place)
     - 0
   * - ``reset_unknowns``
     - 0
   * - ``failures`` with the planted fault (second comb one bit short)
     - 1558

The figures were printed by ``signoff sim signoff/dsm.toml decimator_sim --corner tt``, which runs
``benches/decimator_sim.py`` (also ``make decimator``) in 101 s. The planted fault was applied with
``patch -p1`` to a copy of the project and run with the same script.

Physical design
---------------

The block is placed and routed with OpenROAD-flow-scripts on the ihp-sg13g2 platform at 25.6 MHz
(``flow/run.sh``, also ``make flow``). The flow repairs timing at the slow and fast corners together,
constrains the ports again on the built clock tree before its repair, and fills the rows with filler
cells only. The routed block is then timed in OpenROAD with one corner's Liberty loaded at a time, on the
parasitics that OpenRCX extracted with the platform's rules, with the constraints below.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
   * - clock period
     - 39.0625 ns
   * - clock uncertainty
     - 0.2 ns for setup, 0.05 ns for hold
   * - input delay of ``bs`` and ``reset``
     - 0.5 to 5.0 ns after the mean clock arrival at the registers
   * - output delay of ``data`` and ``valid``
     - 0 to 10 ns after the mean clock arrival at the registers
   * - input driver and output load
     - sg13g2_buf_4, 10 fF
   * - derate on cell and net delays
     - 0.95 early, 1.05 late

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells, fill aside
     - 1654, of which 165 flip-flops
   * - die
     - 228.5 µm × 228.5 µm, core 58% used
   * - ``route_violations`` (detailed router)
     - 0
   * - setup slack, slow corner (1.08 V, 125 C)
     - 28.402 ns
   * - hold slack, slow corner
     - 0.314 ns
   * - setup slack, fast corner (1.32 V, −40 C)
     - 28.671 ns
   * - hold slack, fast corner
     - 0.105 ns
   * - run time
     - 131 s wall, 205 s CPU on 2 threads

The figures were printed by ``signoff sim signoff/dsm.toml decimator_flow --corner tt``. The setup
slack is set by the 10 ns output budget. Both corners use the platform's single set of extraction rules.
The routed netlist has not been simulated, and its GDS has not been checked with the kit's DRC and LVS
decks.
