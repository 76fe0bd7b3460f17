Design notes
============

Each entry is a failure met while designing quad_lo, with its cause and the fix that went in. The runs named were made with ``signoff sim`` on the schematic netlists unless said otherwise.

Core
----

Core sources would not fit under vreg
   With pfet_01v8 the core's current sources and their bias diodes needed about 1.25 V of source-gate voltage at 50 uA (threshold near 0.98 V at typical), so the bias diode left 0.11 V for its NMOS sink and the cascode bias went below ground. The sources, cascodes and bias diodes are pfet_01v8_lvt (threshold near 0.40 V).

Wide varactors did not tune
   A single cap_var_lvt of W = 40 to 600 um moved the frequency by 0.1% over the whole span. The model's series resistance grows with W/L (gate poly along the width), so the wide device was mostly resistor. Each varactor is now 5 um by 0.25 um units, multiplied with the model's own VM parameter.

The kit's varactor symbol squares its multiplier
   The kit's xschem symbol for cap_var_lvt writes both ``VM=@VM`` and ``m=@VM``. VM scales the model's charge and ngspice's m scales the instance again, so VM = 20 gave 400 units (checked with an AC run at 2.44 GHz). The instances in qvco_core override the symbol's format and drop m. The symbol belongs to the kit and is listed in signoff/pending.

Varactor Q stopped the core at the top of the span
   With 0.5 um gates the varactor's Q fell to about 3.5 in its transition and 4.5 in accumulation, and the cores did not start at vtune = 1.4 V. A 0.25 um gate raises the Q to 8 to 15 at the same capacitance density.

Tank capacitors to ground flattened the centre-tap signal
   The first fixed capacitors went from each tank node to ground, which put about 1 pF a side in common mode, and the centre tap's second harmonic was under 20 mV. The fixed capacitor is a MIM across the tank, so only the devices' own junctions load the common mode.

Coupling pair too weak, then an astable
   With 8 um coupling devices at 0.15 mA a 0.2% tank offset gave 14 degrees of error. Raising the coupling current to 1.6 to 2 mA brought that to about 2 degrees, but the AC-coupled coupling pair then behaves as an astable multivibrator across the two centre taps: after 25 ns they relaxed at about 300 MHz between 0.05 V and 0.83 V. The coupling devices are 128 um at about 1.0 mA, which gives about 4 to 5 degrees for 0.2% (coupling_offset, unmet), and the core current was raised from 3.0 to 3.5 mA so that the cross-coupled pairs keep their gm once the coupling pair has taken its share.

Centre taps relaxed at slow_cold
   With the coupling gates fed through 2 pF and 5 kohm (corner 16 MHz), an 800 ns core run at slow_cold showed the centre taps relaxing between 0.03 V and 0.88 V from 80 ns on, and the LO stopping in bursts. The 40 ns and 80 ns benches were too short to see it. The gates are now fed through 0.5 pF and about 250 ohm, a corner near 900 MHz, which passes the second harmonic and stops the pair's gain in the band where it relaxed. The same 800 ns run then held 434 mV and 2400 MHz throughout. A coupling current of 1.5 mA instead of 1.0 mA starved the pairs (293 mV of swing) and gave more error for a 0.2% offset (4.6 against 3.9 degrees), so it stays near 1.0 mA, and the cores run at 4.0 mA.

Start-up transients read as ripple
   The first lo runs gave 47 to 455 MHz/V with the ripple held, and 63 to 266 MHz/V with it on. When the cores start, the centre taps drop about 0.2 V, and that step pushed charge through the varactors into the loop filter (100 ns), the 20 kohm tune resistors, the coupling gates (40 ns) and the bank's bias filter (400 ns), which then took longer than the 50 ns before the measured window to recover. The tune resistors are 2 kohm, the bias filter is 100 kohm with an 8 pF MOS capacitor that the bank's MIMs hardly move, the coupling gates settle in under 1 ns, and the benches hold the loop filter at vtune for the first 30 ns. The floor fell to 0.85 to 2.4 MHz/V and the hold to 19 to 36 MHz/V, both still over their limits.

fast_hot out of band with a short swing
   At code 1 and 0.88 V fast_hot ran at 2394 MHz with 236 mV at the mixers. Code 2 at 0.70 V gives 2427 MHz, where the varactors sit lower in their transition and lose less, and the swing is 313 mV.

Operating point overflowed the varactor model
   At slow_cold, fast_hot and on some mismatch samples the whole-macro benches printed "out of range for cosh" before ngspice fell back to gmin stepping, and the sign-off treats such a line as a failed run. The first Newton steps put an internal varactor node at hundreds of volts. ``.option noopiter`` did not cure every case. The benches give ``.nodeset`` values near the running macro for the tank nodes, the centre taps and vreg, and find the operating point by source stepping. Two testmode mismatch samples still overflowed (see the next entry on this).

Test mode stopped the oscillator
   In the start bench the LO ran from 400 ns, and raising test_en at 900 ns stopped it within 20 ns; it had not restarted 300 ns later. vbnt was vbn passed through a transmission gate, so switching about 3 pF of test-mode tail gates onto it shared charge with vbn's 0.7 pF, and vbn also biases the LDO's and the buffers' tails. vbnt now has its own diode, fed with a 20 uA copy that test_en switches, so vbn carries only the copy's gate. The start bench then settles in 205 to 434 ns over the corners and reads lead correctly after the test mode is raised. The copy's mirrors run at other drain voltages than the reference diode, which puts the detector's gain in the macro about 15% off its design value (test_mode_known_error, listed).

Bias sinks rode on vreg
   With vreg stepped by 100 mV, vbp and vbpc settled for about 20 ns after each edge and the core current moved by a few percent, because the sinks that set them (M8, M11, L = 0.5 um) sat with their drains on nodes that ride on vreg, and their only tie to vreg at speed was 1.3 pF. The coupling pair's gate bias came from a PMOS whose drain-source voltage took the whole edge. Bench what-ifs with vbp, vbpc and vbc driven ideally from vreg gave 23 MHz/V against 37 on the core bench at typical (2 ps step). Sinks of L = 4 um, about 40 pF from vbp and vbpc to vreg, a coupling bias source cascoded from vbpc, and each core's cascode in its own well on its source took core_ripple at typical from 36.6 to 18.1 MHz/V (code 0) and from 26.2 to 17.4 MHz/V (code 3). These changes were withdrawn with the varactor gate ties below (see the mismatch note).

Varactor bias followed every supply edge
   After the bias fixes the frequency still jumped by 0.4 to 1 MHz for about 5 ns at each vreg edge. The varactor bias (tune_i less the tank's common mode) moved by a few millivolts, because each edge changed the centre-tap level and the tank's second-harmonic content, while the tune node was held to vtune by 2 kohm and saw the tank only through the varactors. A MIM capacitor from each tune node to its centre tap makes the gates follow the tank's common mode at the ripple's frequencies, while 2 kohm still sets their DC level from vtune in about 10 ns. Values of 1.5, 2.5, 5 and 10 pF gave 8.6, 6.4, 5.6 and 7.3 MHz/V on the core bench at typical (2 ps step), against 17.0 without. 2.5 pF was chosen, because each picofarad also costs coupling, and the sign-off run of that design gave core_ripple 2.7 to 25.8 MHz/V and lo_hold 4.3, 7.9 and 11.1 MHz/V (typical, slow_cold, fast_hot). The capacitors were withdrawn with the bias changes (see the mismatch note).

Coupling resistors under the kit's minimum length
   XRc1 and XRc2 were res_high_po_0p35 at L = 0.28 um, under the kit's 0.50 um, so they could not be drawn and their model was extrapolated. They are now res_high_po_0p69 at L = 1.52 um, 1.24 kohm at typical as before (1.22 and 1.26 kohm at ss and ff). The note on the coupling gates above gave them as about 250 ohm with a corner near 900 MHz; an operating-point run gives 1.24 kohm, which with the 0.5 pF MIM puts the corner near 250 MHz.

Varactor wells missing from the schematic
   The kit's cap_var_lvt gives its well a fixed 0.15 fF to the substrate, while a drawn well of 100 fingers at the generator's 1.1 um pitch covers about 600 um2 with 230 um of edge, some 80 to 100 fF at Magic's 0.12 fF/um2. The schematic now carries 100 fF on each tank node (cwell1 to cwell4, beside the wire loads), and the fixed MIM is 20.6 by 20.6 um instead of 21.2 to keep the band. With the first cut's bias, the worst of 16 mismatch samples rose from 4.21 to 4.96 deg and the 0.2% tank offset gave 4.09 deg (signoff sim signoff/quad_lo.toml phase --corner typical, with the wells as the only change), because the wells load the common mode that carries the coupling. A first estimate of 200 fF a node had taken the offset case from 3.4 to 5.5 deg.

Coupling weakened by the well load and the tune-node capacitors
   With the wells and 4 pF tune-node capacitors in, a 0.2% tank offset gave 4.4 deg at typical (80 ns, core and buffers alone) against 3.4 in the first cut. Removing the tune-node capacitors gave 3.9 deg, a larger coupling device made it worse (5.5 deg at 160 um and 6.5 at 192 um against 5.5 at 128, 40 ns runs), and so did more coupling current from a smaller bias diode. More core current helped: a 10 um bias diode instead of 13 (about 30% more core current, 27 mW at typical) with 2.5 pF tune-node capacitors gave 3.7 to 3.8 deg on the phase bench at typical.

Coupling strength against the well load
   The 0.2% tank offset case (phase bench, typical, single runs with vtune at 0.8 V) gave 4.09 deg with the wells. About 30% more core current (bias diode M9 of 10 um instead of 13, which carries the coupling bias with it) gave 3.32 deg at 26.0 mW. The same core current with the coupling bias held gave 3.65 deg, and 30% more or less coupling current alone gave 4.22 and 4.26 deg. Coupling MIMs of 1 pF instead of 0.5 pF gave 3.81 deg alone and 3.09 deg with the core current, and a 9 um diode with them 2.90 deg at 27.2 mW. The 1 pF MIMs, however, let the taps relax at slow_cold: the error grew from 0.01 deg at 40 ns to 4 to 12 deg by 80 ns and the LO fell to about 2300 MHz, also with the coupling resistors halved to keep the 250 MHz corner. The coupling MIMs stay at 0.5 pF and M9 is 10 um. The mismatch run then gave 3.96 deg worst of 16 (signoff sim signoff/quad_lo.toml phase --corner typical, commit 027a5f8), and the offset case 3.61 deg at the re-centred vtune of 0.72 V. The larger current made the cores more sensitive to vreg: the sign-off run of commit 4b04438 gave lo_hold 14.5 to 42.6 MHz/V and core_ripple 29.0 to 91.2 MHz/V, against 18.8 to 33.5 and 26.2 to 81.1 for the first cut (sign-off run of commit ef57628). Both rows were unmet before and stay pending.

Operating points re-centred
   With the wells and the larger core current the phase bench ran at 2421 to 2429 MHz. The tune voltages are now 0.95, 0.72 and 0.6 V (slow_cold, typical, fast_hot, all other codes as before), which give 2444.8, 2448.9 and 2450.9 MHz (phase bench at each corner, --samples 0, commit 027a5f8).

Operating point overflowed the varactor model again
   Mismatch samples 10 and 16 of the testmode bench, and the phase and tune benches once the tune-node capacitors were in, printed "out of range for cosh" while the operating point was searched, at the varactors' inner nodes (behind their series resistance). Nodesets for the tune nodes, the bank nodes and the varactors' inner nodes did not cure every case, nor did Newton steps followed by gmin stepping. A 1 Gohm or 100 Mohm rshunt on every node cured it but moved the phase bench from 2424 to 2678 MHz with the same netlists (1 Tohm still moved it by 3.6 MHz), for a reason not traced, so rshunt is not used. Source stepping in 100 steps from those nodesets reaches the operating point of sample 10 without an overflow; the default number of steps did not. The push bench had kept its own gmin stepping option and overflowed at slow_cold and 1.98 V in the sign-off run of the first cut, so it now takes the fixture's source stepping too (0.24 MHz/V at slow_cold afterwards).

Hold figure counted the start-up
   The lo and core benches took the peak-to-peak windowed frequency of one run, so the drift of slow nodes after the start from the operating point (0.25 MHz over 100 ns at typical) counted as ripple, and lo_floor measured that drift. The benches now run the same deck twice, with the ripple on and held at its mean, and the hold figure is the peak-to-peak of the difference of their windowed frequencies. The ripple starts from the mean with a half step, so the slow nodes of both runs sit at the same level before the first full edge. lo_floor is the same method applied to the held run against a third run whose supply has no breakpoints at all, which is the simulator's own share. At typical the floor fell from 0.85 to 0.0007 MHz/V.

Regulator bench load below the macro's draw
   tb/ldo_loop.sp and tb/ldo_line.sp loaded vreg with 6.0 and 6.2 mA, but the macro draws 6.4 mA at slow_cold, 7.0 at typical and 7.4 at fast_hot (phase bench, pass device current less the divider). The regulator benches now take 6.6, 7.2 and 7.6 mA by the corner's supply.

Detector offset from the xor cells' own offset
   On the detector bench at exact quadrature (ideal sources, limiters and detector, 64 mismatch samples at typical) the reading's sigma was 0.563 deg. Runs with the kit's mismatch taken off every other device (quad_lo.netlist quiet, which sets mult=1e12, so only the kept devices draw) gave the limiters 0.135 deg and the detector 0.535 deg, and within the detector the xor quads 0.484 deg, the shared loads 0.23 deg, the level shifters 0.035 deg and the flip-flops 0.019 deg. Each xor cell alone read 58.7 deg, because its upper quad switches directly on the limiter while its lower pair follows a level shift. A stage of the same kind on each cell's upper input took one cell's own offset to 29.1 deg, and then the tails' share to 0.07 deg, but the sigma only to 0.535 deg, because the quads' threshold offsets shift one input's edges as a whole (57 deg times the offset over the drive's amplitude). The committed detector has that stage at twice the current (0.8 mA, 625 ohm, faster edges on the quads), quads of 24 um instead of 12, and loads of four times the area. The detector bench's sigma is 0.385 deg. Quads of 48 um gave 0.381 deg, regular-threshold quads 0.409 deg, and the stage alone 0.435 deg. The new cells change the detector's characteristic, so its design scale is 131.63 deg (detector bench, typical) instead of 155.77.

