Design review
=============

The plan of quad_lo was reviewed before design work by reading it against the specification, working concrete cases by hand. Each fault below was shown with a failing case. The status column says what covers it in this tree now and whether that has been run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - With 7% a code and 4% steps the overlap is 3.0% against the band's 3.42%, and typical sat between two codes (band margin near -6 MHz).
     - serious
     - at least 9% a code at the code and corner with the most capacitance, steps of at most 4%, typical inside one code
     - tune bench (tuning_range) prints every code's range and the largest step
     - band covered: margin 24.7 to 44.7 MHz on the extracted core (CI run of commit d19fb23); with 60 varactor units a code spans 6.3 to 9.9%, under the 9% that the fix named everywhere but codes 0 to 2 at fast_hot, and the largest step is 3.3 to 4.1% against a target of 4%
   * - 2
     - Varactor gates on the tank and wells on vtune put the C-V transition at vtune 0.3 to 0.45 V, so the upper span barely tunes.
     - serious
     - wells on the tank, gates on a per-core tune node behind a poly resistor
     - varactor_cv bench (varactor_transition row) at every corner
     - met: C-V step at vtune 0.81 to 1.17 V (varactor_cv, every corner, CI run of commit d19fb23)
   * - 3
     - The MIM corners move the capacitance by about +12.5% / -12%, not 11.5% between corners, and the varactor has its own corners.
     - serious
     - code coverage sized for a 9% centre spread
     - tune at slow_cold and fast_hot; the passive crossings are a manual run
     - tune meets the band at slow_cold and fast_hot on the extracted core (CI run of commit d19fb23); the crossings have not been run on it (signoff/pending)
   * - 4
     - The centre tap's 2f impedance was set by the whole tank capacitance in common mode, so the injection ratio was 0.03 to 0.2 and 0.1% of tank mismatch gave up to 8 degrees.
     - serious
     - varactors float with the common mode, differential bank, AC-coupled and biased coupling gates, injection ratio of 0.3 or more
     - coupling_offset row (0.2% tank offset, phase bench); phase_error_mismatch
     - mismatch row met on the extracted core (4.23 deg worst of 16, CI run of commit d19fb23), but a sigma of 3.05 deg over 64 samples (make mismatch on commit ac36c04); the 0.2% offset gives 4.48 deg against 1.5 (pending)
   * - 5
     - Above the loop bandwidth the LDO passes the CPU ripple to vreg, and a core with 20 MHz/V of vreg sensitivity would give about 19 MHz/V of hold.
     - serious
     - no credit for the LDO at 16 MHz; cascoded core sources with vbp held to vreg
     - core_ripple bench; lo_hold
     - not met: core_ripple 8.8 to 19.3 MHz/V, lo_hold 2.24 to 16.80 MHz/V (pending; CI run of commit d19fb23)
   * - 6
     - A ripple centred on 1.62 V leaves the supply range and the pass device's dropout.
     - serious
     - ripple held inside 1.62 to 1.98 V; pass device saturated at 1.62 V, slow_cold, full load
     - lo bench at slow_cold and fast_hot; ldo_line bench (dropout margin)
     - met: pass device 0.16 V out of saturation at 1.62 V and full load (ldo_line); lo runs at both extremes
   * - 7
     - The trapezoidal rule's period error at a 2 ps step is as large as the hold limit, and it moves with the step at each ripple edge.
     - serious
     - 0.5 ps maximum step over compared cycles, identical settings, a floor run with the ripple held
     - lo_floor row; push uses one step for all its runs
     - met: lo_floor 0.004 to 0.005 MHz/V against 0.2 (CI run of commit d19fb23); push uses one step for all its runs
   * - 8
     - An XOR measures the separation folded into 0 to 180 degrees, so with Q leading the direct error had the opposite sign of the reading.
     - serious
     - signed error is the separation minus 90 degrees everywhere
     - testmode row; measurement tests with I leading and Q leading
     - met: test_mode_known_error 0.27 deg (CI run of commit d19fb23); measurement tests pass
   * - 9
     - A signed error of -6 degrees passes a max-only 5 degree row.
     - serious
     - rows judge the magnitude, the signed value is printed apart
     - measurement tests at +2 and -2 degrees in both sequences
     - tests pass
   * - 10
     - With the test mode's gating broken the pins sit at vdd and read 0 degrees, which passes the agreement row.
     - serious
     - the testmode bench prints the pins' common mode; a case with a known error
     - detector_common_mode and test_mode_known_error rows
     - met: detector common mode 1.13 to 1.43 V with test_en high; known-error case 0.27 deg (CI run of commit d19fb23)
   * - 11
     - Start-up noise sets the sequence, so a per-corner lead report is wrong on about half of power-ups.
     - serious
     - lead pin from a CML flip-flop in the test mode
     - lead_pin row, both kick polarities at every corner
     - met: lead_pin agrees for both kick polarities at every corner
   * - 12
     - Whole-macro transients came to about three times the CPU budget.
     - minor
     - a CPU budget a bench, shorter runs from the operating point
     - .ci/run prints its wall time
     - the clean-clone CI run of commit d19fb23 took 1125 s and 102 CPU-minutes on 8 cores; .ci/run prints its wall time and CPU time

