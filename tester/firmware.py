# ══════════════════════════════════════════════════════════════════════════
# firmware.py
# Constants of the firmware's reading formula
# ══════════════════════════════════════════════════════════════════════════
# A ramp lasts C Vref / I plus a dead time, from the threshold crossing to
# the start of the next ramp (comparator delay, one-shot and reset), which
# does not scale with the current. A reading G * N / count is right for
# the dead time at the trim current only, and on the model it read up to
# 0.6% low at the fast edge of the window (model sweep of the CI run of
# commit c6646ee, N = 32). The formula therefore takes a fixed dead time D
# off each ramp before it divides:
#
#     G[k] = I_force[k] * (count_trim / N_trim - D)
#     I    = G[k] / (count / N - D)
#
# with D in clocks. D is a design constant, the same for every part. The
# tester procedure (procedure.py) and the transistor reading bench
# (benches/post.py) both take it from here.

CLOCK_HZ = 32768.0

# D is the dead time at tt, 27 C and 1.8 V of the core before its comparator
# and one-shot were drawn, from the model's parameter bench in the CI run of
# commit c6646ee: 6.31 to 6.68 us over the ramp slopes of the window,
# 6.42 us at the middle one. The extracted core's dead time is longer (its
# reset time row gives 8.12 us at ss_cold in the CI run of commit b55cc60),
# and the readings meet every row with D as it stands.
DEAD_S = 6.4e-6
DEAD_CLOCKS = DEAD_S * CLOCK_HZ