Test-mode reading under mismatch
   make testmode-shares on commit 83706b9 (testmode bench, 64 samples at typical on the extracted core): the reading less the signed error has a mean of 0.02 deg and a sigma of 0.278 deg. With mismatch on the limiters alone among the test-mode cells the sigma is 0.179 deg (share 0.35), and on the detector's cells alone 0.270 deg (share 0.3); the cores, regulator, bias and buffers keep their mismatch in both runs. The first 16 samples give 0.596 deg worst, so test_mode_agreement is met, but sample 58 reads 1.05 deg and the make target fails on it: about 1 part in 64 would miss the row, which the shares' root sum, 0.33 deg, puts at 3 sigma. With the former detector and the present regulator the same bench gave 1.34 deg worst of 16 samples, with an rms reading error of 0.55 deg over those 16 (signoff sim signoff/quad_lo.toml testmode --samples 16 on commit e362aa8).

Test-mode gain 15% off in the macro
   The reading divided the pins' difference by the detector bench's 6.384 mV/deg, but in the macro the detector's loads dropped about 1.0 V against 0.94 V on the bench, because the test-mode tails take their current from a copy whose mirrors run at other drain voltages. Sample 1 read 1.5 times its error. The two XOR cells' load currents sum to the tail current, so the tester now divides the pins' difference by their summed drop below the vdd pin and multiplies by 155.77 deg (detector bench, typical), which does not depend on the tail current or the load resistance.

Detector offset is not the limiter's input offset
   A limiter's input offset only moves the duty cycle, which the XOR cancels. Each XOR cell alone is about 54 deg off quadrature (level-shift and lower-pair delay), and the two cells with I and Q exchanged cancel each other, so any mismatch between the cells shows as offset. A Monte Carlo of the detector alone at exact quadrature gave 1.09 deg sigma and 2.87 deg worst. The limiter's and the level shifters' poly loads now have four times their area at the same resistance, which took that worst sample to 2.32 deg. Twice the limiter's second-stage current with twice the XOR quads, or twice the level-shifter current, did not help.

Mismatch run past its limit with the ripple fixes
   The sign-off run of the design with the bias fixes, the 2.5 pF varactor gate ties, the 100 fF well estimate and 30% more core current gave a worst mismatch sample of 6.11 deg against the 5 deg limit (samples 2 and 6, sigma about 2.9 deg, against 4.21 deg worst for the first cut), although the 0.2% tank offset gave 3.8 deg against 3.4. The same design without the gate ties gave 5.67 deg worst, with the first cut's core current as well 6.40 deg, and with vtune at 0.8 V instead of 0.72 V 7.40 deg (phase bench, 16 samples, typical). The cause was not traced. The first cut's bias with the same well estimate later gave 4.96 deg worst (phase bench, 16 samples, typical), so the rise to 6.1 to 6.4 deg came with the bias changes, not with the wells alone. The core and bias were put back to the first cut, with only the legal coupling resistors kept, so the hold rows stay at the first cut's figures, and the ripple fixes above are recorded as attempts at lo_hold.

Coupling loop relaxed the taps at slow_cold
   The tap_kick bench drives 0.2 mA for 0.5 ns from one centre tap into the other at 50 ns, with the cores running at the corner's operating point, and compares the taps' antiphase deviation 10 to 20 ns later with its first peak. With the 1.24 kohm gate resistors the deviation grew at slow_cold to 0.8 V (a decay of 7.6), and a kick ten times smaller grew from 8 to 77 mV in 28 ns, while typical and fast_hot decayed within 2 ns. The coupling pair's low-frequency loop was unstable at slow_cold even without mismatch. 32 samples of the phase bench at slow_cold (``signoff sim records/quad_lo_mismatch.toml phase``, the run that ``make mismatch`` makes, on the circuit of commit 30bd1cd) gave a signed-error sigma of 23.9 deg, 10 samples over 5 deg and sample 17 unlocked. In sample 28 the coupling gates' mean rose from 0.80 to 0.89 V over the first 24 ns, and the taps then swung 1.6 V peak to peak in antiphase at a few tens of MHz while the LO fell to 2313 MHz. Gate resistors of 760 ohm (0.69 um wide at 0.5 um) or 630 ohm (1.41 um wide) damped the nominal kick, but with 630 ohm 32 samples at slow_cold still gave 7 relaxed samples (sigma 14.5 deg, worst 49 deg). Smaller coupling capacitors (0.24 pF) damped it too, at the cost of 4.20 deg against 3.61 deg for the 0.2% offset. The gate resistors are now 2.85 um wide, about 320 ohm, which with the 0.5 pF capacitors puts the high-pass corner near 1 GHz. The four worst samples of the 630 ohm run then ran at 2455 to 2467 MHz, the kick decays to 0.010 to 0.016 at the three corners (tap_kick_decay), 32 samples at slow_cold gave a sigma of 2.53 deg, worst 7.22 deg and 2 over 5 deg with none relaxed or unlocked, and the 0.2% offset gives 3.78 deg at typical. The wider resistor's p-well overlapped the current sources' n-well by 0.12 um in the layout, so each resistor sits 0.5 um nearer the axis. A 0.5 um resistor was not an option, because the kit's generator draws a 0.02 um xhrpoly sliver at that length, which Magic reports as P+poly.1a.

Coupling strength after the relaxation fix
   With the 320 ohm gate resistors the coupling pair no longer relaxes the taps, so the levers that the relaxation had ruled out were tried again on the netlists of commit 29f731f (phase bench at typical with the 0.2% offset, tap_kick at slow_cold, working copies). Coupling devices of 192 um instead of 128 um gave 4.21 deg against 3.78 deg, 453 mV of swing instead of 565 mV, and a kick that no longer decayed at slow_cold (1.0); at 256 um the cores stopped. The wider pair draws its current from the centre taps that feed the cores, and the swing fell with it. Coupling capacitors of 20 um (0.8 pF) instead of 15.6 um gave 3.57 deg with the kick still decaying (0.011). None of these comes near the factor of about 2.3 that the mismatch sigma needs (Mismatch by sigma, below), and none was kept.

Where the phase error comes from
   ``make contributions`` on commit 29f731f moved each device of the cores, the coupling network and the I buffer's inputs by one sigma of the kit's mismatch at typical, one device a run, and read the phase bench's signed error against the unmoved run (quad_lo.contribution). A transistor is moved by a source in series with its gate (its threshold sigma from the kit's coefficients, 1.55 mV for a pair device), a MIM by its width (0.02 to 0.1%) and a varactor by its unit count. The varactor's sigma, 1.08% of its 0.33 pF at the tank's bias, comes from 64 copies in one deck with the kit's mismatch on. The groups add as variances:

   .. list-table::
      :header-rows: 1

      * - group
        - devices
        - one-sigma error
        - share of the variance
      * - varactors
        - 4
        - 3.01 deg
        - 84.6%
      * - coupling pair and its gate capacitors
        - 4
        - 0.97 deg
        - 8.9%
      * - cross-coupled pairs
        - 4
        - 0.63 deg
        - 3.8%
      * - centre-tap sources and cascodes
        - 4
        - 0.42 deg
        - 1.7%
      * - fixed MIM
        - 2
        - 0.34 deg
        - 1.1%
      * - bank units
        - 8
        - 0.06 deg
        - 0.0%
      * - buffer inputs (I buffer)
        - 4
        - 0.01 deg
        - 0.0%

   On the drawn core of commit ac36c04 (160 um pairs, 60-unit varactors), ``make contributions`` ran on the core's schematic with the extraction's loads (``--core build/netlist/qvco_core.spice``), because the extraction's device names follow Magic's order. The varactor's sigma is 1.39% of its capacitance with 60 units:

   .. list-table::
      :header-rows: 1

      * - group
        - devices
        - one-sigma error
        - share of the variance
      * - varactors
        - 4
        - 3.57 deg
        - 97.6%
      * - fixed MIM
        - 2
        - 0.37 deg
        - 1.1%
      * - cross-coupled pairs
        - 4
        - 0.30 deg
        - 0.7%
      * - coupling pair and its gate capacitors
        - 4
        - 0.26 deg
        - 0.5%
      * - centre-tap sources and cascodes
        - 4
        - 0.08 deg
        - 0.1%
      * - bank units
        - 8
        - 0.08 deg
        - 0.0%
      * - buffer inputs (I buffer)
        - 4
        - 0.01 deg
        - 0.0%

   The predicted 3.61 deg lies 18% above the 3.05 deg of the 64 samples on the extraction. The wider pairs took the pairs' and the coupling pair's shares down, and what is left is the varactors: 1.79 deg for one sigma of one varactor. Of the figure of 1.25 deg, the varactors alone would need their error cut by a factor of 2.9. Their span per code is now 133 to 240 MHz against the 83.5 MHz of the band and the corner spread, so fewer units would lose the band at some corner, and by the kit's mismatch coefficients (hand calculation from its model file, at equal tuning span) a longer or high-threshold varactor has 10 to 44% less mismatch at its maximum capacitance but under 25% less at its minimum, and a longer varactor loses Q. Stronger coupling is the remaining lever.

   The root sum of squares of the first table, 3.27 deg, lies 16% above the 2.82 deg of the 64-sample run. The varactor's sigma is taken at its bias with no swing, and whether the capacitance averaged over the swing varies less was not checked. The varactors carry the error. Their relative sigma falls only as the square root of their area, and their area is set by the capacitance that the tuning range needs, so larger varactors cannot help. What can is a smaller share of varactor in each tank (a narrower span per code with more bank steps) or a stronger coupling, each by the factor of about 2.3 that separates 2.82 deg from 1.25 deg. Both were tried afterwards on the drawn core (Matching on the drawn core, under Layout).

