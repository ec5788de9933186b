Crossed corners
===============

The locked corners pair slow transistors with the low supply and high R and C, and fast transistors with
the high supply and low R and C. ``make crossed-corners`` runs each block's shortest bench once at the
crossings that the ranges allow, from the configuration ``benches/crossed.toml``: ss at 1.98 V and ff at
1.62 V, and ss with low R and C at 1.62 V and ff with high R and C at 1.98 V, each at -40 and 85 C. The
pushing bench runs there too, because its worst step was the one at 1.62 V. The figures below come from its
run of 2026-12-20 on the schematics. It is a design check and gates nothing in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair gm / loss (at least 3)
     - Varactor ratio (at least 2)
     - Bit weight error (at most 5%)
     - Divider ratio
     - Bias start-up
     - Bias loop margin
     - Pushing at code 0
   * - ss, 1.98 V, -40 C
     - 3.35
     - 2.41
     - 1.05%
     - 16.000
     - 100%
     - 8.87 dB
     - 2.4 MHz/V
   * - ss, 1.98 V, 85 C
     - 2.77, missed
     - 2.58
     - 1.07%
     - 16.000
     - 100%
     - 8.85 dB
     - 2.2 MHz/V
   * - ff, 1.62 V, -40 C
     - 3.47
     - 2.33
     - 1.54%
     - 16.000
     - 100%
     - 8.60 dB
     - 4.1 MHz/V
   * - ff, 1.62 V, 85 C
     - 2.60, missed
     - 2.46
     - 1.49%
     - 16.000
     - 100%
     - 8.55 dB
     - 5.3 MHz/V
   * - ss, low R and C, -40 C
     - 3.29
     - 2.29
     - 1.43%
     - 16.000
     - 100%
     - 8.57 dB
     - 3.4 MHz/V
   * - ss, low R and C, 85 C
     - 2.72, missed
     - 2.46
     - 1.44%
     - 16.000
     - 100%
     - 8.49 dB
     - 3.9 MHz/V
   * - ff, high R and C, -40 C
     - 3.53
     - 2.45
     - 1.11%
     - 16.000
     - 100%
     - 8.89 dB
     - 1.4 MHz/V
   * - ff, high R and C, 85 C
     - 2.65, missed
     - 2.58
     - 1.09%
     - 16.000
     - 100%
     - 8.90 dB
     - 2.7 MHz/V

Every block works at every crossing, and the pushing stays under 8 MHz/V with M13 carrying 0.25 mA or
more. The pair's conductance misses 3 at the four hot crossings, as it does at ss_hot and ff_hot. Its bench
holds the tail at 1.6 mA, the least that the bias block gives, which it gives only at ss_cold: when hot the
same current buys less gm, and the bias gives 1.9 to 2.6 mA. The bias benches show what the tail gets at
each crossing (2.0 to 3.2 mA into the DC load after both ramps). The divider's CML swing is least at ss with
low R and C at 85 C, 0.38 V against 0.5 V at typical, and still divides by 16. Nothing was mended for these
crossings, and no row of the project's own was added for them.
