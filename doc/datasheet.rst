quad_lo datasheet
=================

quad_lo generates quadrature LO signals from 2.400 to 2.4835 GHz for the receive mixers of a wireless microcontroller on SKY130. Two cross-coupled NMOS LC cores are fed from cascoded PMOS sources at their inductor centre taps and coupled there by a cross-coupled NMOS pair whose gates are AC coupled from the taps, so the cores' second harmonics lock in antiphase and their fundamentals in quadrature. Each core is tuned by back-to-back cap_var_lvt varactors on its own tune node and by a differential 2-bit MIM bank. An LDO supplies the cores at 1.35 V, CML buffers drive the mixers, and a production test mode gives the phase error as a DC voltage and the I/Q sequence on a CMOS pin.

Every figure below comes from the schematic netlists, with junction areas, estimated wire loads and an estimate of 100 fF for the varactor wells on each tank node, simulated by ngspice through ``signoff``, except those of the Layout section, which come from the drawn and extracted core. The run that made each figure is named beside it; "sign-off" is ``signoff run signoff/quad_lo.toml`` as CI runs it. The curves are drawn by doc/plots.py (``make plots``) from the runs that give the characteristics table.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vref
     - input
     - 1.20 V, LDO reference
   * - iref
     - input
     - 20 uA into the pin
   * - vtune
     - input
     - 0.2 to 1.4 V
   * - band1, band0
     - input
     - CMOS at vdd; the bank code is 2 band1 + band0, and each set bit switches bank units on, which lowers the frequency
   * - test_en
     - input
     - CMOS at vdd, high for the test mode
   * - lo_i_p, lo_i_n, lo_q_p, lo_q_n
     - output
     - CML into the mixer-input model
   * - phase_p, phase_n
     - output
     - DC, valid while test_en is high
   * - lead
     - output
     - CMOS at vdd, high when I leads Q, valid while test_en is high; low when test_en is low

Operating points
----------------

The whole-macro benches run each corner at the code and vtune below, which put it near 2.44 GHz. They were moved from the phase bench's frequency at the previous vtune along the tune bench's slope, are kept in the benches' operating-point file, and the frequencies below are the phase bench's at those points (sign-off run of commit 4b04438).

.. list-table::
   :header-rows: 1

   * - corner
     - process, vdd, temperature
     - code
     - vtune
     - frequency (phase bench)
   * - typical
     - tt, 1.80 V, 27 C
     - 1
     - 0.72 V
     - 2448.9 MHz
   * - slow_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 0
     - 0.95 V
     - 2444.2 MHz
   * - fast_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 2
     - 0.60 V
     - 2450.3 MHz

Characteristics
---------------

Figures from ``signoff run signoff/quad_lo.toml`` of commit 4b04438 (schematic netlists, each corner at its operating point), except the regulator, CPU-ripple and settling rows, which come from ``signoff sim signoff/quad_lo.toml ldo_loop ldo_line ldo_ripple lo start`` at the three corners on commit 78c756e, after the regulator's Miller capacitor and the start bench changed (design notes).