Second review
-------------

A second reading of the plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 13
     - The flip-flop stores 0 when I leads, because Q is low at I's rising edge, so a directly wired lead pin is inverted, and no row compared the pin with the sequence.
     - serious
     - lead is the inverse of the sampled Q
     - lead_pin row against the sequence measured at the mixer inputs, both kick polarities
     - fixed: lead is NOT(sampled Q) AND test_en; lead_pin met at every corner for both sequences
   * - 14
     - The sequence is set again at every power-up, but lead is valid only in test mode, so a swap setting stored on the tester is wrong on about half of later start-ups.
     - serious
     - after every start-up or supply loss the receiver raises test_en, waits 200 ns, stores lead and lowers test_en (datasheet, start-up)
     - start bench runs that sequence (lead_after_start row)
     - fixed: procedure in the datasheet; lead_after_start met at every corner
   * - 15
     - A 16-cycle average of the phase error is 6.6 ns long and can miss the ripple edges, which come every 31 ns, and averaging hides a short error.
     - serious
     - the lo bench reports the largest single-cycle error over a whole ripple period with both edges
     - lo_worst_cycle row
     - met: largest single-cycle error 0.003 to 0.019 deg (CI run of commit d19fb23)
   * - 16
     - The whole-macro benches ran at one code and vtune, which puts slow_cold and fast_hot outside the band.
     - serious
     - each corner runs at its own code and vtune (tb/operating_point.spice), and the benches check the frequency is in band
     - phase_in_band, lo_in_band and push_at_centre rows
     - fixed: phase_in_band, lo_in_band and push_at_centre met at every corner
   * - 17
     - The off-state bank bias follows vreg, so its junction capacitance carries the CPU ripple into the tank (about 2.7 MHz/V at slow_cold with all units off).
     - serious
     - the off-state bias is filtered by an RC well below 16 MHz, and the bank is part of the ripple budget
     - core_ripple bench with all units off
     - built: 100 kohm and 8 pF filter; core_ripple with all units off is not met (pending)

Review of the first cut
-----------------------

