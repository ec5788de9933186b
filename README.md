# Raiband

Raiband is a 2.4 GHz LC VCO macro for the local oscillator of an ISM-band transceiver on SKY130. A
four-bit binary capacitor bank, set once after reset by its SystemVerilog calibration logic, places the
2.400 to 2.484 GHz band inside the 0.3 to 1.5 V tuning window at every corner. The macro shares its 1.8 V
rail with digital baseband, so its main figure is supply pushing. The tank current comes from a beta
multiplier, and a compensating transistor (M13) takes away the current that channel-length modulation adds
to the tail as the supply rises. The tank current, and with it the tank's common mode and amplitude, then
stays put, following the supply-independent VCO bias of "A 75-GHz PLL in 90-nm CMOS Technology"
(ISSCC 2007, paper 23.8, the VCO section). Once calibration ends, DONE brings in low-pass filters on the
varactors' bias, the tail's gate, M13's gate and VOFF, so the bias adds little phase noise.

```
                 VDD 1.62 to 1.98 V
                  |
 raiband_bias --PBIAS--> tail pfet --> CT, centre tap of the 4.0 nH inductor (Q = 10)
   |  M13 and its replica: CT to ground           |
   |  filters in at DONE <-- DONE                 |
   |--VOFF----------------------------------> raiband_bank, 4 bits of MIM and nfet switches <-- CODE[3:0]
   |--VVAR----------------------------------> raiband_varactor, pfets with S, D and well on VTUNE <-- VTUNE
   |--NBIAS, VBUF--> raiband_divider: MIM coupling, CML buffer --> LOP, LON
   |                                  CML /2, CML to CMOS, TSPC /8 --> FDIV
 raiband_tank: cross-coupled nfet pair on TP and TN
 raiband_cal (SystemVerilog): clk_ref 32 MHz, rst_n, FDIV --> CODE[3:0], done --> DONE
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VTUNE | input | tuning, 0.3 to 1.5 V; the frequency rises with it |
| CODE0 to CODE3 | input | bank code, CMOS levels; a higher code lowers the frequency |
| DONE | input | calibration done, CMOS level; high brings the bias filters in, low bypasses them |
| LOP, LON | output | CML LO at the tank frequency |
| FDIV | output | CMOS clock at the tank frequency over 16 |

## Results

The figures below come from the CI run of 2026-12-20 that started at 13:16 UTC on a fresh clone of commit
494c53c (`.ci/run`, which runs `signoff run` on `signoff/raiband.toml` at all five corners and then on each
drawn block's own configuration). The macro's configuration ended SIGNOFF OPEN: every item
that failed stands in `signoff/pending`. The tank, varactor, bank and bias blocks are simulated as their
extracted layouts (capacitance only, reduced as "The drawn core" describes), the divider as its schematic,
which is why signoff's own table calls these rows "met on the schematic". The worst corner is named.

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| band coverage, margin at the picked code | at least 0 MHz | 57.2 MHz at ss_cold (code 4), 73.6 at ff_cold, 104.8 at tt | extracted core | met |
| supply pushing at code 0, worst step over 1.62 to 1.98 V | at most 8 MHz/V | 4.8 MHz/V at ff_hot (2.2 to 4.8) | extracted core | met |
| supply pushing, ten mismatch samples at each of tt and ss_cold | at most 8 MHz/V | 3.6 MHz/V (ss_cold, sample 5), M13 at least 0.20 mA | extracted core | met |
| calibration time, whole circuit at tt | at most 3 us | 2.64 us | extracted core with the logic | met |
| band margin after whole-circuit calibration at tt | at least 0 MHz | 78.3 MHz at code 8 | extracted core with the logic | met |
| voltage across a filter resistor when DONE rises (the project's own row) | at most 5 mV | 2.4 mV (VOFF), 0.3 MHz step at done | extracted core with the logic | met |
| calibration time on the model | at most 3 us | not measured, no model yet | model | pending |
| start-up to 90% amplitude after the ramp | at most 200 ns | 194 ns at ss_cold (62 to 194) | extracted core | met |
| bias start-up, slow ramp against fast | 95 to 105% | 100% at every corner | extracted bias | met |
| bias loop gain margin | at least 6 dB | 8.59 dB at ff_hot | extracted core | met |
| phase noise at 1 MHz at code 0, estimate | at most -108 dBc/Hz | -113.1 dBc/Hz at ff_hot, -114.4 at tt | extracted core | met |
| phase noise stretch | at most -115 dBc/Hz | -113.1 dBc/Hz | extracted core | missed (stretch) |
| supply current at tt | at most 8 mA | 6.06 mA | extracted core | met |
| divide ratio at the frequency extremes | 15.9 to 16.1 | 15.998 to 16.001 at every corner | extracted core | met |
| model against transistors | at most 1% | not measured, no model yet | model | pending |
| calibration logic bench | 0 failures | 0 of 2134 cases | logic (Verilator) | met |
| unknown outputs after reset in Icarus | 0 | 0 | logic (Icarus) | met |
| routing and slack of the logic | 0 violations, no negative slack | no flow yet | logic (OpenROAD) | pending |

Each drawn block's own configuration passed DRC in both decks, LVS and its own row in the same run:

| Block | Own row | Limit | Result | Area |
|---|---|---|---|---|
| raiband_tank | pair conductance over the tank loss, at ss_cold | at least 3 | 3.36 | 1166 um2 |
| raiband_varactor | largest over smallest capacitance per side | at least 2 | 2.10 at ff_cold (2.10 to 2.28) | 4690 um2 |
| raiband_bank | error of each bit against its binary weight | at most 5% | 1.5% at ff_cold (1.0 to 1.5) | 5296 um2 |
| raiband_bias | VVAR's change per volt of supply | at most 7 mV/V | 4.6 mV/V at ff_hot (3.9 to 4.6) | 73942 um2 |

The same run caught both planted faults: the bank unit wired to the wrong bit fails LVS, and the start-up
injector on the wrong mirror, patched into the schematic and the layout script alike, fails bias_startup.
Pushing with M13 removed, run on the schematics, is recorded in "Supply pushing with and without M13", the budget of the tuning
window in "Tuning-window budget", the drawn blocks in "The drawn core", the crossed corners in "Crossed
corners", and the benches with their run times in "Verification", all under doc/.

## Building and testing

The project needs `signoff`, the machine's sign-off command, besides ngspice 45, xschem, Magic, Verilator,
Icarus Verilog and tclsh, and KLayout's Python module for `make layout-png`. `signoff` judges every figure against the specification's locked limits in
`signoff/raiband.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints with the rest of the run.