Varactors degenerated behind series MIMs
   The varactors carried 97.6% of the phase error's variance, and 64 samples on the extracted core of commit ac36c04 gave a sigma of 3.05 deg against the 1.25 deg that the limit needs. Each tank node now drives a MIM of 28 um a side (about 1.6 pF) in series with a varactor of 120 cap_var_hvt units of 5 by 1 um, eight times the gate area of the former 60 cap_var_lvt units of 5 by 0.25 um. The varactor's well sits on the node between the two (the series node), which takes its DC level from its own tank node through a res_high_po_0p35 of 3.3 um (about 3 kohm) across the series MIM. Both ends of that resistor move together in common mode, so it takes no common-mode current at 2f and draws nothing from vref, and with about 2.5 pF on the series node it settles in some 8 ns. The MIM scales the varactor's share of the tank back, so the span per code stays near the former one while the varactor's relative mismatch falls with the square root of its units. The fixed MIM went from 18 to 14.5 um a side to keep the band, and the tune voltages of the operating points moved from 0.97, 0.70 and 0.54 V to 0.86, 0.70 and 0.60 V (slow_cold, typical, fast_hot), which give 2437.3, 2438.6 and 2437.9 MHz on the phase bench. The tune bench's coverage margins are 45.3, 41.1 and 27.3 MHz on the extracted core (signoff run signoff/quad_lo.toml on commit b248d30, which gives the same figures as runs on commit 307afce). On that core ``make mismatch`` gave a signed-error sigma of 1.07 deg, a mean of -0.10 deg and 2.69 deg worst over 64 samples at typical (3.05, 0.49 and 8.48 deg before), 1.37, -0.005 and 3.41 deg over 32 at slow_cold and 1.11, -0.06 and 2.52 deg over 32 at fast_hot, with every sample locked. ``make contributions`` on the same commit puts 79.4% of the variance on the varactors (1.09 deg, their capacitance's sigma 0.49% against 1.39% before), 10.8% on the cross-coupled pairs, 5.0% on the fixed MIM, 2.7% on the coupling pair, 1.4% on the sources and 0.3% each on the series MIMs and the bank, and predicts 1.22 deg.

Candidate varactor units
   While the core was being drawn with the hvt unit, each candidate unit was sized on the core's schematic with the extraction's loads of commit c1cc070 (phase and tune benches at typical, ``signoff sim --schematic`` on scratch netlists): the units at about eight times the former gate area, the series MIM for the former span per code, and the fixed MIM for 2440 MHz. The former wells (about 70 fF) were taken off each tank node's load, and each series node got the well capacitance to vss and to the gate of its units, taken from 2 by 10 arrays of each unit drawn by the kit's generator with merged wells and extracted by Magic (a scratch run, not committed; the lvt and hvt units have the same geometry). Sigma, mean and worst are over 64 samples. The 5 by 0.25 um units cannot keep the span behind a series MIM of 30 um or less, so their rows carry fewer units and less span, and the hvt 5 by 0.5 um row has 200 units for the same reason.

   .. list-table::
      :header-rows: 1

      * - varactor, units
        - series MIM, um
        - fixed MIM, um
        - well to vss / to gate per unit, fF
        - span per code 0 to 3, MHz
        - swing, mV
        - 0.2% offset, deg
        - sigma / mean / worst, deg
      * - 60 cap_var_lvt 5 by 0.25 on the tank nodes (former)
        - none
        - 18
        - wells in the extracted loads
        - 203 / 189 / 177 / 164
        - 510
        - 4.60
        - 3.20 / +0.47 / 7.88
      * - 355 cap_var_lvt 5 by 0.25
        - 30 (1.82 pF)
        - 14.0
        - 0.676 / 0.496
        - 193 / 177 / 164 / 151
        - 506
        - 4.77
        - 1.28 / +0.20 / 2.96
      * - 240 cap_var_lvt 5 by 0.5
        - 27.75 (1.56 pF)
        - 14.8
        - 0.816 / 0.675
        - 203 / 188 / 174 / 160
        - 493
        - 4.32
        - 1.02 / +0.16 / 2.58
      * - 120 cap_var_lvt 5 by 1
        - 26 (1.37 pF)
        - 16.1
        - 1.115 / 1.036
        - 202 / 188 / 176 / 163
        - 455
        - 3.98
        - 0.95 / +0.12 / 2.63
      * - 270 cap_var_hvt 5 by 0.25
        - 30 (1.82 pF)
        - 14.3
        - 0.676 / 0.496
        - 168 / 155 / 143 / 131
        - 512
        - 4.88
        - 1.40 / +0.18 / 3.81
      * - 200 cap_var_hvt 5 by 0.5
        - 30 (1.82 pF)
        - 13.6
        - 0.816 / 0.675
        - 202 / 186 / 171 / 157
        - 507
        - 4.48
        - 1.08 / +0.16 / 3.12
      * - 120 cap_var_hvt 5 by 1 (drawn)
        - 28.95 (1.69 pF)
        - 13.8
        - 1.115 / 1.036
        - 206 / 190 / 175 / 161
        - 501
        - 4.22
        - 0.90 / +0.15 / 2.57

   The 5 by 1 um units gave the smallest sigmas, because their wells are smallest per unit of capacitance and the kit gives longer units less mismatch. cap_var_hvt keeps the swing (501 against 455 mV for lvt), so it is the unit drawn. No sample lost lock, and in scratch reruns that saved them each series node's mean lay within 9 mV of its tank node's from 60 to 80 ns.

Series nodes' wells on the common mode
   Each series node's well loads the tank's common mode through the series MIM, and that common mode carries the coupling. The generator's arrays drawn with ``dev_sub_dist 0`` and ``poverlap 1`` put two rows of fingers in one well with a shared row of gate contacts. Magic's extraction of the drawn core gives 137 to 141 fF from each series node to vss (120 units and the series MIM's bottom plate), above the 100 fF that the plan aimed at, and 130 fF from each series node to its tune node, mostly the generator's metal1 gate shield over each row. The tank nodes' own capacitance to vss fell from 164 to 70 fF, because the former wells sat on them directly. ``make budget`` on commit 307afce (AC runs at 4.88 GHz on the core's schematic with the extraction's loads, one block's capacitors set to zero at a time) gives the common-mode capacitance on the I core's two tank nodes as 1127 fF at typical: 146 fF of wiring, 191 fF for the series branches with their wells, 163 fF for the bank, 120 fF for the inductor's winding, 46 fF for the buffer's inputs, 334 fF that stays with the cross-coupled pair and 126 fF that the method does not separate. The centre tap carries 826 fF, of which 238 fF is wiring, 162 fF the coupling pair's gate capacitor and 408 fF the cascode's and coupling device's drains. The tap shows 12.5 ohm at 2f on the extracted core (tap_impedance bench, 12.5 to 12.6 ohm at the three corners, signoff run signoff/quad_lo.toml on commit b248d30) and 21.5 ohm on the schematic with every passive block taken off, so the 28 ohm that coupling_offset needs lies beyond what the drawing can remove. coupling_offset went from 4.49 to 4.17 deg (the same run), and stays in signoff/pending.

Series nodes still settling in the bench windows
   Each series node follows its tank node's DC level through R_x with a time constant of about 21 ns, not the few ns that the series MIM alone would give, because the node also carries the varactor (1.2 to 5 pF) and its well, some 7 pF in all. The benches read the distance as the mean of v(well) - v(tank) over four whole LO cycles from the start of each measured window, which is zero once the node has settled, because no DC current flows in R_x (quad_lo.measure series). On the extracted core the worst of the four nodes is 4.65 to 8.87 mV off at the phase bench's 60 ns, 4.84 to 9.29 mV at the lo bench's 59 ns, 24.0 to 40.5 mV at the push bench's 30 ns, 8.52 to 9.60 mV at the core bench's 59 ns and 1.59 to 2.78 mV at the testmode bench's 90 ns (signoff run signoff/quad_lo.toml on commit b248d30, extracted core). A run with R_x ten times larger, on the schematic with the former extraction's loads, costs 0.26, 0.26 and 0.22 MHz for each millivolt of distance (typical, slow_cold, fast_hot), so the rows series_settled_* hold the distance to 4 mV, about 1 MHz. Only the testmode bench meets it. R_x of 1 kohm (res_high_po_0p35 of 1.1 um) gave 0.94 and 0.56 mV at typical and fast_hot on that schematic, with 5 mV less swing and 1.3 MHz less frequency, and was not drawn, so the four rows stand in signoff/pending. From power-up the start bench shows the worst node 15.6, 51.4 and 13.6 mV from its target at 300 ns (typical, slow_cold, fast_hot), 6.9, 6.4 and 5.5 mV at 500 ns and 0.66, 0.40 and 0.53 mV at 900 ns, with no fixture switch holding anything (same run). vref at the macro lies 0.001 to 0.020 mV from its source over the phase bench's window (vref_at_macro), since the series nodes take nothing from it.

vtune after the fixture's hold
   The fixture holds vtune at its source for 30 ns. Once released, the pin moves by up to 25.8, 27.7 and 21.4 mV (typical, slow_cold, fast_hot) and is still 24.5, 26.5 and 20.6 mV off at 60 ns (phase bench, vtune_deviation_mv and vtune_window_mv, signoff run signoff/quad_lo.toml on commit b248d30, extracted core), because the 10 kohm of the loop-filter model now charges 5 to 22 pF of varactor. On the schematic with R_x of 1 kohm the deviation fell only by about a quarter, so most of it is the tune nodes' own charge while the swing grows and not the series nodes. At the tune bench's slope that is some 5 to 8 MHz at the window's start, which the phase bench's frequency carries.

Band code change slower than start-up
   The band_step bench switches a band bit on at 60 ns at the corner's operating point (band1, or band0 where band1 is on) and compares the LO frequency in 8-cycle windows with a run started at the new code, so the drift that both runs share after their start drops out. A bit switched on engages its bank units only once the bank's filtered off bias (about 100 kohm against 8 pF of MOS capacitance) has fallen about a threshold below vreg. On the schematic with the former extraction's loads the frequency came within 1 MHz after 2104, 2302 and 1336 ns (typical code 1 to 3, slow_cold code 0 to 2, fast_hot code 2 to 3; runs of 3.5, 4 and 2 us), against the 1000 ns of start_up, and a bit switched off took 546 ns (typical, code 1 to 0). On the extracted core a 1.1 us run at typical was still 55.8 MHz off at its end (signoff run signoff/quad_lo.toml on commit b248d30, where the bench then sat). Two runs of several microseconds a corner do not fit CI, so the bench and its row band_step_settle are in records/quad_lo_band_step.toml, ``make band-step`` runs them to 4 us, and the finding stands in signoff/pending until the bank control's filter is made faster.

Start-up with the degenerated varactors
   The start bench's frequency at 1 us lies 4.5, 8.9 and 1.3 MHz below its value at 3 us (typical, slow_cold, fast_hot; ``make start-settle`` on the schematic with the former extraction's loads), against 1.4, 3.9 and 0.8 MHz with the former varactors, because vtune and the series nodes settle more slowly. start_up is met at 330, 664 and 239 ns on the extracted core (signoff run signoff/quad_lo.toml on commit b248d30, extracted core).

Phase noise of the series nodes' bias
   The model's .noise run lists the four bias resistors, which give 0.18 to 0.34% of the tank's noise current density at the running frequency (model bench, signoff run signoff/quad_lo.toml on commit b248d30), and the Leeson estimate stays at -119.8 to -121.2 dBc/Hz at 1 MHz. Noise near 1 MHz that moves a series node's level moves its varactor, which Leeson's formula does not count. By hand from a scratch .noise run at 1 MHz on the schematic, each bias resistor puts 7.9 nV/rtHz across its varactor, about -122 dBc/Hz for the four, and the bias cell's noise, which moves every tank's level and so every series node together, about 40 nV/rtHz and -104 dBc/Hz, beyond the stretch row's -110. The wells followed the tank's level in the same way before the series MIMs, so this is not new, and it was not checked further.

Regulator
---------

