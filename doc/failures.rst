Design failures
===============

Each failure below was met while the first cut of the circuits was simulated. The cause and the fix are given
for each, and a failure that is still open says so.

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
   (0.35 ns at ss_cold), so the loop is not harmed; the 50 ps design target is missed.

Comparator operating point at ss_cold
   The comparator bench's operating point did not converge at ss_cold with both latch sides balanced. The
   bench sets the latch nodes with ``.nodeset``.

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
