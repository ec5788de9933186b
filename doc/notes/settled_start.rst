Settling from the kick in the steady-frequency benches
======================================================

The pushing bench started each of its seven supply points from the operating point with a 0.2 V
differential kick and read 40 cycles from 100 ns, so five sixths of every run went to settling. Its 25
runs took 76 minutes in the CI run of 717b137, the largest share of the sign-off.

Cause. The kick puts about 33 mA in the inductor where the oscillating tank carries 13 to 18 mA, and the
operating point's common mode sits about 0.2 V above the oscillating one. Charge then has to move through
the varactor gates, VTUNE behind its 2 kohm resistor, VVAR, VOFF and the bank's off-state plates, which
follow VOFF only through their weak pull-ups. At tt, code 0 and 0.9 V the frequency came within 0.2 MHz
of its final value about 90 ns after the kick and within 0.1 MHz after about 110 ns, and the plates were
still rising 300 ns after it (scratch runs of the pushing deck on the reduced extraction of fbec972).

Fix. The pushing deck runs one transient of 80 ns from the kick at 1.80 V and reads the state of every
node that holds charge behind a capacitor or a weak bias: TP, TN, VTUNE, both varactor gates, the
divider's input gates, VOFF, VVAR and the eight plates. Each supply point starts from that state through
.ic, moved by the change of the operating point between 1.80 V and its own supply, waits 40 ns and reads
40 cycles as the mean of eight 32-cycle spans. The state is read where the differential inductor current
peaks, because the operating point under .ic can only give the winding the current that its series loss
carries at the forced voltage. The model bench's three supply points (``supplies`` in the tank library)
are run the same way.

Three first versions failed. Without VTUNE among the held nodes, a point restarted at 1.80 V read 12 MHz
high and took about 50 ns to come back, because VTUNE carries an 80 mV ripple and its mean started 35 mV
high and had to relax through the 2 kohm resistor. With the state read where one half of the winding had no
voltage, the first cycles at ss_cold came out 7% too large, because the tail's ripple moves the two
halves' currents apart, so the two halves' voltages are now summed. With 25 ns before the cycles, the
end-to-end slope at ss_cold read -0.13 MHz/V against about -0.6 MHz/V from 1 us runs, because the plates'
share of the pushing takes tens of nanoseconds to appear after the supply changes.

Comparison
----------

``make settled-compare`` runs the deck of c39934e beside the deck of fbec972 at every corner, with the
older deck's frequencies printed in full. The older deck printed six digits, which moves one step's slope
by up to 0.17 MHz/V; the six-digit figures of the same runs are 2.743, 2.224, 3.767, 3.434 and
4.808 MHz/V worst and -2.286, -0.399, -1.969, -2.775 and -3.491 MHz/V end to end, in the table's order.
The reference is a separate scratch run at each corner of seven 300 ns transients from the kick, read as
the mean of eight 32-cycle spans at 100, 120, 150, 200, 250 and 280 ns, given as the range over those
times (340 ns runs at ss_cold, read up to 340 ns).

.. list-table:: Pushing figures in MHz/V: the decks' runs of 2026-12-21, the reference's scratch runs of 2026-12-20 and 2026-12-21
   :header-rows: 1

   * - Corner
     - Kicked, worst step
     - Settled, worst step
     - Reference, worst step
     - Kicked, end to end
     - Settled, end to end
     - Reference, end to end
   * - tt
     - 2.755
     - 2.798
     - 2.82 to 2.86
     - -2.295
     - -2.228
     - -2.24
   * - ss_cold
     - 2.251
     - 2.233
     - 2.08 to 2.85
     - -0.422
     - -0.700
     - -0.35 to -0.88
   * - ss_hot
     - 3.771
     - 2.340
     - 2.35 to 2.44
     - -1.982
     - -1.884
     - -1.93 to -1.96
   * - ff_cold
     - 3.527
     - 3.718
     - 3.67 to 3.70
     - -2.778
     - -2.764
     - -2.75 to -2.77
   * - ff_hot
     - 4.836
     - 4.569
     - 4.52 to 4.54
     - -3.492
     - -3.480
     - -3.46 to -3.47

M13's least current agreed within 0.1% at every corner. The settled deck is within 0.10 MHz/V of the
reference at tt, ss_hot, ff_cold and ff_hot. It differs from the kicked deck by more than 0.2 MHz/V in
the worst step at ss_hot and ff_hot and in the end-to-end slope at ss_cold, and the kicked deck is the one
away from the reference at ss_hot and ff_hot. One kicked point can be 0.1 MHz off: at ss_hot its 1.80 V
point read 2626.67 MHz alone and in the deck, and 2626.78 MHz at the same time when it ran after three
other 300 ns runs in one session, so a point's reading depends on what ran before it.

At ss_cold no run of a few hundred nanoseconds settles. The reference still moved by 0.1 MHz between 200
and 340 ns, two 1 us runs put the end-to-end slope near -0.6 MHz/V, and every point at a 20 ps step
wanders by about 0.1 MHz with a period near 70 ns, which a 10 ps run does not show. The worst step there
is uncertain by about 0.8 MHz/V in either deck.

The CPU time of a run is the user and system time of ``signoff sim ... -j 1``, with the two decks run
side by side at each corner (2026-12-21, 02:11 to 02:32 UTC). The machine's speed changed by up to 1.8
times over the night, so only runs side by side compare: the kicked deck took 144 s at tt at 01:02 and
264 s at 02:15. The settled deck simulates 24,365 time points against 42,063, 58%, and took 70% of the
CPU time, the rest going to its eight operating points and the restarts.

.. list-table:: CPU time of a pushing run in seconds, runs of 2026-12-21
   :header-rows: 1

   * - Corner
     - Kicked
     - Settled
   * - tt
     - 264
     - 188
   * - ss_cold
     - 270
     - 184
   * - ss_hot
     - 246
     - 178
   * - ff_cold
     - 261
     - 189
   * - ff_hot
     - 252
     - 165

The model bench's supply points moved by at most 0.10 MHz at tt, ss_cold, ff_cold and ff_hot, and by
0.20 to 0.33 MHz at ss_hot, where the kicked 1.80 V point is the one noted above (``model_supplies``
beside ``model_supplies_kicked``, runs of 2026-12-21 from 01:56 to 02:10 UTC). Those three points took
100 to 130 s of CPU against 121 to 146 s.

Benches left as they were
-------------------------

The noise deck was started settled in the same way, with 25 ns before its cycles (244568f). Its phase
noise agreed within 0.1 dB except at ss_cold (0.4 dB), and it agreed in every figure at ff_cold and
ff_hot, but its tank-current sensitivity read 9.63 MHz/mA at tt against 9.29 from the kicked deck and
9.30 from a 300 ns run read at 250 ns, 3.6% off where 2% was allowed, 4.7% off at ss_hot and -46.0
against -36.7 MHz/mA at ss_cold. The deck was put back.

The tank library's sweeps were tried with every jump of code and tuning together started from a kick of
its own and that first row read after 80 ns in place of 150 ns (244568f). At tt, ss_cold, ss_hot and
ff_cold the tuning bench's least rise moved by at most 0.08 MHz, but single points on the steep part of
the curve at code 8 moved by 0.33 MHz at tt and 0.44 MHz at ss_hot, so the sweeps were put back as well.
A settled state carried to another code or tuning took longer to settle than the kick (at tt, a point
started at 0.9 V from the state at 0.3 V was still 0.4 MHz off after 35 ns), so the chain bench, which
measures three unrelated codes and tunings, was not changed.