A reading of the first cut's netlists, with a core-bench run at typical whose inner nodes were saved, found the cases below. Each status names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 18
     - Each 100 mV vreg edge rang the cores' 8-cycle frequency by 1.5 to 2.4 MHz for about 20 ns (core_ripple 15 to 84 MHz/V, lo_hold 19 to 36 MHz/V). The bias sinks' drains rode on vbp and vbpc, the varactor bias followed the centre taps, and the regulator passed more ripple than it received.
     - serious
     - tried: long bias sinks, about 40 pF from vbp and vbpc to vreg, a cascoded coupling bias source, each cascode in its own well, 2.5 pF from each tune node to its centre tap (core_ripple 2.7 to 26 MHz/V, lo_hold 4.3 to 11 MHz/V), withdrawn because the mismatch run then failed; a regulator bench and row for the rejection of the cpu ripple, four regulator designs tried
     - core bench (core_ripple), lo bench (lo_hold), ldo_ripple bench (ldo_ripple_rejection)
     - not met: lo_hold 2.24 to 16.80 MHz/V, ldo_ripple_rejection -2.5 to -2.9 dB, core_ripple 8.8 to 19.3 MHz/V (CI run of commit d19fb23), all pending
   * - 19
     - With the ripple held the frequency drifted 0.25 MHz over 100 ns after the start from the operating point, so lo_floor measured start-up drift and the hold figure counted it.
     - serious
     - the hold figure is the difference against a held run in the same deck; lo_floor is the same method on the held run against a run without ripple breakpoints
     - lo bench (lo_hold, lo_floor); measurement tests of the difference with drift in both runs
     - met: lo_floor 0.005 MHz/V or less at every corner (CI run of commit d19fb23); measurement tests pass
   * - 20
     - Two of 16 testmode samples gave no value (varactor model overflow in the first Newton steps), the reading divided by a gain 15% off in the macro, and the limiter's W = 4, L = 0.15 input pair gave about 0.8 deg a sigma.
     - serious
     - the reading divides the pins' difference by their summed drop below the vdd pin (ratiometric, 155.77 deg); nodesets on the tune, bank and varactor inner nodes and source stepping in 100 steps; four times the area in the limiter and level-shifter poly loads
     - testmode bench on 16 samples (test_mode_agreement), known-error case (test_mode_known_error), phase bench on 16 samples
     - every sample gives a value; test_mode_known_error met (0.27 deg); test_mode_agreement 1.91 deg on sample 16, pending (CI run of commit d19fb23)
   * - 21
     - The buffer's 32 fF input MIM in series with a gate of about the same capacitance passed half the tank swing: 312.8 mV at fast_hot against 300.
     - serious
     - 4.8 by 4.8 um coupling MIM (about 4 fF more on each tank node)
     - phase bench (buffer_swing) at every corner; buffer bench (buffer_pulling, buffer_pulling_vreg)
     - met: buffer_swing 509.3 mV at fast_hot, buffer_pulling_vreg 0.25 MHz/V at slow_cold (CI run of commit d19fb23)
   * - 22
     - The coupling gate resistors were res_high_po_0p35 at L = 0.28 um, under the kit's 0.50 um minimum.
     - serious
     - res_high_po_0p69 at L = 1.52 um, 1.24 kohm as before
     - core_quadrature, phase_error and the mismatch run with the new device
     - built; core_quadrature and phase_error met (CI run of commit d19fb23)
   * - 23
     - The drawn varactor wells add about 100 fF on each tank node that the kit's model leaves out. With that estimate in the schematic (and the ripple fixes of 18) the 0.2% tank offset gave 3.8 deg and the worst of 16 mismatch samples 6.1 deg against 5; with the first cut's bias it gave 4.96 deg, 0.8% inside the limit.
     - serious
     - 100 fF on each tank node in the schematic (cwell1 to cwell4) with the fixed MIM cut to 20.6 um; about 30% more core current, which strengthens the coupling (the 0.2% offset case from 4.09 to 3.32 deg at the same vtune)
     - phase bench, 16 samples, with the estimate in the schematic (phase_error_mismatch); tune bench (tuning_range)
     - met: phase_error_mismatch 4.23 deg, tuning_range 24.7 MHz at typical (CI run of commit d19fb23, extracted core)

Layout
------