Regulator amplified the cpu ripple
   The lo bench at typical showed vreg moving 141 mV p-p for the 100 mV ripple on vdd, and the regulator alone gives -2.7 to -3.2 dB of rejection (ldo_ripple bench, every corner). Above the loop's crossover of 1.4 to 1.8 MHz the Miller branch ties the pass gate to vreg, so the pass device, 0.11 S of gm in weak inversion, acts as a diode from vdd, and the loop needs some 90 ns to pull vreg back. Four designs were tried in exploration decks of the regulator alone, none of which kept every other regulator row, so cells/ldo.sch was left unchanged at the time (the entries below give the design that replaced it):

   1. Pass device 30000 by 1 um, 680 pF of decoupling, 80 pF from the gate to vdd, Miller 20 pF with 7.4 kohm, 0.8 mA standing load: 21.5, 19.3 and 22.4 dB (typical, slow_cold, fast_hot), no-load margin 55.2, 54.8 and 52.8 deg, and vreg never rose within 3 us because the large gate followed vdd up the ramp and the pair pulled it down only at its tail current.
   2. Pass device 15700 by 0.7 um, 680 pF, pair 4/8, Miller about 10 pF, 0.8 mA standing load: 18.1, 16.4 and 18.6 dB with 62 deg or more of margin, but 2.7 us of start-up.
   3. Tail 400 uA, pair 16/8, Miller 16 pF, 1.6 mA standing load: 14.4 to 17.4 dB, start-up 817 to 881 ns, margin 37 to 59 deg.
   4. Low-Vt pass device 40000 by 1 um with 850 pF and a start-up aid that pulls the gate down while vreg is low: 20.3, 16.9 and 21.5 dB with 62 deg of margin, but 57.8 dB of line regulation at fast_hot and 1.1 to 2.2 us of start-up with the gate loaded by 100 to 200 pF.

   Low output conductance for rejection needs a long pass device, whose gate-source voltage then takes the error amplifier's headroom at 1.62 V, and the large gate needs more slew than the tail gives. Indirect (current-buffer) compensation was not simulated: its non-dominant pole, about gm2 Cc / (Cgate CL), is below the Miller pole while the gate capacitance exceeds Cc, and the pass device's own Cgd still ties the gate to vreg.

Line regulation under the larger core current
   With the core current raised, the macro draws 8.0, 8.6 and 9.0 mA from vreg (pass device current on the phase bench at slow_cold, typical and fast_hot), and the regulator benches now load it with 8.2, 8.8 and 9.2 mA. The 8000 um pass device then gave 55.9 to 59.9 dB of line regulation against 60. At 10400 um it gave 61.0 dB, at 10400 by 0.25 um 44.7 dB, and at 12000 um 62.2 dB with 61.2 deg of no-load margin and 0.16 V of dropout margin, so the pass device is 12000 um (regulator benches, every corner).

Phase margin lost to the wider pass device
   The 12000 um pass device brought the no-load margin down to 61.2 deg at fast_hot and 60.7 deg at a crossing, against 63.7 deg before, inside the 15% that the design keeps over its limits. Over the nine corners (CI corners and crossings) a Miller capacitor of 72 by 72 um (10.4 pF) instead of 65 by 65 um gave 67.5 deg or more, 62 pF of decoupling instead of 77 pF gave 65.3 deg, and a nulling resistor of L = 18 or 12 um instead of 15 gave 62.0 and 59.4 deg. The Miller capacitor is 72 by 72 um; line regulation and dropout did not move.

Error amplifier collapsed at slow_cold and 1.62 V
   pfet_01v8's threshold is about 1.1 V at ss and -40 C, so the mirror's diode sat 0.28 V above ground. The mirror is sized to the pass device's current density and the pass device was widened so its gate sits near 0.56 V.

Line regulation of 35 to 45 dB with an lvt or long mirror
   The two halves of the pair then ran at unequal drain voltages. The mirror stays pfet_01v8, matched to the pass device.

38 degrees at no load with 240 pF of decoupling
   The output pole at the divider's 100 uA sat near 2 MHz and the pass gate's 8 pF lowered it further. The decoupling is 77 pF with a smaller Miller capacitor, and the nulling resistor puts its zero in the left half plane.

Second unity-gain crossing at 10 to 20 MHz
   A nulling resistor of 9 kohm or more lifted the gain again above the unity-gain frequency. It is 3.7 kohm.

Slow start-up
   vreg can only rise at the tail current over the Miller capacitor, which took 1.7 us. A 30 uA tail, a pair in strong inversion and the smaller Miller capacitor bring it to 306 to 585 ns after the 100 ns supply ramp.

Regulator rejection from the gate ratio
   The regulator now rejects the CPU ripple by holding the pass device's gate-source voltage through each edge instead of relying on the loop, whose crossover is 0.4 to 0.8 MHz. The pass device is pfet_01v8_lvt, 25000 by 2 um, so its own gate capacitance (about 200 pF at full load, 123 pF with the standing current alone) ties the gate to vdd, and the long channel keeps its output conductance low. The nulling resistor isolates the Miller capacitor from the gate above about 1 MHz, and 1.08 nF of MOS decoupling (nfet_01v8, 14000 by 10 um) turns the residual current into a small ramp. Exploration decks of the regulator alone (build/lx, not kept) gave these steps at slow_cold, the worst corner: a 30000 by 1 um pfet_01v8 pass device 19.9 dB at typical but line regulation of 23 to 34 dB, because its gate had to reach 0.43 V and the input pair left saturation; the lvt pass device at 1 um 17.8 dB (output conductance 2.3 mS); 40000 by 2 um lvt 20.5 dB; 0.85 nF instead of 1.2 nF of decoupling 19.5 dB. Wider pass devices gave less, not more (60000 um: 18.3 dB), because their drain overlap grows with the width. The committed sizes give 21.7, 25.6 and 27.4 dB (slow_cold, typical, fast_hot) and 21.7 to 23.8 dB at the six crossings.

Regulator margin at no load
   With 0.85 nF of decoupling and the 20 pF Miller capacitor the no-load margin fell to 37 to 39 deg at typical and fast_hot. A larger nulling resistor made it worse (25 deg at 7 kohm), and a larger Miller capacitor with a smaller resistor recovered it. A 1 mA bleed (res_high_po_5p73, 24 um) keeps the pass device's gm at 17 mS with no core load. The Miller capacitor is 170 by 170 um (58 pF) with 2.4 kohm, and the tail is 20 uA, which gives 70.8 deg or more at no load on every corner and crossing. The mirror is pfet_01v8_lvt like the pass device; with pfet_01v8 the two drains sat 0.35 V apart at slow_cold and vreg settled 33 mV high.

Loop gain back above unity at full load
   The regulator's loop gain at full load falls through unity near 0.7 to 0.9 MHz, and at slow_cold and at the slow_cold_high crossing it rises above unity again by up to 2.6 dB between 1.6 and 2 MHz, where the local loop of the pass device and its Miller branch peaks. quad_lo.stability judged only the first crossing, so it reported 115.2 deg at slow_cold full load, where the last crossing has 82.6 deg (clean-clone CI run of commit 0bfbac8). The margin is now the smallest over every unity-gain crossing, with the number of crossings printed beside it. The regulator was not changed: every crossing keeps 74.3 deg or more at the corners and crossings, and the worst case is still the no-load margin at fast_hot, 70.8 deg.

Start-up of the large gate
   On the supply ramp the 200 pF gate rises with vdd and the 20 uA tail cannot bring it down: vreg had not passed 0.8 V after 1.5 us at any corner. A pull-down from a thresholded copy of the error, fed straight to the gate, took vreg to 1.78 V at fast_hot and rang, because the aid pulled the gate past its final value and the 20 uA tail could not pull it back. The committed aid is a tail that grows with the error: a small sensing pair (16 by 1 um, 10 uA) drives two current comparators, each of which passes four times its branch current less 24 uA, so nothing flows within about 40 mV of balance, and each excess is mirrored twenty times into the main tail. The main pair steers the boost, so it pulls the gate down while vreg is low and up through the mirror while vreg is high. The input pair is 200 by 1 um and the mirror 200 by 2 um so that they carry the boost. A stronger boost (forty times) overshot to 1.80 V, a weaker one (twelve times) left slow_cold short of 1.32 V after 1.5 us, and a lead network on the sensing pair's input made the operating point singular in the line sweep. On the whole macro the start bench settles in 276 ns at typical, 416 ns at slow_cold and 213 ns at fast_hot, with vreg peaking at 1.39, 1.36 and 1.44 V (signoff sim signoff/quad_lo.toml start, each corner, on the working tree before commit).