.. list-table::
   :header-rows: 1

   * - quantity
     - typical
     - slow_cold
     - fast_hot
     - limit
     - bench
   * - phase error
     - 0.000 deg
     - 0.011 deg
     - 0.000 deg
     - at most 3 deg
     - phase
   * - phase error, worst of 16 mismatch samples
     - 3.96 deg
     -
     -
     - at most 5 deg
     - phase
   * - frequency at the operating point
     - 2448.9 MHz
     - 2444.2 MHz
     - 2450.3 MHz
     - 2400 to 2483.5 MHz
     - phase
   * - peak differential swing at the mixer inputs
     - 570 mV
     - 633 mV
     - 456 mV
     - at least 300 mV
     - phase
   * - supply power, test mode off
     - 26.1 mW
     - 22.5 mW
     - 29.4 mW
     - at most 30 mW at typical
     - phase
   * - pushing, 1.62 to 1.98 V
     - 0.12 MHz/V
     - 0.22 MHz/V
     - 0.22 MHz/V
     - at most 2 MHz/V
     - push
   * - hold under the CPU ripple, against the held run
     - 14.4 MHz/V
     - 42.5 MHz/V
     - 18.5 MHz/V
     - at most 2 MHz/V (not met)
     - lo
   * - floor of the hold method (held run against a run without breakpoints)
     - 0.004 MHz/V
     - 0.017 MHz/V
     - 0.005 MHz/V
     - at most 0.2 MHz/V
     - lo
   * - largest single-cycle error under the ripple
     - 0.009 deg
     - 0.051 deg
     - 0.003 deg
     - at most 3 deg
     - lo
   * - core frequency per volt of a vreg ripple, code 0
     - 29.0 MHz/V
     - 31.5 MHz/V
     - 91.2 MHz/V
     - at most 1.5 MHz/V (not met)
     - core
   * - error for a 0.2% offset of the I tank
     - 3.61 deg
     -
     -
     - at most 1.5 deg (not met)
     - phase
   * - regulator phase margin, no load
     - 68.1 deg
     - 71.3 deg
     - 67.5 deg
     - at least 55 deg
     - ldo_loop
   * - regulator line regulation, full load
     - 67.8 dB
     - 64.9 dB
     - 62.2 dB
     - at least 60 dB
     - ldo_line
   * - regulator rejection of the CPU ripple, full load
     - -2.8 dB
     - -2.5 dB
     - -2.9 dB
     - at least 20 dB (not met)
     - ldo_ripple
   * - settling from a 100 ns supply ramp
     - 305 ns
     - 524 ns
     - 200 ns
     - at most 1000 ns
     - start
   * - reading error for a known error of about 3.6 deg
     - 0.19 deg
     -
     -
     - at most 1 deg
     - testmode
   * - reading error, worst of 16 mismatch samples
     - 1.55 deg
     -
     -
     - at most 1 deg (not met)
     - testmode
   * - detector common mode, test_en high
     - 1.26 V
     - 1.13 V
     - 1.43 V
     - 1.0 to 1.6 V
     - testmode

Tuning
------

Each code's range over the tuning span, from the tune bench (frequency averaged from 18 to 30 ns after the start, which reads up to about 20 MHz above the settled value). Adjacent codes are 4.2% apart at most at typical, 3.9% at fast_hot and 4.6% at slow_cold, against a target of 4%, and at every corner some code covers the band (sign-off run of commit 4b04438).

.. list-table::
   :header-rows: 1

   * - code
     - typical
     - slow_cold
     - fast_hot
   * - 0
     - 2285 to 2623 MHz
     - 2271 to 2533 MHz
     - 2289 to 2713 MHz
   * - 1
     - 2210 to 2517 MHz
     - 2191 to 2422 MHz
     - 2222 to 2611 MHz
   * - 2
     - 2142 to 2421 MHz
     - 2119 to 2324 MHz
     - 2159 to 2517 MHz
   * - 3
     - 2079 to 2334 MHz
     - 2053 to 2235 MHz
     - 2101 to 2433 MHz
   * - band margin
     - 114.9 MHz
     - 49.8 MHz
     - 127.0 MHz

The varactors' C-V step (varactor_cv bench, code 0) is centred at vtune = 1.06 V at typical, 1.22 V at slow_cold and 0.88 V at fast_hot.

.. image:: tuning.png

.. image:: varactor_cv.png

Output
------

.. image:: lo.png

CPU ripple
----------

The CPU beside the macro is modelled as a 100 mV peak-to-peak, 16 MHz square ripple with 1 ns edges on vdd, kept inside the supply range. The lo bench runs the macro three times in one deck: with the ripple, with the supply held at the ripple's mean, and held without the ripple's breakpoints. The hold figure is the peak-to-peak of the 8-cycle frequency of the first run less that of the second, per volt of ripple, so the drift that follows the start from the operating point drops out. The floor is the same figure for the second run against the third. The regulator passes the ripple to vreg with 2.5 to 2.9 dB of gain (ldo_ripple bench), so the cores see more ripple than the supply carries.

.. image:: hold.png

Regulator
---------

The LDO is a Miller-compensated two-stage amplifier whose second stage is the PMOS pass device. Its loop is broken between the divider tap and the amplifier input in the ldo_loop bench.

.. image:: ldo_loop.png

Test mode
---------

