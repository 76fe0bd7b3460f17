# quad_lo

quad_lo is a 2.4 GHz quadrature LO macro on SKY130 (sky130A, 1.8 V devices) for the receiver of a wireless microcontroller. Two cross-coupled NMOS LC cores are coupled at their inductor centre taps by a small cross-coupled NMOS pair, so their second harmonics settle in antiphase and their outputs in quadrature. An LDO feeds the cores and the CML buffers, whose outputs are AC coupled into the receive mixers, a 2-bit MIM bank and MOS varactors tune the tanks, and a production test mode turns the I-to-Q phase error into a DC voltage and reports which output leads.

```
  vref ──► ldo ──► vreg ──┬──────────────► qvco_core ◄── vtune, band[1:0]
                          │                 │  │  ▲ ▲
  iref ──► bias ──────────┴── vbp, vbn ─────┘  │  └─┴── tank inductors (I and Q)
             │                                 ▼
  test_en ───┤                      tank_i_p/n, tank_q_p/n
             │                                 ▼
             └──► cml_buffer ×2 ──► lo_i_p/n, lo_q_p/n ──► mixer inputs   (loads on vreg)
                                      │
                                      ▼
                    cml_limiter ×2 ──► phase_detector ──► phase_p/n, lead
```

Every block is on transistors and the whole macro runs at every corner and on every mismatch sample, but the specification is not met yet. The core (two cores, varactors, bank, sources and coupling pair) is drawn in `layout/qvco_core.tcl`, matches its schematic, and every bench of the macro simulates its extraction. The rows still open, with their figures and reasons, are in `signoff/pending`.

## Results

Figures from `signoff run signoff/quad_lo.toml` on commit b248d30, as `.ci/run` runs it, except the rows of the regulator, the start bench and the lo bench, which come from signoff sim of those benches at the three corners on commit f6a5c2c, which changed the regulator's nulling resistor, and the two model rows, which come from signoff sim of the model bench at the three corners on commit 033685a. The core is Magic's extraction of the drawn core (with its fingers and varactor units merged), and the other blocks are their schematic netlists; the two model rows come from the Python model. Each names its bench and worst corner. The datasheet gives every corner.

| row | figure | limit | worst corner | status |
|---|---|---|---|---|
| frequency at the operating point | 2437.3 to 2438.6 MHz | 2400 to 2483.5 MHz | phase bench | met |
| tuning_range | 27.3 MHz of margin (41.1 typical, 45.3 slow_cold) | at least 0 | fast_hot, tune bench | met on the extracted core |
| phase_error | 0.028 deg | at most 3 | typical, phase bench | met |
| phase_error_mismatch | 1.89 deg, worst of 16 samples; 64 samples give a sigma of 1.07 deg, a mean of -0.10 deg and 2.69 deg worst (make mismatch on commit 307afce) | at most 5 | typical, phase bench | met, and by the spread |
| buffer_swing | 416.5 mV | at least 300 | fast_hot, phase bench | met |
| pushing | 0.0033 MHz/V (0.0012 typical, 0.0007 fast_hot); the supply reaches the tanks only through the regulator | at most 2 | slow_cold, push bench | met |
| ldo_phase_margin | 63.1 deg, by double injection at the divider tap; 60.9 deg over both supply ends, both temperature ends and six loads (ldo_phase_margin_ranges, slow_cold at 1.98 V, -40 C and full load) | at least 55 | fast_hot, no load, ldo_loop bench | met |
| test_mode_agreement | 0.68 deg, worst of 16 samples, every sample gives a value; 64 samples give a sigma of 0.28 deg and 1 over the limit (make testmode-shares on commit 83706b9) | at most 1 | typical, testmode bench | met by the 16 samples; the 64-sample spread is in `signoff/pending` |
| power | 26.3 mW | at most 30 | typical, phase bench | met |
| lo_typical | 0.005 deg | at most 3 | typical, lo bench | met |
| lo_hold | 0.89 MHz/V (0.21 typical, 0.10 fast_hot), over one ripple period 29 ns after the ripple starts; longer records read more while the slow nodes respond to the ripple's onset | at most 2 | slow_cold, lo bench | met |
| start_up | 680 ns, vreg peaking at 1.29 V (1.39 V at fast_hot), with iref flowing before vdd rises and vref rising with vdd | at most 1000 | slow_cold, start bench | met |
| model_frequency | 0.006 to 0.244% against the transistors' settled frequency (model 2429.3 to 2430.6 MHz against 2424.7 to 2429.8 MHz; signoff sim of the model bench on commit 033685a) | at most 1% | slow_cold, model bench | met |
| phase_noise (stretch) | -119.8 dBc/Hz at 1 MHz, an estimate (Leeson from .noise at the operating point) | at most -110 | fast_hot, model bench | met |

The drawn core is judged on its own by `signoff run signoff/qvco_core.toml`, run on the working tree that became commit 307afce:

| item | figure | status |
|---|---|---|
| area | 204 by 244 um, 49776 um2 | |
| LVS against the drawn schematic netlist | 538 devices and 14 ports match | met |
| DRC, kit KLayout deck | no violation | met |
| DRC, Magic's full rules | no mark in signoff's drc item or in `make layout-drc` (the former cap_var_lvt arrays gave 280 licon.16 marks on their channels) | met |
| core_alone_quadrature, cores and inductors alone on the extracted core | 0.11 to 0.21 deg, worst at slow_cold | met (at most 3) |
| core_alone frequency at the macro's operating points | 2440.8 MHz at typical | printed |

