Real-number model
=================

``raiband_vco_model`` (``model/raiband_vco_model.sv``) is a SystemVerilog model of the macro's tank and
divider. It computes the tank frequency from the inductor and the capacitance on each tank node, the
amplitude at which the pair's negative conductance cancels the tank's loss, a start-up delay and a
phase-noise figure, and drives FDIV at the
tank frequency over 16 so that ``raiband_cal`` runs on it unchanged. Every coefficient comes from a
parameter file, which holds the results of block simulations at one corner. The model is compared with the
transistors at every code at 0.9 V, and must agree within 1%.

Equations
---------

Capacitances and conductances are per side, measured from TP or TN to ground with the two nodes driven in
antiphase, so the differential capacitance is C_d = C_side / 2. A is the differential peak amplitude.
Every pair of ``lo`` and ``hi`` values is interpolated linearly in A, and extrapolated beyond the two block
amplitudes, with the weight

::

    w = (A - amplitude_lo_v) / (amplitude_hi_v - amplitude_lo_v)

The varactor entries are interpolated linearly in VTUNE between tune points and held at the end points.

::

    C_side = wire_f + shunt_f + pair(A) + divider(A) + bank_off(A) + sum of bitK(A) over the bits that are on
             + varactor(VTUNE, A) + supply_f_per_v (VDD - vdd_ref_v) + temp_f_per_k (T - temp_ref_c) + trim
    G_side = divider_s(A) + bank_off_s(A) + sum of bitK_s(A) over the bits that are on + varactor_s(VTUNE, A)
    R_d    = 1 / (series_ohm C_d / L + G_side / 2)
    G_pair = pair_s(A) + pair_s_per_v (VDD - vdd_ref_v) + pair_s_per_k (T - temp_ref_c)
    A      = min(A where -G_pair / 2 = 1 / R_d, 2 common_mode_v)
    f      = 1 / (2 pi sqrt(L C_d)) sqrt(1 - series_ohm^2 C_d / L)

The inductor's series loss enters R_d as a parallel resistance of L / (series_ohm C_d). G_pair is the
pair's in-phase conductance per side, negative, measured with the bias block's tail current flowing, so the
tank current and its supply and temperature slopes act through it. Every term of -G_pair / 2 - 1 / R_d is
linear in w, so the amplitude where it crosses zero is found in one step, and C_side and G_side are then
taken at that amplitude. The plan's current-source estimate, A = (2 / pi) I R_d, read 0.86 V at code 0 at
tt against 1.05 V from the conductances, because the grounded-source pair does not switch its current
fully, so the model uses the conductances.

Start-up waits for the bias, then grows from the imbalance that the supply ramp leaves on the tank, at the
rate that the pair's small-signal conductance leaves over the tank loss::

    sigma   = (-pair_small_s / 2 - 1 / R_d) / (2 C_d)
    t_start = bias_start_s + ln(0.9 A / SEED_V) / sigma

With sigma at or below zero the tank never starts. The model then reports a negative start-up delay, prints
a message when power_good rises, and keeps FDIV low. Here the model differs from the macro, whose static
CML divider runs free while its input is at rest: the macro's FDIV toggles before the tank starts and also
when the tank never starts. raiband_cal's activity timeout is therefore reached on the model's dead tank,
but on the macro only when FDIV itself is dead. Phase noise at an offset df follows Leeson's form::

    L(df) = 10 log10(2 NOISE_FACTOR k T / P (f / (2 Q df))^2),  P = A^2 / (2 R_d),  Q = R_d sqrt(C_d / L)

with T in kelvin. NOISE_FACTOR (2) and SEED_V (1 mV) are module parameters, because no block simulation
gives them. The noise factor is an assumption for a cross-coupled pair whose tail noise the centre tap keeps
out of the tank, so the model's phase noise is a rough figure beside the noise bench's estimate. The growth
term is a few nanoseconds at every corner, and the start-up delay is mostly bias_start_s.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vtune, temp_c
     - real input
     - supply in V, tuning voltage in V, temperature in C
   * - code[3:0]
     - input
     - bank code
   * - power_good
     - input
     - end of the supply ramp, from which start-up is counted
   * - trim_f
     - real input
     - fixed capacitance per side added to C_side, 0 in normal use
   * - seed
     - input
     - seed of FDIV's start phase
   * - fdiv
     - output
     - tank frequency over 16
   * - frequency_hz, amplitude_v, startup_s, noise_1mhz_dbc
     - real output
     - f, A, t_start and L(1 MHz) at the present inputs

The outputs follow every input at once. FDIV's first edge comes t_start after power_good rises, plus a
seeded fraction of its period, and every half period lasts eight tank periods at the frequency of that
moment, so a code change moves it at once. Edge times are kept as absolute reals, so rounding to the time
precision never accumulates. The parameter file is named by the module parameter ``PARAMETER_FILE``
(``model/raiband_vco_tt.params`` by default) or by the plusarg ``+params=FILE``.