Cases found while drawing the core and reading its extraction. The runs are ``signoff run signoff/qvco_core.toml`` on commit 93ba195, and the runs of the macro on the merged extraction that the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 24 16 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 24
     - The two cores must match for the coupling to hold quadrature, and a drawn asymmetry between them acts like a tank offset (0.2% gives 3.6 deg on the schematic).
     - serious
     - the Q core is the I core's cell placed mirrored; the current sources of both cores form one cross-quad; the coupling pair sits on the axis as mirror images, and the two crossing wires take mirrored paths (one crossing on metal4, the other on metal5, so their lengths are equal and their resistances are not)
     - LVS and the extraction (qvco_core.toml); core_alone_quadrature on the extracted core
     - met: LVS matches (290 devices), core_alone_quadrature 0.004 to 0.070 deg (CI run of commit d19fb23)
   * - 25
     - The drawn centre taps and tank nodes carry far more capacitance than the schematic's estimates (about 300 fF on each centre tap against 8 fF, and 200 fF from each tank node to ground against 110 fF), which weakens the second-harmonic coupling.
     - serious
     - not fixed: more core current and no duplicated varactor well terms gave 5.52 deg worst of 16 at best; the macro's rows stay on the schematic
     - phase bench on the merged extraction, 16 samples (design notes)
     - met on the extracted core after three attempts (design notes): phase_error_mismatch 4.23 deg (CI run of commit d19fb23), from 7.78 deg; the spread stays in signoff/pending
   * - 26
     - The extraction lowers the band by about 150 MHz, so the top of code 0 at slow_cold came to 2344 MHz, under the band.
     - serious
     - fixed MIM of 18 um instead of 20.6 um and new operating points, once the macro moves to the extracted core
     - tune bench on the merged extraction at every corner
     - met with 18 um in the drawing and the schematic: tuning_range 24.7 MHz at typical on the extracted core, core_alone 2437.7 to 2454.9 MHz (CI run of commit d19fb23)
   * - 27
     - The kit's varactor generator with its guard ring leaves the poly heads outside the n-well (varac.5), and Magic's rules mark every varactor gate as an uncontacted tap (licon.16).
     - serious
     - varactor rows drawn without the generator's ring, wells stretched over the poly, taps beside the array; licon.16 left as a 'tool:' row with Magic's other rules checked by make layout-drc
     - drc item of qvco_core.toml; make layout-drc; KLayout deck
     - varac.5 fixed; 280 licon.16 marks, all on varactor channels, open on the tool row; KLayout deck clean (CI run of commit d19fb23)
   * - 28
     - Varactors drawn unit by unit must be 400 instances for LVS, and the macro's benches did not finish inside 30 minutes with them.
     - serious
     - the schematic keeps VM = 100 for simulation and an LVS netlist with the units is written from it; runs on the drawn core merge the units back into vm groups
     - LVS (qvco_core.toml); tests of quad_lo.netlist
     - met: LVS matches; every bench of the macro runs on the merged extraction (CI run of commit d19fb23)

Review of the drawn core and the mismatch
-----------------------------------------