The core's schematic carries the extraction's loads between its nets (`make estimates`), so runs that need the schematic's device names, such as `make contributions`, see the drawn core's wiring and wells. Each varactor is degenerated: 120 cap_var_hvt units of 5 by 1 um behind a 28 um series MIM, their well on the series node and biased from the tank node through about 3 kohm. On the extraction the phase error's sigma is 1.07 deg at typical over 64 samples (1.37 and 1.11 deg over 32 at slow_cold and fast_hot; make mismatch on commit 307afce), against 3.05 deg with the former varactors and the 1.25 deg that the mismatch limit needs on every part, and the varactors carry 79.4% of the variance (make contributions on the same commit).

Four planted faults, patches that the sign-off applies to a copy of the tree, check that a designer's slip is caught: the Q inductor's centre tap wired to the I core's tap at the top level (caught by phase_error, 90 deg), the tanks' fixed MIM drawn and entered at 18 um, its size before the series branches were counted, in place of 14.5 um (caught by tuning_range, -141.4 MHz of margin at slow_cold), the LO wired straight to the mixer's switch gates, as if its coupling capacitors were left out (caught by mixer_switch_overdrive, -0.16 V at slow_cold), and a missing gate connection of a cross-coupled pair in the layout (caught by LVS in signoff/qvco_core.toml); the figures are those of the same run.

The project's own rows for the design review (coupling_offset, lo_floor, core_ripple, ldo_ripple_rejection, ldo_dropout, mixer_switch_overdrive and the rest) are printed by the same run; the unmet ones are in `signoff/pending`. The datasheet gives the operating points, the test-mode formula and the start-up procedure.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make typical` | builds the netlists and the extracted core and runs the whole macro at typical alone (phase bench, no mismatch samples and no tank offset), printing frequency, phase error, swing and power; it fails unless phase_error, buffer_swing, power and phase_in_band each print as met and every other row of the run is met or listed in `signoff/pending`, so a missed row or a run that gave no value fails it; CI runs it on every landing |
| `make test` | runs the tests of the project's measurement code and of the model |

`make mismatch` runs the phase bench's mismatch with 64 samples at typical and 32 at slow_cold and fast_hot and prints the sigma, mean, worst sample and lock of each (records/quad_lo_mismatch.toml); designs are compared on those sigmas. `make contributions` moves every device of the cores, the coupling network and the buffers' inputs by one sigma of the kit's mismatch, one run each, on the core's schematic with the extraction's loads, and prints each group's share of the phase error. `make budget` takes each block's capacitors off the I core's tank nodes and centre tap in turn (wiring and wells, the varactors' series MIMs, the bank, the inductor's winding, the buffer's inputs, the coupling gate), in AC runs at twice the LO frequency at the three corners on the core's schematic, and prints each block's common-mode capacitance and the tap's impedance with and without them (records/quad_lo_budget.toml). `make records` runs the Python model's long records at the three sign-off corners (frequency against vtune for every code, phase error against tank offset, the phase-noise estimate against offset, and frequency against supply) into build/records, and `make plots` draws the datasheet's curves from them and from the sign-off run. `make gds` builds the core's GDS from `layout/qvco_core.tcl` with Magic, `make layout-drc` runs Magic's full rules on it, `make extracted` writes the extracted core with its fingers and varactor units merged, which every run of the macro simulates, `make estimates` copies the extraction's loads into the core's schematic after a layout change, and `make layout-plot` redraws `doc/layout.png`. `make start-settle` runs the start bench on to 3 us at the three corners and prints the LO frequency at 1 us and at the end, with the varactors' series nodes at 300, 500 and 900 ns (`start_flags=--schematic` runs the core's schematic). `make band-step` switches a band bit on at each corner and runs on to 4 us, for the settling time against start_up (records/quad_lo_band_step.toml). `make signoff` runs the whole sign-off. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and process ranges that CI does not run (configuration in `crossings/`); its figures are recorded in the design notes. `.ci/run` is what CI runs.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, python3 with numpy and KLayout's klayout module (and pytest and matplotlib, which the Makefile installs), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification at every corner; its last line is the verdict, and only SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has rows still listed in `signoff/pending`.

## Layout of the tree

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: qvco_core, ldo, bias, cml_buffer, cml_limiter, and the detector's xor_cell, cml_flip_flop, lead_output and detector_load |
| `layout/` | the core's layout, a Magic script over the PDK's device generators |
| `spice/` | the top level (quad_lo.spice), the phase detector built from its leaf cells, and the tank inductor model |
| `tb/` | ngspice benches and the mixer-input model |
| `quad_lo/` | the Python model (model.py), measurement code that the benches' post steps call, and the layout's netlist and DRC helpers |
| `signoff/` | the sign-off configurations (the macro, and the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | tests of the measurement code and the model, their cases and the planted faults |
| `crossings/` | the configuration of the crossings runs, outside CI |
| `records/` | the configuration of the model's records, outside CI |