Parameter file
--------------

A parameter file holds one ``name value`` pair a line, in SI units, and a line that starts with ``#`` is a
comment. A missing name, an unknown or repeated name, a value that is not a plain decimal number, tune
points that do not rise, and a tune_count under 2 each stop the simulation with a fatal error. The tuning
table has tune_count rows, numbered from 0, of ``tune_v_I``, ``varactor_lo_f_I``, ``varactor_hi_f_I``,
``varactor_lo_s_I`` and ``varactor_hi_s_I``.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Source
   * - vdd_ref_v, temp_ref_c
     - supply and temperature of the block simulations
     - the corner
   * - inductance_h, series_ohm
     - differential inductance and series loss
     - the inductor model, raiband_inductor
   * - wire_f
     - tank bus wire to the inductor
     - the wire loads of raiband_vco
   * - shunt_f
     - inductor winding capacitance
     - the inductor model, raiband_inductor
   * - amplitude_lo_v, amplitude_hi_v
     - the two differential peak amplitudes of the block simulations
     - chosen around the tank's amplitude
   * - pair_lo_f, pair_hi_f
     - cross-coupled pair and tail
     - tank block, driven at each amplitude
   * - pair_lo_s, pair_hi_s
     - the pair's in-phase conductance per side at each amplitude, negative
     - tank block with the bias block's tail current, driven at each amplitude
   * - pair_small_s
     - the pair's in-phase conductance at small amplitude, negative
     - tank block, driven at 0.1 V
   * - pair_s_per_v, pair_s_per_k
     - change of the pair's conductance with VDD and temperature
     - tank and bias blocks at a second supply and temperature
   * - divider_lo_f, divider_hi_f, divider_lo_s, divider_hi_s
     - divider input load
     - divider block, driven at each amplitude
   * - bank_off_lo_f, bank_off_hi_f, bank_off_lo_s, bank_off_hi_s
     - bank with code 0
     - bank block at code 0
   * - bitK_lo_f, bitK_hi_f, bitK_lo_s, bitK_hi_s (K = 0 to 3)
     - what bit K adds when on
     - bank block at code 2^K less code 0
   * - tune_count, tune_v_I
     - tuning points
     - varactor block
   * - varactor_lo_f_I, varactor_hi_f_I, varactor_lo_s_I, varactor_hi_s_I
     - varactors in series with their coupling capacitors, at VVAR
     - varactor block with the bias block's VVAR, driven at each amplitude
   * - supply_f_per_v, temp_f_per_k
     - change of C_side of all blocks with VDD and temperature at fixed amplitude
     - all blocks at a second supply and temperature
   * - common_mode_v
     - tank common-mode level
     - tank block, the centre tap's mean between the two amplitudes
   * - bias_start_s
     - time from the end of a 100 ns supply ramp to 90% of the tank current
     - bias and tank blocks, with the tank nodes held at the centre tap through the inductor's loss

``tests/cases/raiband_vco_model_example.params`` holds hand-written values near the tank at tt. They come
from no simulation, and serve the tests alone.

``model/raiband_vco_tt.params`` is written by ``make model-params`` from the model bench's parameters stage
at tt, and its second line names that run. Its supply and temperature terms (supply_f_per_v, pair_s_per_v,
temp_f_per_k and pair_s_per_k) are linear slopes from the file's corner, taken between 1.62 and 1.98 V and
over a single step of 20 C, and the model extrapolates them to any other vdd and temp_c. The tt file
therefore keeps the 1% of the model_agreement row near tt, 1.8 V and 27 C, where the model bench's own
parameters are this file. Away from that point the error grows with the code. On the tt process at 1.62 V
and -40 C the tt file read 0.13% high at code 0 and 0.975% high at code 15, at the edge of the 1%, where
parameters from block simulations at that corner kept every code within 0.49% (``signoff sim`` of the model
bench at a corner of the tt process, 1.62 V and -40 C, on a copy of the configuration, 2026-12-21, on the
design of commit 6780204). A simulation at another supply and temperature therefore takes its parameters
from the block simulations there: the model bench with ``-D stage=parameters`` at a corner of that supply
and temperature writes them to ``model.params`` in its run folder.

Model bench
-----------

