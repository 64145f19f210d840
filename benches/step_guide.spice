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
* 15 mV in the mismatch samples. A second element senses the level-sense
* node, which rises over about 1 us to the output buffer's threshold before
* the output snaps high within about 50 ns. From 0.25 V on it carries a
* 0.3 us sine, so steps of 12 to 26 ns lead into the snap. Without it, steps of
* 0.1 to 0.2 us came up to the snap, then one step of 14 to 26 ns held the
* one-shot's latch flipped with the comparator still low, and the pulse
* ended within 16 ns; a retry of a rejected step starts from the rejected
* solution, which fits that record (design notes). Its gate is linear
* and clipped, not a tanh, because a tanh's tail of a few uV on so short a
* sine still sets steps near 75 ns through the whole ramp. Elsewhere both
* are idle, and the ramp takes the bench's long largest step.
bguide   guide   0   v = 0.5 * (1 + tanh((v(xcore.xcompare.first) - v(xcore.xcompare.left)
+                        + 150m) / 10m)) * sin(2 * pi * time / 12u)
+                      + 0.1 * (1 + tanh((v(xcore.xcompare.first) - v(xcore.xcompare.left))
+                        / 5m)) * sin(2 * pi * time / 2u)
cguide   guide   0   1p
bsense   sguide  0   v = 0.1 * min(1, max(0, (v(xcore.xcompare.sense) - 0.25) / 0.1))
+                      * sin(2 * pi * time / 0.3u)
csense   sguide  0   1p