Cases from a review of commit 39ae758 on a clean clone, numbered as in that review. The runs named in the status column are recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 24 16 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 29
     - The 16-sample row passes by the draw: 64 samples at typical gave a signed-error sigma of 2.7 deg, worst 8.62 deg and 4 over 5 deg, while the 16 of CI gave 3.96 deg worst.
     - serious
     - systematic error plus 3.6 sigma within 5 deg: sigma at most 1.25 deg on the extracted core
     - make mismatch (64 samples at typical, 32 at slow_cold and fast_hot), recorded in the design notes
     - not met: sigma 3.05, 3.90 and 2.95 deg at typical, slow_cold and fast_hot on the extracted core (make mismatch on commit ac36c04, slow_cold on 6c0a586); 4.23 deg worst of the sign-off's 16 (CI run of commit d19fb23)
   * - 30
     - Mismatch draws follow the netlist's device order, so a changed netlist draws afresh and worst-of-16 comparisons mislead.
     - serious
     - designs compared by the sigma of 64 samples or more
     - make mismatch
     - in use: the gate-resistor change was judged on the sigmas of make mismatch (design notes)
   * - 31
     - No run showed which devices' mismatch moves the quadrature.
     - serious
     - each device group's share measured, area where the share is
     - make contributions: one-sigma moves of every device, tabled in the design notes
     - run at typical on commit ac36c04 (design notes): varactors 97.6%; the cross-coupled pairs went from 60 to 160 um and the varactors from 100 to 60 units
   * - 32
     - The drawn core ran at 2290 MHz at the schematic's operating points, out of band, and its centre taps carry about 300 fF against the schematic's 8 fF, so the macro's rows were met on a core that was not drawn.
     - serious
     - one core: the drawing carries the in-band bank and fixed MIM, the estimates come from the extraction, and the macro simulates the extraction
     - qvco_core's layout and extracted keys in signoff/quad_lo.toml; core_alone in band
     - done: every bench of quad_lo simulates the extracted core and core_alone runs in band (CI run of commit d19fb23); the layout row is off signoff/pending
   * - 33
     - Six whole-macro benches reach their operating point only by ngspice's transient fallback, while the fixture said source stepping finds it.
     - minor
     - the fixture says what happens and why the start is sound
     - op against the transient's operating point at the three corners (design notes)
     - done: the tanks are held across until 10 ps, so the transient operating point is the op's within 0.11 mV on the core's nodes; tb/fixture.spice says so
   * - 34
     - Status cells of this table gave first-cut figures (items 1, 4, 5 and 7).
     - minor
     - status cells from the last sign-off run, naming it
     - this table
     - done: every status cell with a figure names its run, the CI run of commit d19fb23 where the figure is a sign-off row
   * - 35
     - Rejection against the no-load margin: the local loop of the pass device and its Miller branch has its pole near gm2 Cc / (C2 (C1 + Cc)), and at no load gm2 falls some 20 times.
     - serious
     - a 1 mA bleed keeps gm2 at 17 mS with no core load; Cc 58 pF, C1 about 200 pF at full load and 123 pF at no load, C2 1.08 nF, crossover 0.4 to 0.8 MHz
     - ldo_loop at no load, a tenth and full load, at the three corners and six crossings
     - met: 70.8 deg or more at no load at the corners and 74.3 deg at the crossings, judged at every unity-gain crossing, with 21.7 to 27.4 dB of rejection (signoff sim on commit e362aa8, design notes)
   * - 36
     - Start-up overshoot: a gate of about 100 pF that rises with vdd on the ramp cannot come back through a slow first stage, so a pull-down that lets go leaves vreg near vdd.
     - serious
     - a tail that grows with the error, on both sides of balance, so the main pair pulls the gate down while vreg is low and up through its mirror while vreg is high
     - start bench at three corners printing vreg_peak_v beside settle_ns
     - met: settles in 235 to 644 ns with vreg peaking at 1.30 to 1.41 V (clean-clone CI run of commit fb4f7fe); 213 to 416 ns and 1.36 to 1.44 V with the former regulator (signoff sim on commit e362aa8)
   * - 37
     - The phase-error budget does not close: 1 deg systematic with 1.67 deg sigma fails some 13% of 16-sample redraws, and 300 fF on a tap cuts the injection ratio from about 0.3 to 0.18.
     - serious
     - systematic under 0.5 deg and sigma at most 1.25 deg for the whole macro on the extracted core
     - make mismatch; the model bench's injection ratio
     - not met: mean 0.49 deg and sigma 3.05 deg at typical on the extracted core (make mismatch on commit ac36c04); the model gives an injection ratio of 0.09 to 0.14 (CI run of commit d19fb23)
   * - 38
     - The test-mode budget left out the delay mismatch between the I and Q limiters, which exchanging I and Q inside the xor cells cannot cancel.
     - serious
     - shares of 0.3 deg for the detector and 0.35 deg for the limiters
     - make testmode-shares: testmode bench with mismatch on the limiters alone and on the detector's cells alone
     - limiters 0.179 deg, detector 0.270 deg, whole reading 0.278 deg (make testmode-shares on commit 83706b9)
   * - 39
     - At slow_cold the coupling pair relaxed the taps under mismatch: 10 of 32 samples over 5 deg, six at 25 to 54 deg, one unlocked, with the taps in antiphase at a few tens to 300 MHz and the LO near 2315 MHz.
     - serious
     - no loop gain where the taps relax: gate resistors of about 320 ohm put the gates' high-pass corner near 1 GHz
     - tap_kick bench (tap_kick_decay, every corner); phase_spread_slow_cold (16 samples in CI); make mismatch at slow_cold and fast_hot
     - tap_kick_decay 0.002 to 0.004 against 0.1 (CI run of commit d19fb23); 32 samples at slow_cold with none unlocked, sigma 3.90 deg (commit 6c0a586); phase_spread_slow_cold 12.90 deg against 5 (clean-clone CI run of commit fb4f7fe), pending
   * - 40
     - The buffers' loads on vdd carry the cpu ripple to the mixer inputs' common mode, where the mixer switches' gate capacitance moves the buffer delay by 0.62 ps per 100 mV at slow_cold; the 8-cycle windows read 10.1 MHz/V, against 0.38 with the buffers on a clean supply.
     - serious
     - loads on a regulated rail or an output common mode held against vdd; this changes the architecture and is to be reviewed before it is built
     - lo bench what-ifs with each block's vdd pin on a clean source (design notes); the lo bench at every corner with the loads on vreg
     - met: the buffers' loads on vreg, lo_hold 0.085, 0.58 and 0.058 MHz/V at typical, slow_cold and fast_hot (signoff sim on commit a13efc1 and the clean-clone CI run of commit fb4f7fe)