The buffers carry the ripple to the mixers
   With the new regulator the lo bench gave lo_hold 3.36, 10.1 and 0.43 MHz/V (typical, slow_cold, fast_hot). What-ifs on the slow_cold deck, each block's vdd pin moved to a clean source at the ripple's mean: the buffers on the clean source 0.38 MHz/V, the regulator 9.7, the bias 10.1, the test mode 10.1. With the buffers clean the figure is 0.11 at typical and 0.07 at fast_hot, so the cores and the regulator now hold the frequency well inside the limit, and the rest is the buffers. Measured at the tank instead of the mixer inputs the figure is 1.75 MHz/V at slow_cold (0.38 with clean buffers), and with the mixer model replaced by fixed capacitors 1.69 MHz/V at the mixer inputs. The buffers' loads on vdd move the mixer inputs' common mode with the ripple, the mixer switches' gate capacitance changes with it near their threshold at slow_cold, and the buffer's delay moves by 0.62 ps per 100 mV (16.32 against 15.70 ps from tank to mixer input with the buffers' supply 50 mV above and below the mean), which the 8-cycle windows read as a frequency spike at each edge. Cascodes on the buffer pair (gates on vreg, input common mode 1.0 V) gave 8.7 MHz/V, and a tail current that follows vdd through a capacitor, meant to hold the output common mode, gave 36 to 106 MHz/V. Holding the buffers' output common mode needs their loads on a regulated rail, which changes the architecture and must be reviewed before it is built, so lo_hold stays pending (design review, the buffers' supply).

Regulator for the buffers' load
   With the buffers on vreg the pass device carries 14.0, 14.5 and 15.0 mA on the phase bench (slow_cold, typical, fast_hot), and the regulator benches now load vreg with 14.2, 14.7 and 15.2 mA. The former sizes gave 16.5 dB of rejection at fast_hot_low, 58.4 dB of line regulation and 6 mV of dropout margin at a draft load of 13.4 to 14.4 mA. The figures below are the worst over the three corners and six crossings at that draft load, as phase margin and rejection, from exploration runs of the regulator benches (build/reg_*, not kept):

   1. Pass device 40000 um and 1.8 nF: 53.6 deg and 19.1 dB, 0.053 V of dropout margin. One change at a time on it: nulling resistor of L = 14 or 7 um 44.7 and 52.5 deg; Miller MIM 200 um 66.7 deg but 15.3 dB; a 1.5 mA bleed 60.6 deg and 19.2 dB; 2.16 nF 49.6 deg and 20.2 dB; pass device 36000 um 18.1 dB and 0.043 V.
   2. A 10 uA tail: 66.2 deg and 19.1 dB, but 59.95 dB of line regulation. Smaller Miller MIMs (120 to 150 um) gave 43 to 53 deg, and pass devices of 50000 to 56000 um (L = 2 or 2.5 um) 19.4 to 20.3 dB.
   3. A grid of tails (30 to 50 uA), Miller MIMs (220 to 280 um) and nulling resistors (L = 3 to 6 um): a large resistor with a large capacitor loses the margin abruptly (33 to 52 deg), and the best, 50 uA, 250 um and 3 um, gave 62.1 deg and 21.2 dB. On it 1.8 nF left 20.9 dB at the worst crossing, and 2.0 nF with a 280 um Miller MIM and a 60 uA tail gave 64.2 deg and 22.0 dB.

   The committed sizes are that last design: pass device 46000 by 2 um, 2.0 nF of decoupling (nfet_01v8, 26000 by 10 um), Miller MIM 280 by 280 um (157 pF) with 0.97 kohm (res_high_po_1p41, 3 um, now 2.5 um and 0.85 kohm, below), 60 uA tail. At the committed load they give 64.2 deg or more of margin (fast_hot, no load), 22.1 dB or more of rejection (slow_cold), 66.7 dB of line regulation and 0.059 V of dropout margin (fast_hot) at the corners, and 66.4 deg, 21.7 dB, 66.8 dB and 0.060 V at the crossings (signoff sim of both configurations on commit a13efc1). The 1 mA bleed is unchanged, and the regulator's own current is 1.06 to 1.30 mA.

   The start-up aid was retuned on the whole macro. A boost of thirty times the comparators' excess settled the start bench in 225 to 507 ns but took vreg to 1.487 V at fast_hot. At twenty-two times the start bench settles in 320, 644 and 235 ns (typical, slow_cold, fast_hot) with vreg peaking at 1.336, 1.297 and 1.414 V. Inside the aid's dead zone (about 40 mV) only the 60 uA tail charges the 157 pF Miller MIM, so at slow_cold vreg is still 66 mV under its final value at 1 us while the LO has settled. A narrower dead zone (the comparators' threshold at 21.5 instead of 24 uA) brought slow_cold to 29 mV under its final value and 503 ns, but vreg peaked at 1.461 V at fast_hot and the rejection at typical fell from 23.1 to 22.1 dB, because the comparators then boost the tail on the ripple's edges, so the threshold stays at 24 uA (start and regulator benches on a scratch copy of commit a13efc1).

   The ripple bench's supply starts at its low level, so its mean steps by 50 mV at the start and the loop's recovery from that step is still in the measured window. Its rejection is therefore lower than that of the ripple alone. A scratch deck that started the ripple at its mean gave 23.7 to 28.8 dB on the committed design. The bench was left as it is.

vreg still settling in the measured windows
   The benches start from the operating point with the cores not yet oscillating, and the cores' start steps the regulator's load, which the loop (crossover 0.48 to 1.17 MHz) restores over hundreds of ns. On the phase bench lengthened to 400 ns (scratch copy of commit f45f5ac, signoff sim at each corner), vreg in the 60 to 80 ns window sat 13, 21 and 10 mV below its level at 180 to 400 ns (typical, slow_cold, fast_hot), vbp followed it, and the buffers' input common mode rose by 6 mV with the divider's 120 ns time constant; tune, centre taps, vbn, vbc and the mixer's gate bias had settled. The rows read in the later window 360 to 400 ns: phase error 0.0033, 0.0037 and 0.0037 deg against 0.0070, 0.0032 and 0.0037; swing 504.7, 569.6 and 414.7 mV against 511.1, 578.9 and 417.9 mV (1.6% lower at most); frequency +0.05, -0.04 and +0.18 MHz; overdrive 0.356, 0.381 and 0.327 V against 0.357, 0.382 and 0.327 V. Each row keeps its margin in either window. A phase bench five times longer does not fit the CI budget, and no fixture switch may hold vreg, so the windows stay where they are and this is their known error.

Settling after start-up
   The start bench lengthened to 3 us (scratch copy of commit f45f5ac, signoff sim at each corner, node means over 20 ns every 100 ns and the LO frequency over 40 cycles) shows vreg and the bias settling after the LO meets the start_up row. vreg is 12, 52 and -10 mV from its level at 2.9 us at 1 us (typical, slow_cold, fast_hot; final 1.3495, 1.3495 and 1.3492 V) and within 3 mV of it from 1.5, 2.0 and 2.0 us. Inside the start-up aid's dead zone only the 60 uA tail charges the Miller capacitor, which sets that time. vbp and vbpc follow vreg; vbn, vbc and the centre taps move by up to 19 mV after 1 us (slow_cold) and settle with vreg; the tune nodes settle within 1 us. The LO frequency at 1 us is 1.38 MHz below, 3.92 MHz above and 0.76 MHz below its value at 2.95 us, and between 2.5 and 2.95 us it still moved by 0.14, 0.31 and 0.02 MHz. This is inside what the PLL tracks after it selects the band code, and the datasheet gives it under Operation. The CI start bench keeps 1 us and prints vreg_peak_v and vreg_end_v (950 to 1000 ns).

Margin lost at the top of the supply with slow transistors
   The ldo_loop bench ran at the three sign-off corners, where the slow transistors sit at 1.62 V, and the crossings had slow transistors at 1.98 V and -40 C with nominal passives only. With slow transistors, high resistors and capacitors, 1.98 V and -40 C the return ratio at full load lies near unity from about 1 to 3 MHz and crossed it once, at 3.1 MHz, with 47.8 deg (52.1 deg at three quarters of full load). The nulling resistor sets the height of that shelf above the crossover, because above its zero the first stage's current flows through it, so the slow corner's higher resistance lifts the shelf and the cold lifts it further. The bench now takes the return ratio by Middlebrook's double injection at the divider tap, because the voltage break alone read the amplifier's gate capacitance against the divider as loop gain (49.1 deg by the voltage break against 47.8 deg at the same point), and the ldo_phase_margin_ranges row crosses every corner with both supply ends, both temperature ends and six loads. Three attempts on scratch copies of the regulator, run by signoff sim on commit 4a1c864 (worst margin over the three corners, both supply ends, both temperature ends and five loads; worst rejection over 1.62, 1.8 and 1.98 V at both temperature ends):

   1. The nulling resistor alone. 2.5 um (0.85 kohm) instead of 3 um gave 60.9 deg and 21.2 dB, 2 um 62.0 deg but 20.9 dB, 2.75 um 53.4 deg and 4 um 34.3 deg.
   2. The tail current. 40 uA gave 70.6 deg but 20.4 dB and 64.9 dB of line regulation, 50 uA with 2.5 or 2.75 um 66.1 and 66.6 deg with 20.8 and 21.0 dB, and 80 uA 35.0 deg.
   3. The capacitors. A Miller MIM of 320 um gave 43.1 deg, and 2.3 nF of decoupling 50.0 deg, or 59.7 deg and 22.2 dB with 2.5 um.

   The committed change is the first, a 2.5 um nulling resistor (0.85 kohm), which leaves the tail, the start-up aid and the area as they were. It gives 60.9 deg at the failing case, now with three crossings, 63.1 deg or more at every other point, and 22.4, 23.0 and 25.3 dB of rejection at slow_cold, typical and fast_hot (signoff sim signoff/quad_lo.toml ldo_loop ldo_line ldo_ripple at the three corners, commit f6a5c2c). A scratch copy of the bench with the bias cell's filtered vbn in place of the bench diode gave 66.5 deg at the worst of 1.62, 1.8 and 1.98 V, -40, 27 and 85 C and five loads. The regulator benches at the six crossings give 62.8 deg or more over both supply and temperature ends and 21.2 dB or more (signoff sim of crossings/quad_lo_crossings.toml, commit f6a5c2c).

Buffers
-------

Buffers' loads moved to vreg
   The loads of both buffers now sit on vreg, so the CPU ripple reaches the mixer inputs only through the regulator. Their output common mode is vreg less half the tail current times 200 ohm. The tail went from 3.0 to 2.5 mA, which gives 417 to 578 mV of swing on the phase bench (fast_hot to slow_cold, against 300), and power at typical fell from 27.96 to 25.76 mW (phase bench). With the input common mode at 0.8 of vreg (1.08 V) the tail's vds cleared its vdsat by only 37 mV at the lowest point of the cycle at slow_cold (buffer bench). At 0.85 of vreg (R3 39 um, R4 221 um of res_high_po_0p35, the same 260 um in all) the tail keeps 85 mV at slow_cold, 110 mV at typical and 143 mV at fast_hot, buffer_pulling_vreg is 0.01 to 0.10 MHz/V, and the lo bench gives lo_hold 0.085, 0.58 and 0.058 MHz/V at typical, slow_cold and fast_hot against 3.36, 10.1 and 0.43 with the loads on vdd (signoff sim signoff/quad_lo.toml lo at each corner on commit a13efc1).

Mixer switches off on the new rail
   With the LO's high level at about 1.35 V and the mixer model's sources and drains at 0.6 V, the switches' overdrive at the LO peak, v(gate) - v(source) - vth, was -0.16 V at slow_cold (phase bench on commit 3be3db7 with the former DC-coupled mixer model), so the switches never turned on while buffer_swing read 596 mV. The receiver's side is now AC coupled: 1 pF a line into the switch gates, and the gates biased through 10 kohm from a replica switch (nfet_01v8, 1 by 0.15 um, its source at the switches' 0.6 V). At 40 uA the replica put the gates 0.18 V above the switches' threshold on average, which keeps each switch on for about three quarters of the cycle, so both of a pair conduct at once. At 25 uA the overdrive at the LO peak is 0.33 to 0.38 V (fast_hot to slow_cold) against the 0.25 V of mixer_switch_overdrive.

Benches and measurements
------------------------

Last falling delay missing from the phase window
   The phase window ended at the last rising I crossing of the record, so the falling crossing before it had no following period and was dropped (16 rising and 15 falling delays). The window now ends one period before the data does.

ngspice echo kept its quotes
   ``echo "frequency_code$code""_end$end""_mhz"`` printed the quotes into the figure's name, and the tune post found no points. The names are written ``frequency_code{$code}_end{$end}_mhz``.

Measures ran the simulation twice
   A deck with ``.meas`` lines and a control section that calls ``run`` was simulated twice by ngspice in batch mode, and the second pass of a mismatch sample printed other values (lead at 0 V where the first had 1.79 V), which the post step read. The benches now measure inside the control section only.

push lost its figures
   ``destroy all`` between the supply steps removed the vectors that held the three frequencies, and ``$&`` in ``set`` keeps six digits, too few for a pushing figure. The three runs now keep their plots and the figures are taken from them.

push read below its resolution
   With the buffers on vreg the supply reaches the tanks only through the regulator, and the push bench printed 0 MHz/V at slow_cold and fast_hot in the clean-clone CI run of commit 881a063 (0.0042 at typical). A meas result keeps 7 digits of a crossing time, 10 fs at 46 ns, and over 40 cycles that is 1.5 kHz, or 0.004 MHz/V over the 0.36 V step: the two supplies gave the same rounded crossings while vreg moved by 0.16 mV between them. The deck now writes each run's waveform and quad_lo.measure push counts the same 40 cycles from 30 ns at full precision, which a test resolves to a kilohertz: 0.0002, 0.0033 and 0.0014 MHz/V at typical, slow_cold and fast_hot (signoff sim signoff/quad_lo.toml push at each corner), with push_at_centre unchanged.

Model's pushing at echo's six digits
   The model took its small-signal admittances and vreg through ngspice's echo, whose $& keeps six digits, and its pushing is the difference of two such admittances. With the buffers on vreg that difference fell near the last digit (0.00064, 0.0016 and 0.00016 MHz/V in the clean-clone CI run of commit 881a063, vreg's line step printed as 0.333333 mV/V). The model's decks now print at 15 digits (ngspice's print with numdgt), which a test keeps: 0.00059, 0.0017 and 0.00014 MHz/V, and 0.330, 0.340 and 0.369 mV/V of vreg per volt (signoff sim signoff/quad_lo.toml model at each corner). The other figures kept their printed values.

Buffer coupling capacitor against pulling
   A 6 by 6 um coupling MIM gave 436 mV at fast_hot but 0.41 MHz/V of vreg pulling at slow_cold, and a longer common-mode resistor cut the vdd pulling but starved the tail. The MIM is 4.8 by 4.8 um (about 4 fF more on each tank node), which gives 0.27 and 0.28 MHz/V of pulling at the ff, -40 C, 1.62 V crossing, the worst place.

Tune bench could not read a low code
   The tune bench counted 24 periods from 18 ns in a 30 ns run, so it read no frequency under about 2.08 GHz, and at ff with 1.62 V code 3 fell below that. It counts 20 periods now, which reaches 1.67 GHz.

Crossings took the wrong operating point
   The benches choose code and vtune from the supply alone, so ff at 1.62 V took slow_cold's point and ss at 1.98 V took fast_hot's. A crossing corner now sets op_code and op_vtune, which take precedence over the supply's choice.

Hold benches at a 2 ps step
   With the ripple and held runs in one deck, the lo bench at 0.5 ps did not finish inside signoff's 30 minutes. The trapezoidal rule's shortening of the period is common to both runs, so the difference hardly depends on the step: the lo bench at typical gave 8.1686 MHz/V at 1 ps and 8.1691 at 2 ps, with floors of 0.0010 and 0.0048 MHz/V. The lo and core benches run at 2 ps.

Benches at a coarser step
   The CPU time of the whole sign-off was over its budget, and most of it went into fine time steps whose error is common to the figures compared. At typical the phase bench's offset case gave 4.0875 deg and 2431.7 MHz at 2 ps, 4.0909 deg and 2431.1 MHz at 4 ps (half the time), and 4.1055 deg and 2428.8 MHz at 8 ps. The push bench gave 0.121 MHz/V at 0.5 ps and 0.117 at 2 ps (556 and 165 s), the detector bench 155.77 and 155.78 deg of scale and 0.0038 deg of offset at a 2 and a 4 ps limit (388 and 205 s), and the tune bench 114.4 and 114.9 MHz of band margin at 2 and 4 ps (257 and 145 s). The phase and testmode benches now run at 4 ps, push at 2 ps, detector with a 4 ps limit and tune at 4 ps. The lo bench at 4 ps kept its hold figure (16.21 against 16.20 MHz/V) but its floor rose from 0.004 to 0.073 MHz/V, so lo and core stay at 2 ps. The testmode bench's sequence = 1 runs were the bench's own runs again, so lead_pin is judged at sequence = -1 and lead_pin_i_leads on the bench's own runs. The start bench's noise sources changed value every 10 ps, and each change is a breakpoint, so its runs took 622 to 686 s in the sign-off run of commit 4b04438, over the 10 CPU-minutes allowed a run. The sources now change every 40 ps at half the amplitude, the same density up to 12 GHz, with an 8 ps step limit: settling took 318, 506 and 228 ns against 353, 507 and 246 ns (typical, slow_cold, fast_hot), and each run took 382 to 406 s with six runs side by side (signoff sim signoff/quad_lo.toml start).

Settling read past the end of the record
   With the larger Miller capacitor the start bench at slow_cold ended without a settling time ("the last cycle of the run is not yet within the limits"), although the LO had been 0.03 deg off quadrature with 0.85 V of swing for 400 ns. The LO had started with Q leading, so the Q crossings that close the last cycle fall up to three quarters of a period after it, and the record ended before them. The measurement now judges only the cycles that the record runs a full period past, and a test ends records at four points of a period with Q lagging and leading. The same run then read 523.8 ns.

Known-error case no longer a few degrees
   test_mode_known_error offset the I tank by 0.6% to give a few degrees of error. With the weaker coupling (above) a 0.2% offset alone gives 3.7 deg, so 0.6% gave some 25 to 31 deg, where the XOR's characteristic compresses by 10 to 14%. The case now offsets the tank by 0.2%.


CI over its CPU budget
   The clean-clone run of .ci/run, once the hold benches took two runs each, took 2102 s of wall time and 246 CPU-minutes, against the budget of 180, so it would not end inside 120 minutes on a 2-core machine. The core bench now runs code 0 alone, the start bench stops at 1000 ns, and the benches run at the coarser steps above. ``make signoff`` of commit 4b04438 then took 1252 s of wall time and 157 CPU-minutes on 8 cores, with the start bench still at its old step (its three runs 1963 s of it, each over 10 minutes). The largest runs left are the lo bench's (518 to 543 s each, three runs of 124 ns at 2 ps in one deck) and the start bench's (382 to 406 s).

CI time on a shared host
   The clean-clone run of .ci/run on commit 881a063 took 1998 s of wall time and 115 CPU-minutes on 8 cores, above the 30 minutes aimed at, with its start and lo runs at 550 to 656 s each. The same start and lo runs took 192 s of CPU each alone (four side by side, /usr/bin/time on signoff sim at typical), on that commit and on commit d8e55dd alike, and the kernel's steal counter had risen by 5293 s since boot by the end of that run and those four, so the host, not the runs, took the time. The clean-clone run on commit fb4f7fe, with the kernel's steal counter rising by 137 s over it and make records running beside it for its first 15 minutes, took 1145 s of wall time and 89 CPU-minutes (165 tests; quad_lo SIGNOFF OPEN with 37 of 40 rows met and its three circuit faults caught; qvco_core OPEN on the licon.16 'tool:' row only), and its longest runs, the start and lo benches, took 285 to 347 s each.

   The clean-clone run on commit 52e7f58 (empty HOME, the shared folder beside it) took 2886 s of wall time and 251 CPU-minutes on 8 cores (221 tests; quad_lo SIGNOFF OPEN with 43 of 49 rows met and every open row in signoff/pending, its three circuit faults caught; qvco_core SIGNOFF PASS), with start and lo runs of 514 to 587 s each. The model bench's settled runs add about 85 s a corner, and the regulator rows' 81 AC runs 35 s in all. A start run at typical alone then took 517 s of CPU on commit 52e7f58 and 609 s on commit afb84f3, before the nulling resistor changed, so the host, not the changes, set most of that time. At that speed the run would need about 125 minutes on 2 cores, over the 120 allowed. The clean-clone run on commit 9b60241, which changed only documents, took 3383 s and 289 CPU-minutes on the same host, green with the same verdicts. The clean-clone run on commit 7268794, again changing only documents, took 3975 s and 357 CPU-minutes, green with the same verdicts; the kernel's steal counter stood at 141 s a few minutes after it ended, 80 minutes after boot, so other guests took little of that time.

make typical stopped on a pending row
   The clean-clone run of .ci/run on commit 8ac1aa4 took 1818 s of wall time and 148 CPU-minutes on 8 cores (198 tests, quad_lo SIGNOFF OPEN with 41 of 47 rows met and the three circuit faults caught, qvco_core SIGNOFF PASS), and failed in ``make typical`` alone: the phase bench now carries series_settled_phase, which is missed and listed in signoff/pending, and ``signoff sim`` exits with an error on any missed row. ``make typical`` still requires its four rows to be met and every row to give a value, and now passes a missed row only while signoff/pending lists it, as ``signoff run`` does. The new benches (vtune_cap, tap_impedance, the tune bench's centre slopes) took the run from 1000 s and 87 CPU-minutes (commit c1cc070) to the figures above, near the 30 minutes aimed at.

Mismatch by sigma
   The 16 samples of phase_error_mismatch say little about a design change, because the draws follow the netlist's device order and a changed netlist draws afresh. ``make mismatch`` runs the phase bench's mismatch with 64 samples at typical and 32 at slow_cold and fast_hot (records/quad_lo_mismatch.toml), and designs are compared on the sigma of the signed error. The specification's limit of 5 deg on every one of 16 samples needs a systematic error under 0.5 deg and a sigma of at most 1.25 deg. The runs so far, on the schematic:

   .. list-table::
      :header-rows: 1

      * - circuit
        - corner, samples
        - sigma
        - mean
        - worst (sample)
        - over 5 deg
        - unlocked
      * - gate resistors 1.24 kohm (commit 30bd1cd)
        - typical, 64
        - 2.70 deg
        - -0.25 deg
        - 8.62 deg (57)
        - 4
        - 0
      * - gate resistors 1.24 kohm (commit 30bd1cd)
        - slow_cold, 32
        - 23.85 deg
        -
        - 90 deg (17)
        - 10
        - 1
      * - gate resistors 1.24 kohm (commit 30bd1cd)
        - fast_hot, 32
        - 3.49 deg
        -
        - 8.50 deg (17)
        - 6
        - 0
      * - gate resistors 630 ohm (working copy)
        - slow_cold, 32
        - 14.47 deg
        -
        - 49.0 deg (28)
        - 7
        - 0
      * - gate resistors 320 ohm (commit 29f731f)
        - typical, 64
        - 2.82 deg
        - -0.28 deg
        - 9.12 deg (57)
        - 5
        - 0
      * - gate resistors 320 ohm (commit 29f731f)
        - slow_cold, 32
        - 2.53 deg
        -
        - 7.22 deg (28)
        - 2
        - 0
      * - gate resistors 320 ohm (commit 29f731f)
        - fast_hot, 32
        - 3.77 deg
        -
        - 9.13 deg (17)
        - 7
        - 0
      * - extracted core, 60 um pairs, 100-unit varactors (commit 3bb4f6a, fixed MIM 18 um)
        - typical, 64
        - 3.33 deg
        - -0.63 deg
        - 8.28 deg (52)
        - 9
        - 0
      * - extracted core, 160 um pairs, 60-unit varactors (commit ac36c04)
        - typical, 64
        - 3.05 deg
        - 0.49 deg
        - 8.48 deg (40)
        - 7
        - 0
      * - extracted core (commit ac36c04, slow_cold vtune 0.93 V)
        - slow_cold, 32
        - 3.51 deg
        -
        - 9.06 deg (19)
        - 5
        - 0
      * - extracted core (commit 6c0a586, slow_cold vtune 0.97 V)
        - slow_cold, 32
        - 3.90 deg
        - 0.71 deg
        - 9.79 deg (19)
        - 6
        - 0
      * - extracted core (commit ac36c04)
        - fast_hot, 32
        - 2.95 deg
        -
        - 9.40 deg (19)
        - 2
        - 0

   With the relaxation gone, every corner sits at a sigma of 2.5 to 3.8 deg, two to three times the 1.25 deg that the limit needs. The sign-off's 16 samples at typical give 4.33 deg worst, inside the limit by the draw, and phase_spread_slow_cold (three sigma about the mean of 16 samples at slow_cold) gives 5.30 deg against 5. The coupling is 5% weaker with the 320 ohm resistors (3.78 against 3.61 deg for the 0.2% offset), which shows in the typical sigma. On the extracted core the runs are those of ``make mismatch`` on commit ac36c04 and, for slow_cold after its tune voltage was moved from 0.93 to 0.97 V to keep push_at_centre off its 2460 MHz edge (2459.95 MHz before, 2450.1 MHz after), ``signoff sim records/quad_lo_mismatch.toml phase --corner slow_cold --samples 32`` on commit 6c0a586. The two slow_cold runs, 3.51 and 3.90 deg, do not tell the tune voltages apart, because the sigma of 32 samples scatters by about 13% and the extraction draws afresh. The extracted core sits at 2.9 to 3.9 deg at every corner, and no sample lost lock. The sign-off's 16 samples at typical give 4.23 deg worst on it, and phase_spread_slow_cold 10.12 deg above the mean and -9.41 deg below it (clean-clone CI run of commit d19fb23).

Amplitude collapsed on one slow_cold sample
   In the slow_cold run of commit ac36c04 (vtune 0.93 V), sample 27 read 0.02 deg and 2467.9 MHz but only 160 mV of swing. Both outputs collapsed together from about 1.5 V to 0.4 V peak to peak and recovered about every 40 ns, while its signed error stayed small. No other sample of that run or of the fast_hot run fell under 470 mV, and in the run at 0.97 V the lowest was 356 mV (sample 25). The cause was not traced, and buffer_swing judges the unmismatched runs only.

Operating point by the transient fallback
   signoff notes on six whole-macro benches that the operating point converged only by ngspice's transient fallback. Before a transient, source stepping stops on a singular matrix at a varactor's inner node (xdut.xcore.xcq1.p2), while an ``op`` of the same deck converges by source stepping. The two points were compared node by node at the three corners (652 nodes). Outside the test mode they agree within 0.28, 0.86 and 0.54 mV (typical, slow_cold, fast_hot), and the test mode's tail and XOR nodes, which carry no current while test_en is low, within 0.13 V. The benches judge the LO after a kicked start and the lead pin after a start-up sequence, so the fallback is kept and tb/fixture.spice says so. On the extracted core the fallback could run the cores, and the fixture now holds the tanks while it runs (Transient operating point ran the cores, under Layout).

Model
-----

The model (quad_lo.model) is run by the model bench at each corner and by ``make records``. Its figures here come from runs of the bench with ``signoff sim signoff/quad_lo.toml model`` on the schematic netlists.

Small-signal capacitance put the model 1.6% high
   The first model took the core's capacitance from an AC run at the operating point, where the cross-coupled pairs sit balanced, and gave 2487.7 MHz at typical against 2448.9 MHz from the transistors. The running core shows about 3% more capacitance, because the varactors and junctions average their C-V curves over the swing. The model now takes the capacitance from runs of the macro with both tanks driven by sines, at the amplitude where the core's conductance cancels the inductor's loss, and agrees within 0.08 to 0.12% at the three corners.

Driven runs read before the tune nodes settled
   Driven runs of 16 ns gave a net conductance that still moved by about 0.03 mS a nanosecond. The swing pumps charge through the varactors into the tune nodes, which return to vtune through their resistors over some 10 ns, and the coupling gates and centre taps follow. The runs last 44 ns at a 4 ps step and the last ten periods are read, where the capacitance moves by under 0.03% in 2 ns. A 2 ps step gave the same capacitance within 0.05%.

Q drive started from a DC step
   A sine source with a phase of -90 degrees starts at its negative peak, so the operating point put 0.8 V across the Q inductor (0.17 A), and the I and Q admittances differed by 0.5 mS for the first nanoseconds. The Q drive is delayed by its phase instead, so both drives start from zero.

Model against a transistor run still settling
   The model bench compared the model with a transistor run read from 60 ns, while the varactors' series nodes (about 21 ns through their 3 kohm), the tune nodes and the vtune pin (the loop-filter model's 10 kohm against 5 to 22 pF) were still settling, and the model's drive runs, read at 40 ns, had the same unsettled bias. At slow_cold the settled transistor frequency is 2424.7 MHz, 1.15% under the model's 2452.7 MHz, where the run read from 60 ns had agreed within 0.61% (signoff sim signoff/quad_lo.toml model at slow_cold on the tree of commit f6a5c2c with the new transistor run and the former model). The transistor run now feeds vtune through 100 ohm, which carries no DC once settled, runs to 160 ns and takes the last 48 cycles corrected for the trapezoidal rule's lag at 4 ps, and model_reference_settled holds the change from the 48 cycles before to 0.05%. The drive runs tie the series nodes to their tank nodes through 1 kohm and the tune nodes to vtune through 500 ohm until 50 ns and release them at peaks of the drives, where the ties carry no current. Releasing the tune nodes at the same peak gave 0.254% at slow_cold, a quarter period later 0.244%, and releasing at a zero crossing left the series nodes 2 to 3 mV off. The model now lies within 0.094, 0.244 and 0.006% at typical, slow_cold and fast_hot (signoff sim at the three corners on commit 033685a), and a drive released at 250 ns instead of 60 ns moved the frequency by about 0.04% more, mostly from vreg still recovering. The model bench takes 282 to 289 s a corner against 197 to 204 s.

Records
   ``make records`` ran the model at the three corners with frequency against vtune at five points for every code, phase error against tank offset, the phase-noise estimate from 10 kHz to 10 MHz, and the small-signal frequency from 1.62 to 1.98 V (build/records). Its first run, on commit 238a1af, took 15 minutes with the three corners side by side. The datasheet's curves come from its run on the tree of commit 29f731f, where the slow_cold corner stopped at code 2 and vtune 0.5 V on the varactor model's cosh overflow in a driven run's operating point. The record now lists such a point and fails once the other points are done, and slow_cold was run again alone (``signoff sim records/quad_lo_records.toml model_record --corner slow_cold``) with the same result, so its code 2 curve had four points. On the extracted core of commit d19fb23 every point ran, in 13 minutes with the three corners side by side, and the model lies within 0.81% of that commit's tune bench at the 24 ends of the span. Against the tune bench of the sign-off run of commit 29f731f the model lies within 0.55% at the 24 ends of the span (slow_cold, code 3, vtune 1.4 V, worst), below it at 18 of them, as the tune bench's window from 18 to 30 ns reads high. The offset error grows by 2.2 deg per 0.1% of offset at typical, 1.6 at slow_cold and 3.7 at fast_hot. The model's pushing, 0.01 to 0.13 MHz/V, is below the push bench's 0.11 to 0.20 MHz/V at every corner, because the swing's change with the supply is not in a small-signal sensitivity. The model bench takes about 87 CPU-seconds a corner. The clean-clone run of .ci/run with an empty HOME took 861 s of wall time and 83 CPU-minutes on 8 cores on commit ae24e93 (126 tests, quad_lo SIGNOFF OPEN with 32 of 37 rows met, both circuit faults caught), and 1006 s and 96 CPU-minutes on commit 008ea9f, with the tap_kick bench, the 16 slow_cold mismatch samples and make typical added (144 tests, 33 of 39 rows met).

Planted fixed-MIM fault moves the model
   With tests/faults/fixed_mim_width_transposed.patch applied to a copy of commit 238a1af, ``signoff sim signoff/quad_lo.toml model --corner typical`` gave 2285.1 MHz from the model against 2287.6 MHz from the transistors (2447.0 and 2448.9 MHz without it), and a running core capacitance of 1.569 pF instead of 1.366 pF. The sign-off's fault check caught the patch by tuning_range, -158.3 MHz of margin at slow_cold.

Planted faults on the drawn core
   Once the macro ran on the extracted core, both circuit faults changed only the schematic, so signoff refused the extraction as no longer matching it and the fault check found an error instead of a failed row. The fixed-MIM fault now draws and enters the fixed MIM at 20.6 um, its size before the drawn core's wiring and wells were counted (tests/faults/fixed_mim_stale_width.patch, built with ``make netlists gds extracted``). The clean-clone CI run of commit d19fb23 caught it by tuning_range, -138.1 MHz of margin at slow_cold, and on a copy of commit 6c0a586 with the patch the model bench at typical gave 2292.2 MHz from the model against 2289.9 MHz from the transistors (2451.2 and 2451.0 MHz without it) and a running core capacitance of 1.559 pF instead of 1.361 pF. The coupling fault (the I coupling device on its own tap) would need the drawing changed too, and it was replaced by a top-level slip that the drawn core does not see: the Q inductor's centre tap wired to the I core's tap (tests/faults/q_inductor_tap_on_i_core.patch). The Q core then gets no current through its tank and stops, and the same run caught it by phase_error, 90 deg at typical.

Layout
------

The core is drawn by layout/qvco_core.tcl, which places the kit's device generators in Magic and wires them with explicit rectangles and vias. ``signoff run signoff/qvco_core.toml`` judges it: Magic's and the kit's KLayout rules, LVS against the drawn schematic netlist, and the core_alone row on the extracted core. Since commit ac36c04 every bench of signoff/quad_lo.toml simulates the extracted core as well (Macro on the extracted core, below). The runs named below were made on working copies of the tree while the core was drawn, and the figures of the drawn core's own sign-off come from ``signoff run signoff/qvco_core.toml`` on commit 93ba195.

The varactor generator's guard ring breaks varac.5
   cap_var_lvt drawn by the kit's generator with its guard ring leaves each finger's poly heads outside the n-well, which Magic's full rules report as varac.5 (n-well must enclose varactor poly by 0.15 um), and the ring sits too close for the well to be stretched. The rows are drawn with ``guard 0``, each finger's well is stretched to 3.1 um from the row's centre line, and substrate taps run down both sides of the array.

Magic marks every varactor gate as an uncontacted tap
   Magic's full rules then still give a licon.16 mark ("All taps must be contacted") on the channel of every varactor finger, 440 marks in signoff's drc item, whatever the drawing: the kit's Magic rules count the varactor's gate region as n-tap. The kit's KLayout deck passes the same GDS. The item stays open with a 'tool:' row in signoff/pending, and ``make layout-drc`` (quad_lo.drc, run by .ci/run) runs Magic's full rules on the core and fails on any other mark, or on a licon.16 mark outside a varactor channel.
   The cap_var_hvt arrays that replaced them leave no mark: signoff's drc item passes on the core of commit 307afce, and the 'tool:' row was taken out of signoff/pending when signoff reported that nothing failed under it. ``make layout-drc`` still runs Magic's full rules and still fails on any mark.

Series branches drawn over the bank
   Each core's series MIMs (28 um) stand one above the other over the bank, with their top plates on metal4 to the tank spines, which now end at them, and their bottom plates out on metal3 to two well trunks that run up through the varactor arrays. The bias resistors sit between the spines and the MIMs, the tank end on metal2 to its spine and the well end on metal2 under its MIM to the bottom plate. The varactors are four blocks a core (p, n, p, n), each of 30 fingers by two rows of 5 by 1 um in one merged well (the generator's ``dev_sub_dist 0`` and ``poverlap 1``), with their three rows of gate contacts strapped to the tune trunk on metal1. The core grew from 204 to 244 um in height (49776 um2, signoff run of signoff/qvco_core.toml on the working tree of commit 307afce). The first extraction matched no series MIM, because the bank's loop in the script reused the variable that held the series MIM's side and drew them at 11 um.

MIM capacitors landed 0.73 um off
   The MIM generator's abutment box is 0.73 um left of the cell's origin, so centring the instance on its abutment box put the capacitors 0.73 um right of their column, and their top-plate straps missed. The ``mim`` procedure places the origin itself.

Procedure names shadowed Tcl and Magic commands
   A drawing procedure named ``switch`` replaced Tcl's own switch command, and one named ``port`` replaced Magic's, so the layout script stopped with argument errors far from the cause. They are ``bank_switch`` and ``pin``.

Bank capacitors drawn with the tank on the top plate
   In the schematic one bank capacitor of each bit had its top plate on the switch and the other on the tank, so the drawn bank would have put the bottom plate's wiring on the tank on one side only. Both capacitors of a bit now have the tank on the top plate and the switch on the bottom plate, which the MIM model, having no bottom-plate term, simulates the same.

Varactor units too slow to simulate
   The layout draws each varactor as 100 fingers of 5 by 0.25 um, Netgen adds parallel varactors' widths, and signoff's LVS multiplies only by m, so LVS needs the varactors unit by unit. Written so in the schematic (400 instances of VM = 1) or in Magic's extraction (814 devices in place of 56), neither the core_phase bench (15 s with VM = 100) nor the lo bench finished inside 30 minutes (``signoff sim`` at typical, fingers merged or not), and the lo bench's operating point alone fell back to a transient one that took 13 minutes. The schematic therefore keeps each varactor as one instance of VM = 100 for simulation, and build/netlist/qvco_core_drawn.spice, written from it by quad_lo.netlist, holds the drawn core for LVS: the varactors unit by unit and no wire or well estimates. For runs of the macro on the drawn core, ``make extracted`` writes Magic's extraction (from ``signoff extract``) with each group of fingers as one transistor of nf fingers and each group of varactor units as one cap_var_lvt of vm units (quad_lo.netlist), which the model treats as vm parallel units with independent mismatch. Signoff's check of a project extraction multiplies only m, and m would give all units of a varactor one mismatch draw, so such runs go through the cell's netlist key. core_phase at typical on the merged netlist took 15 s.

The band fell 150 MHz after extraction
   The extraction adds about 90 fF from each tank node to ground (the varactor wells and the tank wiring, against the 110 fF that the schematic estimates), 90 fF across each tank (the fixed MIM's fringe, the rails of the pair and the varactor rows) and 66 fF from each tank node to its tune node. core_phase at typical, code 1, fell from 2423 MHz to 2270 MHz, and the top of code 0 at slow_cold came to 2344 MHz, under the band. With the fixed MIM at 18 um a side instead of 20.6 um (0.66 pF instead of 0.86 pF) the tune bench on the extracted core gave coverage margins of 61.5, 124.8 and 132.4 MHz at slow_cold, typical and fast_hot, and vtune = 0.93, 0.70 and 0.54 V (codes 0, 1 and 2) put the phase bench at 2444.8 to 2452.1 MHz. The core kept 20.6 um while the macro was judged on the schematic, and core_alone then read 2290 MHz at the schematic's operating points (``signoff run signoff/qvco_core.toml``). The fixed MIM is now 18 um in both (Macro on the extracted core).

Source stepping stopped at the varactors' inner nodes
   On the merged extraction, the fixture's start named the schematic's varactor instances, and source stepping stopped on a singular matrix at a varactor's inner node, falling back to a transient operating point. Naming each merged varactor after its gate and well nets (Xvar_tune_i_i_p) and starting those inner nodes did not remove the fallback in the transient's operating point, although an ``op`` of the same deck converged. Allowing gmin stepping first avoided it, but 5 of 16 mismatch samples then stopped on the varactor model's cosh overflow. The fallback gave a value on every run.

Coupling weaker on the extracted core
   A whole ``signoff run signoff/quad_lo.toml`` on the merged extraction with the 18 um fixed MIM met every row that the schematic meets but phase_error_mismatch, 7.78 deg worst of 16 against 5 (3.96 on the schematic). Of the rows unmet on the schematic, coupling_offset went to 5.78 deg (3.61), test_mode_agreement to 1.95 deg (1.55), lo_hold to 17.4 to 49.3 MHz/V (14.4 to 42.5) and core_ripple to 21.2 to 74.4 MHz/V (29.0 to 91.2); tuning_range was 61.5 MHz, power 26.3 mW and buffer_swing 475.6 mV. The centre taps carry about 300 fF on the drawn core against 8 fF estimated (169 fF of it to the cascode's source node, inside the 1050 um devices), and what-ifs with the extracted capacitors removed gave 4.79 deg for the offset case without those on the centre taps, coupling gates and cascode sources, and 5.29 deg without those on the tank nodes. Attempts on the mismatch run (``signoff sim signoff/quad_lo.toml phase --corner typical`` on the merged extraction): a bias diode of 8 um instead of 10 (about 20% more core current, 28.9 mW at typical) gave 5.76 deg, and without the varactor units' duplicated well terms as well 5.52 deg, sample 12 the worst each time; a lower tune voltage at typical (fixed MIM 18.5 um, vtune 0.6 V) gave 7.43 deg with the larger current and 8.92 deg without it, and code 0 at 0.95 V 8.69 deg. phase_error_mismatch was met on the schematic, so quad_lo stayed on the schematic until the sizing below.

Macro on the extracted core
   qvco_core's entry in signoff/quad_lo.toml carries the layout and the merged extraction (``make extracted``) as ``extracted``, so every bench of the macro, the model bench and the records and crossings configurations that include it simulate the drawn core. signoff accepts the merged varactors against the schematic's instances of VM units. The core's schematic now carries the extraction's own loads in place of its estimates: ``make estimates`` writes one capacitor for every pair of nets that Magic's extraction joins by 15 fF or more (45 pairs, quad_lo.netlist), and the drawn netlist for LVS leaves them out. With them the schematic gave 5.67 deg for the 0.2% offset case against 5.69 deg on the extraction (phase bench, typical, the core of commit 3bb4f6a with the 18 um fixed MIM), so the schematic stands in for the drawn core where a run needs device names, as ``make contributions`` does. The clean-clone run of .ci/run on commit d19fb23, with every bench of the macro on the extraction, took 1125 s of wall time and 102 CPU-minutes on 8 cores (147 tests, quad_lo SIGNOFF OPEN with 33 of 39 rows met, both circuit faults caught); its longest runs, the start and lo benches, took 4.2 to 4.7 minutes each.

Transient operating point ran the cores
   On the extraction, 64 mismatch samples of the phase bench took 30 s each or about 600 s each, and a slow sample spent its time before the first time step. Source stepping stops on a singular matrix at a varactor's inner node before every transient (the op alone converges), and ngspice's transient operating point then runs for up to 10 us. When mismatch made the cores start during that pseudo-transient, it followed the oscillation at picosecond steps and ended on a snapshot of the swing (tank_i_p at 0.466 V and tune_i at 0.713 V in sample 1, against 0.812 V and 0.700 V at the op). The fixture now shorts each tank across through a 1 ohm switch until 10 ps. The inductor ties both sides of a tank at DC already, so the point is the op's (within 0.11 mV on vreg, the centre taps, the tank nodes and the tune nodes in sample 1), and the slow samples take 30 s. Sample 1 then read 1.28 deg and 2450.9 MHz against 1.24 deg and 2452.2 MHz from the snapshot.

Schematic runs lost their varactor starts
   When the fixture's starts for the varactors' inner nodes were renamed to the merged extraction's names, runs of the macro on the schematic with the extraction's loads stopped on the varactor model's cosh overflow in their operating point once a centre-tap load was removed, because the schematic's inner nodes had no start. The fixture now names both the schematic's and the extraction's inner nodes, and ngspice warns about those that a netlist lacks.

CI did not build the extraction
   Once the macro took its core from build/extracted, .ci/run still built only the netlists and the GDS, so a clean clone would have found no extraction to simulate. The clean-clone run of commit 6c0a586 was stopped when this was seen. .ci/run and every make target that runs the macro (typical, signoff, mismatch, contributions, records, crossings) now build the extraction first, and the run of commit d19fb23 did.

Matching on the drawn core
   On the extraction of the core of commit 3bb4f6a with the 18 um fixed MIM, 64 samples of the phase bench at typical (``signoff sim records/quad_lo_mismatch.toml phase --corner typical --samples 64``) gave a sigma of 3.33 deg, a mean of -0.63 deg, 8.28 deg worst (sample 52) and 9 samples over 5 deg, and the first 16, which the sign-off runs, 7.39 deg worst (sample 12). phase_error_mismatch would have been missed. The 0.2% offset case gave 5.69 deg. Single runs on the schematic with the extraction's loads (phase bench, typical, 0.2% offset) sorted the levers:

   .. list-table::
      :header-rows: 1

      * - change
        - offset error
        - frequency
      * - none
        - 5.67 deg
        - 2465.8 MHz
      * - no extracted load on the centre taps at all
        - 5.07 deg
        - 2470.3 MHz
      * - no load between tap and cascode source
        - 5.37 deg
        - 2468.3 MHz
      * - cascodes halved to 525 um
        - 5.85 deg
        - 2486.9 MHz (23.5 mW, current starved)
      * - coupling MIMs of 19 um (0.75 pF)
        - 5.43 deg
        - 2465.1 MHz
      * - bias diode of 9 um (27.3 mW)
        - 5.33 deg
        - 2463.7 MHz
      * - coupling devices of 96 um
        - 6.68 deg
        - 2462.8 MHz
      * - cross-coupled pairs of 45, 80, 100, 120, 160 um
        - 7.31, 4.74, 4.27, 3.98, 3.66 deg
        - 2493 to 2347 MHz
      * - pairs of 160 um, fixed MIM 16 um
        - 4.13 deg
        - 2454.5 MHz

   The centre-tap loads that the drawing adds cost about 0.6 deg, and a narrower cascode lost headroom. Wider cross-coupled pairs gave the largest gain at the same frequency, for a reason that was not traced. Three attempts were run on the mismatch (64 samples at typical each; the extraction draws afresh whenever the drawing changes, so the samples of two attempts are not the same draws):

   1. Cross-coupled pairs of 160 um (20 fingers of 8 um) and a 16 um fixed MIM, on the schematic with the extraction's loads: the sigma fell to 0.707 of the 60 um pairs' on the same draws (3.31 against 4.24 deg, correlation 0.91), worst 10.8 deg.
   2. The same pairs drawn, and varactors of 60 units instead of 100 (six rows in the layout) with the fixed MIM at 18 um, because each code spanned some 330 MHz against the 83.5 MHz of the band. On the extraction: tuning margins of 24.7, 26.8 and 44.7 MHz (typical, slow_cold, fast_hot), 4.48 deg for the 0.2% offset case, and a sigma of 3.05 deg, mean 0.49 deg, 8.48 deg worst (sample 40), 7 of 64 over 5 deg, and 4.23 deg worst of the first 16 (sample 11).
   3. The varactors nearer their minimum capacitance, where the kit's absolute mismatch is about a quarter of that at its maximum (hand calculation from its model file): fixed MIM 18.7 um and tune voltages of 0.75, 0.40 and 0.35 V. Sigma 2.87 deg, mean 0.55 deg, 6.25 deg worst, 5 over 5 deg, but 5.84 deg worst of the first 16, 5.40 deg for the 0.2% offset and a tuning margin of 2.18 MHz at slow_cold. Not kept.

   The second attempt is the committed core. phase_error_mismatch is met on it at 4.23 deg, but 7 of 64 samples (11%) exceed 5 deg, so the 16 samples of the sign-off pass by the draw, and the sigma is 2.4 times the 1.25 deg that the limit needs. ``make contributions`` on it (schematic with the extraction's loads) puts 97.6% of the variance on the varactors (Where the phase error comes from, under Core).


Crossings
---------

``make crossings`` runs the block benches (ldo_line, ldo_loop, ldo_ripple, buffer, detector, varactor_cv, core_phase, tune) and the phase bench once at six crossings of the specification's ranges that CI does not run, from the configuration in ``crossings/``, with the crossings' operating points chosen from a tune bench run at each crossing. The figures below come from its run on commit f979269 (the extracted core, the buffers on vreg and the regulator for their load), 5 min 53 s of wall time on 6 workers. Every bench gave a value at every crossing, and every row that the benches carry was met.

.. list-table::
   :header-rows: 1

   * - crossing
     - fast_hot_low
     - slow_hot_low
     - fast_cold_low
     - slow_cold_high
     - slow_passives_low
     - fast_passives_high
   * - process, vdd, temperature, passives
     - ff, 1.62 V, 85 C
     - ss, 1.62 V, 85 C
     - ff, 1.62 V, -40 C
     - ss, 1.98 V, -40 C
     - ss, 1.62 V, -40 C, res and cap low
     - ff, 1.98 V, 85 C, res and cap high
   * - code, vtune
     - 1, 0.55 V
     - 1, 0.85 V
     - 1, 0.60 V
     - 1, 0.95 V
     - 2, 1.00 V
     - 0, 0.55 V
   * - frequency (phase)
     - 2441.4 MHz
     - 2452.9 MHz
     - 2438.5 MHz
     - 2440.3 MHz
     - 2431.4 MHz
     - 2457.5 MHz
   * - phase error (phase)
     - 0.004 deg
     - 0.004 deg
     - 0.004 deg
     - 0.006 deg
     - 0.005 deg
     - 0.005 deg
   * - swing at the mixers (phase)
     - 486 mV
     - 508 mV
     - 492 mV
     - 508 mV
     - 430 mV
     - 553 mV
   * - mixer switch overdrive (phase)
     - 0.36 V
     - 0.41 V
     - 0.30 V
     - 0.35 V
     - 0.32 V
     - 0.39 V
   * - power (phase)
     - 24.2 mW
     - 23.4 mW
     - 23.9 mW
     - 28.1 mW
     - 23.3 mW
     - 29.2 mW
   * - regulator pass current (phase)
     - 14.8 mA
     - 14.3 mA
     - 14.6 mA
     - 14.1 mA
     - 14.3 mA
     - 14.7 mA
   * - band margin (tune)
     - 35.2 MHz
     - 28.6 MHz
     - 27.3 MHz
     - 41.2 MHz
     - 39.4 MHz
     - 22.2 MHz
   * - core quadrature (core_phase)
     - 0.001 deg
     - 0.004 deg
     - 0.001 deg
     - 0.003 deg
     - 0.001 deg
     - 0.007 deg
   * - varactor transition (varactor_cv)
     - 0.81 V
     - 1.10 V
     - 0.86 V
     - 1.16 V
     - 1.16 V
     - 0.81 V
   * - regulator margin, worst of no, 10% and full load (ldo_loop)
     - 67.7 deg
     - 67.9 deg
     - 70.1 deg
     - 66.4 deg
     - 68.4 deg
     - 70.0 deg
   * - line regulation (ldo_line)
     - 67.4 dB
     - 66.8 dB
     - 69.5 dB
     - 67.0 dB
     - 67.4 dB
     - 66.9 dB
   * - pass device margin (ldo_line)
     - 0.065 V
     - 0.083 V
     - 0.114 V
     - 0.127 V
     - 0.130 V
     - 0.060 V
   * - ripple rejection (ldo_ripple)
     - 22.1 dB
     - 21.7 dB
     - 21.9 dB
     - 25.3 dB
     - 22.4 dB
     - 23.4 dB
   * - buffer swing (buffer)
     - 535 mV
     - 552 mV
     - 533 mV
     - 552 mV
     - 471 mV
     - 605 mV
   * - buffer tail margin (buffer)
     - 0.142 V
     - 0.059 V
     - 0.179 V
     - 0.084 V
     - 0.084 V
     - 0.140 V
   * - buffer pulling, vdd and vreg (buffer)
     - 0.000, 0.018 MHz/V
     - 0.000, 0.095 MHz/V
     - 0.000, 0.008 MHz/V
     - 0.000, 0.084 MHz/V
     - 0.000, 0.069 MHz/V
     - 0.000, 0.021 MHz/V
   * - detector scale (detector)
     - 144.1 deg
     - 137.7 deg
     - 131.3 deg
     - 124.7 deg
     - 129.3 deg
     - 141.5 deg
   * - detector offset (detector)
     - 0.006 deg
     - 0.007 deg
     - 0.008 deg
     - 0.007 deg
     - 0.006 deg
     - 0.007 deg
   * - detector common mode (detector)
     - 1.16 V
     - 1.16 V
     - 1.19 V
     - 1.52 V
     - 1.24 V
     - 1.44 V

Line regulation at ff, -40 C and 1.62 V
   The regulator gave 55.2 dB at the fast_cold_low crossing against 60 dB, while the CI corners give 62.2 dB or more. The limit there is the mirror's tracking of the pass device's gate, not the loop gain: a wider pass device made it worse (54.1 dB at 14000 um, 53.3 dB at 16000 um), and so did other mirror widths (45.3, 36.3 and 54.4 dB worst at 112, 56 and 400 um against 225 um), each over the nine corners with the ldo_line and ldo_loop benches. The case was listed in signoff/pending until the regulator of the gate ratio (Regulator), which gives 61.6 dB or more there, and the present one 66.8 dB or more.

Detector scale against temperature
   The ratiometric reading removes the tail current and the load resistance but not the XOR cells' switching, so the scale is 138.7 to 144.3 deg at -40 C and 177.3 to 183.5 deg at 85 C against 155.77 deg at typical (8 to 15% off). detector_gain_error is judged at typical, where the tester reads the macro; a tester at another temperature needs the scale of that temperature.
