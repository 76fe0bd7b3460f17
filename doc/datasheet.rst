quad_lo datasheet
=================

quad_lo generates quadrature LO signals from 2.400 to 2.4835 GHz for the receive mixers of a wireless microcontroller on SKY130. Two cross-coupled NMOS LC cores are fed from cascoded PMOS sources at their inductor centre taps and coupled there by a cross-coupled NMOS pair whose gates are AC coupled from the taps, so the cores' second harmonics lock in antiphase and their fundamentals in quadrature. Each core is tuned by back-to-back cap_var_lvt varactors on its own tune node and by a differential 2-bit MIM bank. An LDO supplies the cores at 1.35 V, CML buffers drive the mixers, and a production test mode gives the phase error as a DC voltage and the I/Q sequence on a CMOS pin.

Every figure below comes from the schematic netlists, with junction areas and estimated wire loads, simulated by ngspice through ``signoff``. No layout is drawn yet. The run that made each figure is named beside it; "sign-off" is ``signoff run signoff/quad_lo.toml`` as CI runs it.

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

The whole-macro benches run each corner at the code and vtune below, which put it near 2.44 GHz. They were read off the phase bench run with ``signoff sim signoff/quad_lo.toml phase --corner CORNER --at vtune=...`` and are kept in the benches' operating-point file.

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
     - 0.80 V
     - 2438.7 MHz
   * - slow_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 0
     - 1.00 V
     - 2441.1 MHz
   * - fast_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 2
     - 0.70 V
     - 2427.1 MHz

Characteristics
---------------

Figures from the sign-off run of commit ef57628 on a clean clone (schematic netlists, each corner at its operating point). Pushing at slow_cold gave no value in that run and is quoted from a run of the push bench alone after the fix (signoff sim signoff/quad_lo.toml push --corner slow_cold).

.. list-table::
   :header-rows: 1

   * - quantity
     - typical
     - slow_cold
     - fast_hot
     - limit
     - bench
   * - phase error
     - 0.001 deg
     - 0.011 deg
     - 0.001 deg
     - at most 3 deg
     - phase
   * - phase error, worst of 16 mismatch samples
     - 4.23 deg
     -
     -
     - at most 5 deg
     - phase
   * - peak differential swing at the mixer inputs
     - 493 mV
     - 541 mV
     - 373 mV
     - at least 300 mV
     - phase
   * - supply power, test mode off
     - 23.2 mW
     - 19.7 mW (first cut)
     - 26.3 mW (first cut)
     - at most 30 mW at typical
     - phase
   * - pushing, 1.62 to 1.98 V
     - 0.02 MHz/V
     - 0.24 MHz/V
     - 0.10 MHz/V
     - at most 2 MHz/V
     - push
   * - hold under the CPU ripple, against the held run
     - 22.1 MHz/V
     - 33.5 MHz/V
     - 18.8 MHz/V
     - at most 2 MHz/V (not met)
     - lo
   * - floor of the hold method (held run against a run without breakpoints)
     - 0.004 MHz/V
     - 0.005 MHz/V
     - 0.003 MHz/V
     - at most 0.2 MHz/V
     - lo
   * - largest single-cycle error under the ripple
     - 0.010 deg
     - 0.034 deg
     - 0.005 deg
     - at most 3 deg
     - lo
   * - error for a 0.2% offset of the I tank
     - 3.41 deg
     -
     -
     - at most 1.5 deg (not met)
     - phase
   * - regulator phase margin, no load
     - 64.6 deg
     - 68.3 deg
     - 63.7 deg
     - at least 55 deg
     - ldo_loop
   * - regulator line regulation, full load
     - 66.7 dB
     - 71.1 dB
     - 62.0 dB
     - at least 60 dB
     - ldo_line
   * - settling from a 100 ns supply ramp
     - 289 ns
     - 434 ns
     - 229 ns
     - at most 1000 ns
     - start
   * - reading error for a known error of about 3.4 deg
     - 0.19 deg
     -
     -
     - at most 1 deg
     - testmode
   * - detector common mode, test_en high
     - 1.26 V
     - 1.13 V
     - 1.43 V
     - 1.0 to 1.6 V
     - testmode