With test_en high the limiters square the mixer-input signals, two Gilbert XOR cells with the I and Q roles exchanged compare them, and a two-section RC filter brings the result to phase_p and phase_n. The two cells' load currents sum to the tail current, so the tester reads the pins against their drop below vdd, which does not depend on the tail current or the load resistance. It averages V(phase_p), V(phase_n) and V(vdd) at the macro's vdd pin over the same whole number of LO cycles (at least 64) and computes

   reading (degrees) = 155.77 * (V(phase_p) - V(phase_n)) / (2 V(vdd) - V(phase_p) - V(phase_n))

The scale of 155.77 degrees is the design value at typical (detector bench, typical, with the tester's 1 Mohm and 10 pF on each pin). It is 139 to 144 degrees at -40 C and 177 to 184 degrees at 85 C (detector bench at the crossings, design notes), so a tester at another temperature needs the scale of that temperature. The reading is the signed error, the separation minus 90 degrees, whichever output leads. The reading settles within 100 ns of test_en rising. Before trusting a reading the tester checks that the pins' common mode lies inside 1.0 to 1.6 V. With test_en low the detector's loads pull both pins to vdd, so a common mode near vdd means that the test mode is off or broken.

The lead pin is driven by a CML flip-flop that samples limited Q on the rising edge of limited I. When I leads by 90 degrees Q is still low at that edge, so the pin is the inverse of the sampled bit: high when I leads.

Start-up and the lead pin
-------------------------

Either sequence is stable, and start-up noise decides which one occurs, so it can change at every power-up. After every start-up or supply loss the receiver must raise test_en, wait 200 ns, store lead as its I/Q swap setting and lower test_en again. The start bench runs exactly this sequence after its 100 ns supply ramp (test_en high from 700 ns to 950 ns, lead read from 900 to 940 ns).

Layout
------

.. image:: layout.png
   :width: 400

The core is 204 by 204 um (41616 um2), drawn by layout/qvco_core.tcl from the PDK's device generators (``make gds``; picture by ``make layout-plot``). The I core on the left and the Q core on the right are one cell placed twice, the second mirrored. Each core has its two tank spines on metal3 at the outer edge, the cross-coupled pair (dummy, a, b, b, a, dummy) at the bottom, the fixed and bank MIMs in a column beside the spines with the bank switches and bias resistors to their right, and 10 rows of varactors (20 fingers of 5 by 0.25 um a row, i_p and i_n rows alternating) at the top. The current sources of both cores form one cross-quad in the centre column, each with its cascode beside it, and the coupling pair, its capacitors and gate resistors sit below them on the axis. The bank control (inverters, filter resistors and MOS capacitors) runs along the bottom. The tank nodes and centre taps reach the outer edges on metal5, where the inductors connect; vreg, vbp, vbpc and vbc leave at the top edge, vtune on metal4 at the top, band0, band1 and vss at the bottom.

The figures below come from ``signoff run signoff/qvco_core.toml`` on commit 93ba195 (LVS against build/netlist/qvco_core_drawn.spice, the core's schematic with its varactors unit by unit and without the wire and well estimates).

.. list-table::
   :header-rows: 1

   * - item
     - figure
     - status
   * - LVS
     - 450 devices and 14 ports match
     - met
   * - DRC, kit KLayout deck
     - no violation
     - met
   * - DRC, Magic's full rules
     - 440 licon.16 marks, all on varactor channels, which the kit's Magic rules count as taps; no other mark
     - open ('tool:' row)
   * - extracted wiring
     - 3840 fF in all
     -
   * - core_alone_quadrature (cores and inductors alone, extracted)
     - 0.14 to 0.38 deg, worst at fast_hot
     - met (at most 3 deg)
   * - core_alone frequency at the schematic's operating points
     - 2290 MHz at every corner
     - printed

The drawn core carries more capacitance than the schematic's estimates, so it runs about 150 MHz below the schematic at the same code and vtune, and a fixed MIM of 18 um a side instead of 20.6 um recentres it. On the extracted core the mismatch run misses phase_error_mismatch (7.78 deg against 5), so the characteristics above stay on the schematic until the coupling is restored (design notes).

Open items
----------

The rows not met yet, with their figures and reasons, are listed in ``signoff/pending`` and printed by every CI run.