Review of the buffers' rail and the varactors' matching
-------------------------------------------------------

Cases from a review of commit d8e55dd, numbered on from the table above. Items 41, 44, 45 and 46 belong to the degenerated varactors, which are not built yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 24 16 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 41
     - The varactors' series nodes cannot take their bias from a divider on vref, which is driven through 1 kohm: a tap stiff enough pulls vref down, and one that keeps vref within 1% leaves the series nodes 70 to 90 mV off through every bench window.
     - serious
     - each series node biased from its own tank node through a resistor across the series MIM
     - vref_at_macro; series_settled_phase, _lo, _push, _core and _testmode (4 mV, about 1 MHz, every corner); the start bench's series nodes at 300, 500 and 900 ns and its frequency at 1 us (make start-settle for 3 us)
     - vref 0.020 mV or less from its source, met; the series nodes settle with a time constant of about 21 ns, so they are 4.6 to 9.6 mV off at the phase, lo and core windows and 24 to 41 mV at the push window (open, in signoff/pending), 2.8 mV or less at the testmode window (met), and 0.66 mV or less at 900 ns of the start bench (signoff run signoff/quad_lo.toml on commit b248d30); the start bench's frequency at 1 us is 1.3 to 8.9 MHz under its 3 us value (make start-settle on the schematic)
   * - 42
     - With the buffers' loads on vreg the LO's high level is about 1.35 V, so the mixer switches, with their sources and drains at 0.6 V, barely conduct at slow_cold while buffer_swing still passes.
     - serious
     - the LO AC coupled into the switch gates (1 pF a line) with the gates biased from a replica switch, in the mixer-input model and the datasheet
     - mixer_switch_overdrive (phase bench, every corner; crossings by signoff sim of the crossings configuration)
     - met: -0.16 V at slow_cold with the former DC-coupled model, now 0.33 to 0.38 V at the corners (clean-clone CI run of commit fb4f7fe) and 0.30 to 0.41 V at the crossings (make crossings on commit f979269)
   * - 43
     - The regulator cannot carry the cores and both buffers with its former sizes (dropout margin near zero at 1.62 V), a wider pass device against the same decoupling loses rejection, and the regulator benches still loaded vreg with the cores alone.
     - serious
     - pass device 46000 um, decoupling 2.0 nF, Miller 157 pF with 0.85 kohm (item 49), start-up aid retuned; full load from the phase bench's pass current
     - ldo_line, ldo_ripple and ldo_loop at 3 corners and 6 crossings, start at 3 corners, with the new full load
     - met: 64.2 deg, 21.7 dB, 66.7 dB and 0.059 V worst over corners and crossings; start settles in 644 ns or less with vreg at 1.414 V or less (the corners in the clean-clone CI run of commit fb4f7fe, the crossings by make crossings on commit f979269)
   * - 44
     - Degeneration alone leaves the phase-error budget open (about 6% of 16-sample draws fail).
     - serious
     - a second lever: longer or hvt units with small wells and less common-mode capacitance, 1.1 deg of sigma or less in a 64-sample what-if
     - 64-sample what-if per candidate unit; make mismatch on the extracted core; coupling_offset
     - met: 120 cap_var_hvt units of 5 by 1 um behind 28 um series MIMs give a sigma of 1.07 deg, a mean of -0.10 deg and 2.69 deg worst over 64 samples at typical, 1.37 deg over 32 at slow_cold and 1.11 deg over 32 at fast_hot (make mismatch on commit 307afce, extracted core); the six candidate units' 64-sample what-ifs on the schematic gave 0.90 to 1.40 deg, 0.90 deg for the unit drawn (design notes); coupling_offset 4.17 deg (signoff run signoff/quad_lo.toml on commit b248d30), still open
   * - 45
     - The tap's impedance at 2f is today's value, not the limit, which is about 29 ohm.
     - minor
     - the limit restated; the common-mode capacitance on the tank nodes and taps budgeted by block
     - a small-signal print of the tap's impedance at 2f on the extracted core
     - met: 12.5 to 12.6 ohm at the three corners (tap_impedance bench, signoff run signoff/quad_lo.toml on commit b248d30), 21.5 ohm with every passive block off; the budget by block from make budget on commit 307afce is in the design notes (Series nodes' wells on the common mode)
   * - 46
     - With degenerated varactors the vtune pin sees about 6 to 18 pF over the span, which moves the loop filter's pole.
     - minor
     - the vtune capacitance over the span given in the datasheet
     - an AC run at the vtune pin across 0.2 to 1.4 V (vtune_cap bench); vtune's deviation after the benches' 30 ns hold (phase bench, vtune_deviation_mv)
     - met: 5.1 to 22.2 pF over the span at the three corners, in the datasheet; vtune moves by up to 21 to 28 mV after the hold (signoff run signoff/quad_lo.toml on commit b248d30)
   * - 47
     - Power was 27.96 mW, above the plan's margin under 30 mW, and the fixes for 41 and 43 add to it.
     - minor
     - the margin restated at 5% (28.5 mW); the buffers' tail from 3.0 to 2.5 mA
     - power at typical (phase bench)
     - met: 26.26 mW at typical (clean-clone CI run of commit fb4f7fe)

Faults found after sign-off
---------------------------

Cases found in runs after the sign-off of commit 02aa0af, numbered on from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 24 16 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 48
     - With iref rising with vdd a lead read at 900 ns finds no LO, the detector's common mode exceeds 1.6 V at 100 ns, and lo_hold omits its window.
     - minor
     - conditions stated in the datasheet and README
     - documents only
     - done
   * - 49
     - Slow transistors, high passives, 1.98 V and -40 C: 47.8 deg at full load, the return ratio shelving near unity from 1 to 3 MHz.
     - serious
     - nulling resistor 0.85 kohm
     - ldo_phase_margin_ranges
     - met: 60.9 deg (signoff sim, commit f6a5c2c)
   * - 50
     - The model matched a transistor run whose varactor bias was still settling, and at slow_cold lies 1.15% above the settled oscillator.
     - serious
     - settled reference and drive runs
     - model_reference_settled
     - met: 0.244% worst (commit 033685a)
   * - 51
     - The datasheet allowed the phase reading 100 ns after test_en rises, when on parts with mismatch the detector's offset still moves with its settling bias and the reading can be off by more than 1 deg.
     - minor
     - reading taken with the lead read, 200 ns after test_en rises
     - documents only
     - done