``tb/raiband_vco_model_tb.sv`` runs ``raiband_cal`` on the model, with a 32 MHz reference and VTUNE at
0.9 V during calibration. A calibration starts a 100 ns supply ramp, raises power_good and releases rst_n at
its end, and times done from the start of the ramp. A run with no done within 320 reference cycles stops with
a fatal error. ``make -f mk/model.mk model-tb`` builds it with Verilator into ``build/model``. It takes
``+params=FILE``, ``+vdd=V`` and ``+temp=C`` (the parameter file's corner by default), ``+seed=S``,
``+pushing_code=N`` (8 by default) and one of the following modes.

.. list-table::
   :header-rows: 1

   * - Mode
     - Prints
   * - bench
     - ``model_code_mhz`` for codes 0 to 15 at 0.9 V, then ``code`` and ``settle_us`` of a calibration from
       reset, ``model_low_mhz`` and ``model_high_mhz`` for codes 0 to 15 (VTUNE at 0.3 and 1.5 V), at the
       picked code ``amplitude_v``, ``startup_ns`` and ``pn_1mhz_dbc`` at 0.9 V, and ``model_supply_mhz`` at
       the pushing code and 0.9 V for 1.62, 1.80 and 1.98 V, the transistor bench's three supplies
   * - playback
     - ``code`` and ``settle_us`` of a calibration from reset with FDIV made from a table of sixteen
       frequencies (``+table=FILE``, MHz, codes 0 to 15) in place of the model's, starting 200 ns after
       the ramp
   * - curve
     - f at every code against VTUNE from 0.3 to 1.5 V in 0.05 V steps
   * - pushing
     - f at every code at 0.9 V against VDD from 1.62 to 1.98 V in 0.06 V steps, with each code's largest
       slope
   * - temperature
     - for -40 to 85 C in 5 C steps, a calibration from reset with its code and settle time, f at 0.9, 0.3
       and 1.5 V at that code, and the band margin, the smaller of 2400 MHz less f(0.3 V) and f(1.5 V) less
       2484 MHz
   * - point
     - the model's outputs at ``+code=N`` and ``+vtune=V``, and FDIV's edge count, first edge and frequency
       over 1 us after power_good

Tables go to the file named by ``+table=FILE``, or to the standard output. ``make -f mk/model.mk
model-tables`` writes the curve, pushing and temperature tables under ``build/model/NAME/``, where NAME is
the parameter file's, for ``MODEL_PARAMS`` (``model/raiband_vco_tt.params`` by default) at ``MODEL_VDD``
and ``MODEL_TEMP`` when they are given.

Signoff benches
---------------

``benches/model.tcl`` serves two command benches of ``signoff/raiband.toml``, model and model_blocks, and
its argument names the stage at which it stops. Every stage first runs the block simulations and the
bias's start at the corner and writes the model's parameters into its run folder.

.. list-table::
   :header-rows: 1

   * - Stage
     - Bench
     - Runs after the block simulations
     - Rows
   * - parameters
     - model, with ``-D stage=parameters``
     - nothing; ``make model-params`` copies the tt file to ``model/raiband_vco_tt.params``
     - none
   * - model
     - model_blocks
     - the model bench on those parameters
     - model_coverage, at tt
   * - whole
     - model
     - the model bench, then raiband_vco on transistors at every code at 0.9 V, at code 0 at 1.62, 1.80 and
       1.98 V, the transistors' table played back through raiband_cal, and the window's ends on transistors
     - band_coverage, calibration_model, model_agreement

A trial bit is kept at a count of 76 or more. The count is the tank frequency over 16, counted over 16 cycles
of the 32 MHz reference, so one count is worth 32 MHz at the tank. The count that the logic reads can differ
by one from the table's steady frequency, through the window's phase against FDIV, the synchronisers at both
ends of the window and the tank's settling in the one reference cycle after a code change. The bench therefore
walks the search from the MSB on the table at 0.9 V, follows both outcomes of every trial whose count lies
within one count of the threshold, and collects every code on which the search can end. The threshold and the
window length are read from raiband_cal's parameters. The transistors' window ends are then simulated at each
of those codes, each code in a run of its own with VTUNE at 0.3 V for 150 ns from the operating point and then
at 1.5 V for 80 ns. The codes do not share a run, because the bank settles slowly after a code change that
raises the frequency (see "Band coverage at a count on the threshold" in the notes). Each code is printed with
its frequencies at 0.3 and 1.5 V and its band margin, and ``margin_mhz`` is the worst of them. The playback's
own pick is printed as ``code``. A pick outside the walked codes stops the bench, because the walk and the
logic then disagree.

The model's codes come from the model's own table at 0.9 V in the same way, and ``model_margin_mhz`` is the
worst band margin over them. When the model's tank does not start, its calibration ends on the reset code
after the activity timeout, and that code alone is taken.

model_coverage judges ``model_margin_mhz`` of the model stage, which is the model's band coverage from the
block simulations and the inductor model alone, in about a third of the time of the whole stage. It runs at tt
only. It is there for the planted fault ``tests/faults/inductor_coupling_typo.patch``, which types the
inductor's coupling as 0.06, so the differential inductance falls from 4.0 to 2.65 nH. The model reads the
inductor from the same netlist, so the fault's rerun of this row takes the place of a rerun of the whole stage
at five corners. band_coverage still holds the transistors to the band at every corner.

Logic bench
-----------

``tb/raiband_cal_tb.sv`` runs ``raiband_cal`` around the model at the parameter file's corner and reads its
cases from ``tests/cases/raiband_cal_cases.txt``. A case that puts one code at a given frequency at 0.9 V
finds the trim that does so by bisection on the model's frequency, so every other code keeps the bank's
curve from the parameters. Each run checks the code during reset, that done rises within its limit and then
holds, and that the picked code is in bounds. A kept code must lie above 2400 MHz, since it read 76 counts
or more, and the next code up below 2432 MHz, since it read 75 or fewer. A tank that never starts must end on code 8.
Reset cases drop rst_n inside the counting window of a given trial and release it again, and the search must
restart from 4'b1000 and end in bounds. The bench prints ``cases``, ``settle_us_worst`` and ``failures``,
and a ``miss`` line for every failing run. ``benches/logic.tcl`` builds it with ``mk/cal.mk``, runs it on
``model/raiband_vco_tt.params``, and runs the Icarus reset test.

The planted fault ``tests/faults/cal_strict_threshold.patch`` keeps a bit only above 76 counts. The case
strict_rule_76 puts code 10 at 2437 MHz, where it reads 76, so the faulty logic ends on code 8 or 9 out of
bounds, and the edge cases at 2432 MHz catch it as well.

Records
-------

Three records are too long for CI and run on the model at the committed tt parameters. ``make
model-records`` writes them into ``doc/records``, each file headed by the line that says how it was made.
The results below come from its run of 2026-12-21 at commit 1f21467, on the parameters of the ``make
model-params`` run of commit 89df40c.

.. list-table::
   :header-rows: 1

   * - Record
     - Contents
     - Result at tt
   * - ``model_curve.txt``
     - f at every code against VTUNE from 0.3 to 1.5 V in 0.05 V steps
     - every code rises across the window, from 2171 MHz (code 15 at 0.3 V) to 2956 MHz (code 0 at 1.5 V)
   * - ``model_pushing.txt``
     - f at every code at 0.9 V against VDD from 1.62 to 1.98 V in 0.06 V steps, with each code's worst slope
     - at most 2.63 MHz/V, at code 0, and less at higher codes, where the varactors hold a smaller share
   * - ``model_temperature.txt``
     - calibration from reset at -40 to 85 C in 5 C steps, with the picked code, its settling time, f at
       0.9, 0.3 and 1.5 V and the band margin
     - code 7 from -40 to 15 C and code 8 above, or 9 at 45 and 50 C where code 8 lies in the counter's
       uncertain zone, 2.61 us, margin 53.4 MHz or more

The block simulations drive the tank nodes at 0.8 and 1.2 V, which bracket the transistors' amplitude at
most codes and corners. Below 0.8 V the model extrapolates. A trial run of the model bench at ss_cold with
0.5 and 1.2 V raised the worst error from 0.32% to 0.68%, because the pair's capacitance is not linear over
the wider span (at ss_cold 619, 625 and 657 fF per side at 0.5, 0.8 and 1.2 V), so the bracket was kept.
Far outside the bracket the conductances no longer describe the pair. Under the planted inductor fault
(2.65 nH in place of 4.0 nH) the transistors oscillated at every code at ss_cold, while the model, which
extrapolated its amplitude well below 0.8 V, found no start at code 8 (``signoff sim`` of the model bench
on a patched copy at ss_cold, 2026-12-20).

The temperature record runs the tt file at 1.8 V from -40 to 85 C, so away from 27 C it rests on the
extrapolated temperature terms of "Parameter file", and its cold end most of all.

Tests
-----

``tclsh tests/model.test``, run from the repository root, builds the model bench and checks known answers:
a single fixed capacitance with no loss against 1 / (2 pi sqrt(L C / 2)), the series-loss factor, the supply
and temperature slopes, a bit's weight, interpolation in VTUNE and in amplitude, the amplitude and its clamp
at 2 common_mode_v, the start-up delay, the phase noise, FDIV at f / 16, a tank that never starts, the order
of the codes and the sign of the tuning on the example, the bench mode's window ends at every code against
the curve table, and parameter files with a missing, unknown or repeated name, a garbled value, a short
tuning table or tune points out of order. The walk of the search and the choice of the worst margin are
tested in ``tests/measure.test``.

Run time
--------

The times below were measured on this machine with the example parameters, in runs of 2026-12-20 while the
model was written.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - Verilator build of either bench (2 jobs)
     - 28 s
   * - logic bench, 1510 runs, with the Icarus reset test
     - 1.5 s
   * - model bench, bench mode
     - under 0.01 s
   * - ``tests/model.test`` once the bench is built
     - 0.2 s
