Temperature step of the model's block simulations
=================================================

The model bench's first run at tt gave temp_f_per_k of -1.6e-20 F/K and pair_s_per_k of exactly 0. Every
measure of the run at 47 C equalled the one at 27 C to the last digit.

Cause. The deck set ``option temp=47`` and then called ``reset`` to start the rerun from its own operating
point. ``reset`` reloads the circuit with the netlist's own ``.temp 27``, so the rerun ran at 27 C.

Fix. The option now comes after ``reset``, which a two-line check of a kit resistor at 27 and 100 C
confirmed. The bench also stops when the rerun's tank current equals the corner's to the last digit, so a
temperature that does not take can no longer pass as a zero slope. The rerun then gave -2.9e-16 F/K and
-5.1e-6 S/K at tt.
