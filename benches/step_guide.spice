* ══════════════════════════════════════════════════════════════════════════
* step_guide.spice
* Short simulator steps around the comparator's trip
* ══════════════════════════════════════════════════════════════════════════
* The comparator's slow approach to its trip point must be resolved in
* steps of about 1 us, and its delay after the balance in steps of about
* 0.1 us. With longer steps the simulator skipped the onset of the approach
* and tripped 0.8 mV early, or stepped over the whole trip, pulse and
* discharge in one 0.55 us step. This element senses the comparator's first
* stage and drives only its own capacitor, through which it draws nothing
* from the circuit. Within about 20 mV of the pair's balance, where first
* comes within 150 mV of left, it carries a 12 us sine, and past the balance
* a 2 us sine as well, whose truncation error sets the step there. Sensing
* the pair rather than vref follows the pair's offset, whose sigma is about
* 15 mV in the mismatch samples. Elsewhere it is idle, and the ramp takes
* the bench's long largest step.
bguide   guide   0   v = 0.5 * (1 + tanh((v(xcore.xcompare.first) - v(xcore.xcompare.left)
+                        + 150m) / 10m)) * sin(2 * pi * time / 12u)
+                      + 0.1 * (1 + tanh((v(xcore.xcompare.first) - v(xcore.xcompare.left))
+                        / 5m)) * sin(2 * pi * time / 2u)
cguide   guide   0   1p