Tuning
------

Each code's range over the tuning span, from the tune bench (frequency averaged from 18 to 30 ns after the start, which reads up to about 20 MHz above the settled value). Adjacent codes are 4.0% apart at most at typical, 4.3% at fast_hot and 4.7% at slow_cold, against a target of 4%, and at every corner some code covers the band.

.. list-table::
   :header-rows: 1

   * - code
     - typical
     - slow_cold
     - fast_hot
   * - 0
     - 2284 to 2632 MHz
     - 2272 to 2532 MHz
     - 2292 to 2729 MHz
   * - 1
     - 2209 to 2523 MHz
     - 2190 to 2419 MHz
     - 2223 to 2624 MHz
   * - 2
     - 2139 to 2425 MHz
     - 2116 to 2321 MHz
     - 2157 to 2529 MHz
   * - 3
     - 2076 to 2337 MHz
     - 2049 to 2232 MHz
     - 2096 to 2442 MHz
   * - band margin
     - 115.9 MHz
     - 48.8 MHz
     - 140.8 MHz

The varactors' C-V step (varactor_cv bench, code 0) is centred at vtune = 1.05 V at typical, 1.21 V at slow_cold and 0.87 V at fast_hot.

.. image:: tuning.png

.. image:: varactor_cv.png

Output
------

.. image:: lo.png

CPU ripple
----------

The CPU beside the macro is modelled as a 100 mV peak-to-peak, 16 MHz square ripple with 1 ns edges on vdd, kept inside the supply range. The lo bench runs the macro three times in one deck: with the ripple, with the supply held at the ripple's mean, and held without the ripple's breakpoints. The hold figure is the peak-to-peak of the 8-cycle frequency of the first run less that of the second, per volt of ripple, so the drift that follows the start from the operating point drops out. The floor is the same figure for the second run against the third. The regulator passes the ripple to vreg with about 3 dB of gain (ldo_ripple bench), so the cores see more ripple than the supply carries.

.. image:: hold.png

Regulator
---------

The LDO is a Miller-compensated two-stage amplifier whose second stage is the PMOS pass device. Its loop is broken between the divider tap and the amplifier input in the ldo_loop bench.

.. image:: ldo_loop.png

Test mode
---------

With test_en high the limiters square the mixer-input signals, two Gilbert XOR cells with the I and Q roles exchanged compare them, and a two-section RC filter brings the result to phase_p and phase_n. The two cells' load currents sum to the tail current, so the tester reads the pins against their drop below vdd, which does not depend on the tail current or the load resistance. It averages V(phase_p), V(phase_n) and V(vdd) at the macro's vdd pin over the same whole number of LO cycles (at least 64) and computes

   reading (degrees) = 155.77 * (V(phase_p) - V(phase_n)) / (2 V(vdd) - V(phase_p) - V(phase_n))

The scale of 155.77 degrees is the design value at typical (detector bench, typical, with the tester's 1 Mohm and 10 pF on each pin). The reading is the signed error, the separation minus 90 degrees, whichever output leads. The reading settles within 100 ns of test_en rising. Before trusting a reading the tester checks that the pins' common mode lies inside 1.0 to 1.6 V. With test_en low the detector's loads pull both pins to vdd, so a common mode near vdd means that the test mode is off or broken.

The lead pin is driven by a CML flip-flop that samples limited Q on the rising edge of limited I. When I leads by 90 degrees Q is still low at that edge, so the pin is the inverse of the sampled bit: high when I leads.

Start-up and the lead pin
-------------------------

Either sequence is stable, and start-up noise decides which one occurs, so it can change at every power-up. After every start-up or supply loss the receiver must raise test_en, wait 200 ns, store lead as its I/Q swap setting and lower test_en again. The start bench runs exactly this sequence after its 100 ns supply ramp (test_en high from 700 ns to 950 ns, lead read from 900 to 940 ns).

Open items
----------

The rows not met yet, with their figures and reasons, are listed in ``signoff/pending`` and printed by every CI run.