| Command | Does |
|---|---|
| `make` | netlists the five xschem leaves into build/xschem, draws the tank, varactor, bank and bias blocks into build/layout, extracts them and reduces their netlists into build/reduced, builds the calibration logic for ngspice's d_cosim and its Verilator bench |
| `make test` | the test command: the measurement tests, then `signoff run` on each configuration in signoff/ |
| `make run` | the whole circuit with its logic at typical: picked code, settling time and frequency |
| `make pushing-compare` | pushing at ss_cold, tt and ff_hot with and without M13, from a copy of the netlists |
| `make fold-sweep` | the model bench with its full 0.1 V tuning sweep at codes 0, 8 and 15 |
| `make crossed-corners` | each block's shortest bench at crossed corners (process against supply, passives against transistors) |
| `make timestep-compare` | the chain and pushing benches at a 5 ps step beside the 20 ps step the benches use |
| `make layout-png` | doc/raiband_core.png, the drawn blocks side by side, with KLayout |

CI (`.ci/run`) installs the Debian packages it calls, checks the machine's tools and runs `make test`.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | the leaf schematics raiband_tank, raiband_varactor, raiband_bank, raiband_bias, raiband_divider |
| layout/ | a Magic script for each drawn block, the netlist reducer and the script of the core's picture |
| spice/ | raiband_vco, the macro, and the inductor model |
| rtl/, tb/ | calibration logic, its d_cosim wrapper, and its benches |
| benches/ | ngspice decks, the command benches in Tcl, and the measurement procedures in benches/lib |
| signoff/ | the macro's configuration, one for each drawn block, the copied locked limits and the pending list |
| doc/ | design review, tuning-window budget, verification notes, and a note on each design failure |
| tests/ | measurement tests, test cases, and planted faults |
