quad_lo datasheet
=================

quad_lo generates quadrature LO signals from 2.400 to 2.4835 GHz for the receive mixers of a wireless microcontroller on SKY130. Two cross-coupled NMOS LC cores are fed from cascoded PMOS sources at their inductor centre taps and coupled there by a cross-coupled NMOS pair whose gates are AC coupled from the taps, so the cores' second harmonics lock in antiphase and their fundamentals in quadrature. Each core is tuned by two cap_var_hvt varactors on its own tune node, each in series with a MIM from its tank node, and by a differential 2-bit MIM bank. An LDO supplies the cores and the CML buffers at 1.35 V, the buffers drive the mixers through an AC-coupled interface, and a production test mode gives the phase error as a DC voltage and the I/Q sequence on a CMOS pin.

Operation
---------

The macro runs from vdd once vref and iref are present. The current into iref must be flowing before vdd starts to rise, and vref may rise with vdd. If iref rises with the supply instead, the start at slow_cold takes longer than 1000 ns and a lead read at 900 ns finds no LO. The LDO brings vreg up with the supply, the cores start from their own noise and settle in quadrature within 1000 ns of a 100 ns supply ramp, and the buffers follow the tanks. vreg and the bias settle more slowly: at 1 us vreg is still up to 52 mV below its final 1.35 V (slow_cold) and is within 3 mV of it from 1.5 to 2 us, and the LO frequency moves by up to 8.9 MHz after the start_up time as vtune and the varactors' series nodes settle (``make start-settle`` on the schematic with the former extraction's loads; design notes, Start-up with the degenerated varactors), which the PLL tracks. A change of band code takes longer than start-up to settle (signoff/pending). The PLL that owns vtune selects the bank code for the corner and then closes its loop on vtune. Setting a band bit switches its bank units onto the tanks, which lowers the frequency, and vtune between 0.2 and 1.4 V covers 6.0 to 8.6% of frequency in each code (Tuning, below). Which output leads is decided by noise at every start-up, so the receiver reads it once on the lead pin through the test mode (Start-up and the lead pin) and swaps I and Q in its own path when needed. The test mode is for production test and for that read-out. It is off in normal reception.

Every figure comes from ngspice through ``signoff``. The core (both cores with their varactors, bank, sources and coupling pair) is always Magic's extraction of the drawn core, and the regulator, bias, buffers, limiters and detector are their schematic netlists with junction areas and estimated wire loads. The source column says which figures come from the Python model (quad_lo.model) instead. Unless a figure names another run, it comes from ``signoff run signoff/quad_lo.toml`` on commit b248d30, as CI runs it. The model's curves come from ``make records`` on commit fb4f7fe, with the former varactors, and were not drawn again for the present core; doc/plots.py (``make plots``) draws them.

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
     - 20 uA into the pin, flowing before vdd rises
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
     - CML from vreg, common mode about 1.1 V, AC coupled into the mixer (Mixer interface)
   * - phase_p, phase_n
     - output
     - DC, valid while test_en is high
   * - lead
     - output
     - CMOS at vdd, high when I leads Q, valid while test_en is high; low when test_en is low

Operating points
----------------

The whole-macro benches run each corner at the code and vtune below, which put it near 2.44 GHz. They were moved from the phase bench's frequency at the previous vtune along the tune bench's slope, are kept in the benches' operating-point file, and the frequencies below are the phase bench's at those points.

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
     - 0.70 V
     - 2438.6 MHz
   * - slow_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 0
     - 0.86 V
     - 2437.3 MHz
   * - fast_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 2
     - 0.60 V
     - 2437.9 MHz

Characteristics
---------------

The figures below are from the transistors, each corner at its operating point, or from the model where the source column says so, in ``signoff run signoff/quad_lo.toml`` on commit b248d30. The regulator's rows, the start bench's and the lo bench's come from signoff sim of those benches at the three corners on commit f6a5c2c, which changed the nulling resistor, and the model's from signoff sim of the model bench on commit 033685a. The model's figures, and how it reaches them, are in the next section.

.. list-table::
   :header-rows: 1

   * - quantity
     - typical
     - slow_cold
     - fast_hot
     - limit
     - bench
     - source
   * - phase error
     - 0.016 deg
     - 0.028 deg
     - 0.016 deg
     - at most 3 deg
     - phase
     - transistors
   * - phase error, worst of 16 mismatch samples
     - 1.89 deg
     -
     -
     - at most 5 deg
     - phase
     - transistors
   * - phase error, three sigma of 16 mismatch samples about their mean (upper, lower)
     -
     - 3.67, -4.16 deg
     -
     - at most 5 deg (the project's own row)
     - phase
     - transistors
   * - frequency at the operating point
     - 2438.6 MHz
     - 2437.3 MHz
     - 2437.9 MHz
     - 2400 to 2483.5 MHz
     - phase
     - transistors
   * - peak differential swing at the mixer inputs
     - 505 mV
     - 561 mV
     - 417 mV
     - at least 300 mV
     - phase
     - transistors
   * - mixer switches' overdrive at the LO peak, weakest line
     - 0.36 V
     - 0.38 V
     - 0.33 V
     - at least 0.25 V (the project's own row)
     - phase
     - transistors
   * - supply power, test mode off
     - 26.3 mW
     - 22.8 mW
     - 29.9 mW
     - at most 30 mW at typical
     - phase
     - transistors
   * - regulator's pass current (cores, buffers, divider and bleed)
     - 14.5 mA
     - 14.0 mA
     - 15.0 mA
     -
     - phase
     - transistors
   * - pushing, 1.62 to 1.98 V
     - 0.0012 MHz/V
     - 0.0033 MHz/V
     - 0.0007 MHz/V
     - at most 2 MHz/V
     - push
     - transistors
   * - hold under the CPU ripple, against the held run, over one ripple period 29 ns after the ripple starts
     - 0.21 MHz/V
     - 0.89 MHz/V
     - 0.10 MHz/V
     - at most 2 MHz/V
     - lo
     - transistors
   * - floor of the hold method (held run against a run without breakpoints)
     - 0.006 MHz/V
     - 0.003 MHz/V
     - 0.004 MHz/V
     - at most 0.2 MHz/V
     - lo
     - transistors
   * - largest single-cycle error under the ripple
     - 0.032 deg
     - 0.043 deg
     - 0.033 deg
     - at most 3 deg
     - lo
     - transistors
   * - core frequency per volt of a vreg ripple, code 0
     - 7.0 MHz/V
     - 21.7 MHz/V
     - 3.5 MHz/V
     - at most 1.5 MHz/V (not met)
     - core
     - transistors
   * - error for a 0.2% offset of the I tank
     - 4.17 deg
     -
     -
     - at most 1.5 deg (not met)
     - phase
     - transistors
   * - centre taps' antiphase decay 10 to 20 ns after a kick
     - 0.015
     - 0.017
     - 0.009
     - at most 0.1
     - tap_kick
     - transistors
   * - phase-noise estimate at 1 MHz offset (Leeson from .noise)
     - -120.7 dBc/Hz
     - -121.1 dBc/Hz
     - -119.8 dBc/Hz
     - at most -110 dBc/Hz (stretch)
     - model
     - model
   * - model frequency against the transistors' settled frequency
     - 0.094%
     - 0.244%
     - 0.006%
     - at most 1%
     - model
     - model
   * - regulator phase margin, worst of no load, a tenth and full load
     - 66.6 deg
     - 72.4 deg
     - 63.1 deg
     - at least 55 deg
     - ldo_loop
     - transistors
   * - regulator phase margin, worst over 1.62 and 1.98 V, -40 and 85 C and six loads from none to full
     - 65.6 deg
     - 60.9 deg
     - 63.1 deg
     - at least 55 deg (the project's own row)
     - ldo_loop
     - transistors
   * - regulator line regulation, full load
     - 67.9 dB
     - 67.6 dB
     - 66.7 dB
     - at least 60 dB
     - ldo_line
     - transistors
   * - regulator rejection of the CPU ripple, full load
     - 23.0 dB
     - 22.4 dB
     - 25.3 dB
     - at least 20 dB
     - ldo_ripple
     - transistors
   * - regulator dropout margin, the pass device's vds beyond its vdsat at 1.62 V and full load
     - 0.093 V
     - 0.131 V
     - 0.059 V
     - at least 0 V
     - ldo_line
     - transistors
   * - settling from a 100 ns supply ramp
     - 332 ns
     - 680 ns
     - 235 ns
     - at most 1000 ns
     - start
     - transistors
   * - vreg's peak in the start-up run
     - 1.34 V
     - 1.29 V
     - 1.39 V
     -
     - start
     - transistors
   * - reading error for a known error of about 4.5 deg
     - 0.19 deg
     -
     -
     - at most 1 deg
     - testmode
     - transistors
   * - reading error, worst of 16 mismatch samples
     - 0.68 deg
     -
     -
     - at most 1 deg
     - testmode
     - transistors
   * - detector common mode, test_en high
     - 1.27 V
     - 1.14 V
     - 1.44 V
     - 1.0 to 1.6 V
     - testmode
     - transistors
   * - vref at the macro against its source
     - 0.020 mV
     - 0.001 mV
     - 0.019 mV
     - at most 1 mV (the project's own row)
     - phase
     - transistors
   * - series nodes' distance from their tank nodes at the phase bench's window (60 ns)
     - 6.9 mV
     - 8.9 mV
     - 4.6 mV
     - at most 4 mV (the project's own row, not met)
     - phase
     - transistors
   * - vtune's deviation after the fixture's 30 ns hold
     - 25.8 mV
     - 27.7 mV
     - 21.4 mV
     -
     - phase
     - transistors
   * - centre taps' impedance at 2f, small signal
     - 12.5 ohm
     - 12.6 ohm
     - 12.5 ohm
     - about 28 ohm for coupling_offset (stretch)
     - tap_impedance
     - transistors

Over 64 mismatch samples at typical the signed error has a sigma of 1.07 deg and a mean of -0.10 deg, and the worst sample reaches 2.69 deg; 32 samples give a sigma of 1.37 deg at slow_cold and 1.11 deg at fast_hot, and no sample loses lock (``make mismatch`` on commit 307afce). With the former varactors on the tank nodes the sigma was 3.05 deg and 11% of parts would have missed the 5 deg limit. Systematic error plus 3.6 sigma is now 3.96 deg at typical. The varactors still carry 79.4% of the variance (``make contributions`` on commit 307afce, design notes).

Model against the transistors
-----------------------------

The Python model (quad_lo.model) predicts the oscillation frequency, the phase error that a tank offset gives, pushing and the phase noise from simulations of the macro's own cells at the same corner. The model bench runs it at every corner in sign-off and compares its frequency with the settled frequency of a free-running transistor run of the whole macro at that corner's code and vtune. That run feeds vtune through 100 ohm instead of the loop-filter model's 10 kohm. No DC flows into the pin once the varactors have settled, so the steady state is the same, and the pin settles within the run. The run ends at 160 ns, and its frequency is read over the last 48 cycles and corrected for the trapezoidal rule's lag at the 4 ps step, which reads an ideal 2.44 GHz tank 313 ppm low. The model_reference_settled row holds the change from the 48 cycles before to at most 0.05%, so the reference is the oscillator's steady frequency and not a point of its start. The figures of this section come from signoff sim signoff/quad_lo.toml model at the three corners on commit 033685a.

The tank is the inductor model, whose series resistance, inductance and winding capacitance the model reads from an AC run of the inductor alone, beside the capacitance that the core shows while it runs. That capacitance comes from runs of the whole macro with both tanks driven by sines at the small-signal resonance, Q a quarter period behind I. Until 50 ns each series node is tied to its tank node through 1 kohm and each tune node to vtune through 500 ohm, which settles the varactors' bias several times faster than the core's own resistors do and carries no DC once it has settled. The ties are switched out at a peak of each drive, and the 10 cycles after that are read, with every series and tune node within 0.55 to 0.98 mV of its settled level. The fundamental of each drive's current, less the inductor's, is the core's admittance at that amplitude, and its susceptance is divided by the frequency at which the 4 ps step makes the reactances act. The amplitude at which the core's conductance cancels the inductor's loss is the running amplitude, and the core's capacitance there sets the frequency through w^2 = 1/(L C) - (R/L)^2. The small-signal capacitance at the operating point is 1.9 to 4.4% lower than the running one and would put the frequency 1.0 to 2.3% high.

The coupling is read from two more driven runs with Q at 88 and 92 degrees behind I. The difference of the two tanks' susceptances per radian, S, is what the coupling can set against a tank offset, so an offset dC gives a phase error of w dC / S. Pushing is the change of the small-signal capacitance between vdd = 1.62 and 1.98 V, with code and vtune held.

The phase noise is an estimate. ngspice has no periodic noise analysis, so the model shorts both tanks at the operating point, takes the I tank's short-circuit noise current from .noise at the running frequency, and uses Leeson's formula, L = (2 F k T / Ps)(1 + (f0 / (2 Q df))^2), with Ps = A^2 g / 2 the power lost in the inductor, Q = w C / g, and F that noise against 4 k T g. The noise is taken with the pairs balanced, so the cores' switching, which lowers their noise, is left out, and so are flicker upconversion and the 3 dB that two coupled cores can give. The varactors' four bias resistors are in the .noise run and give 0.18 to 0.34% of the tank's noise current density at the running frequency. Low-frequency noise that moves the series nodes' level, and with it the varactors, is not in Leeson's formula: by hand from a scratch .noise run at 1 MHz on the schematic, each bias resistor alone would give about -122 dBc/Hz, and the bias cell's noise moving every tank's level about -104 dBc/Hz, which was not checked further. The bench fails if a kit resistor is silent in .noise or the inductor's series resistance gives other than 4 k T Re(Y) within 10% (it gives 0.9996 at every corner).

.. list-table::
   :header-rows: 1

   * - quantity
     - typical
     - slow_cold
     - fast_hot
   * - frequency, model
     - 2429.3 MHz
     - 2430.6 MHz
     - 2430.0 MHz
   * - frequency, transistors (model bench's own run, settled)
     - 2427.0 MHz
     - 2424.7 MHz
     - 2429.8 MHz
   * - frequency error (model_frequency, at most 1%)
     - 0.094%
     - 0.244%
     - 0.006%
   * - transistors' frequency change over the last 96 cycles (model_reference_settled, at most 0.05%)
     - 0.022%
     - 0.020%
     - 0.014%
   * - small-signal resonance at the operating point
     - 2465.0 MHz
     - 2485.4 MHz
     - 2453.6 MHz
   * - core capacitance, running and small-signal (differential)
     - 1.387, 1.346 pF
     - 1.385, 1.324 pF
     - 1.386, 1.359 pF
   * - running amplitude, model and transistors (peak, differential)
     - 0.920, 0.901 V
     - 0.865, 0.822 V
     - 0.879, 0.870 V
   * - inductor: L, series R, winding C, Q at f0
     - 3.00 nH, 4.6 ohm, 30.3 fF, 10.0
     - same
     - same
   * - coupling slope S, injection ratio S / 2g
     - 0.59 mS/rad, 0.14
     - 0.65 mS/rad, 0.15
     - 0.43 mS/rad, 0.10
   * - phase error for a 0.2% tank offset, model
     - 4.21 deg
     - 3.79 deg
     - 5.81 deg
   * - phase error for a 0.2% tank offset, phase bench
     - 4.17 deg
     -
     -
   * - pushing, model and push bench
     - 0.0012, 0.0012 MHz/V
     - 0.0021, 0.0033 MHz/V
     - 0.0009, 0.0007 MHz/V
   * - vreg per volt of vdd at the operating point (model)
     - 0.33 mV/V
     - 0.34 mV/V
     - 0.37 mV/V
   * - noise factor F, power lost in the tank
     - 6.4, 920 uW
     - 6.6, 812 uW
     - 5.9, 840 uW
   * - phase-noise estimate at 1 MHz (phase_noise, stretch, at most -110)
     - -120.7 dBc/Hz
     - -121.1 dBc/Hz
     - -119.8 dBc/Hz

The amplitudes differ by 1 to 5% because the transistor figure is half the peak-to-peak of the tank voltage, harmonics included, and the model's is the fundamental. The model's phase error for the offset is 1% above the phase bench's at typical. The push bench's figures come from the sign-off run of commit b248d30. With the cores and the buffers on vreg the supply reaches the tanks only through the regulator, which moves vreg by a third of a millivolt per volt, so both pushing figures lie three orders of magnitude under the limit. There the model's small-signal sensitivity and the push bench's runs differ by factors of 0.3 to 10: the swing's change with vreg, which moves the varactors' large-signal capacitance, is not in a small-signal sensitivity, and vreg's line step in the oscillating macro is not the one at the operating point. The model's records of the former core (commit fb4f7fe) showed the offset error growing with the offset at 2.3 deg per 0.1% at typical, 2.0 at slow_cold and 3.1 at fast_hot, and the present core's single offset at each corner keeps that order, so the coupling is weakest at fast_hot, where the swing is smallest.

.. image:: offset.png

.. image:: phase_noise.png

.. image:: pushing.png

Tuning
------

Each code's range over the tuning span, from the tune bench on the extracted core (frequency averaged from 18 to 30 ns after the start, which reads up to about 20 MHz above the settled value). Adjacent codes are 3.7% apart at most at typical, 3.4% at fast_hot and 4.2% at slow_cold, against a target of 4%, and at every corner some code covers the band.

.. list-table::
   :header-rows: 1

   * - code
     - typical
     - slow_cold
     - fast_hot
   * - 0
     - 2426 to 2619 MHz
     - 2355 to 2566 MHz
     - 2506 to 2684 MHz
   * - 1
     - 2346 to 2525 MHz
     - 2268 to 2462 MHz
     - 2430 to 2596 MHz
   * - 2
     - 2270 to 2435 MHz
     - 2187 to 2365 MHz
     - 2358 to 2511 MHz
   * - 3
     - 2202 to 2355 MHz
     - 2116 to 2278 MHz
     - 2293 to 2435 MHz
   * - band margin
     - 41.1 MHz
     - 45.3 MHz
     - 27.3 MHz

The varactors' C-V step (varactor_cv bench, code 0) is centred at vtune = 0.87 V at typical, 1.01 V at slow_cold and 0.72 V at fast_hot. The tune bench's slope at vtune = 0.8 V (runs at 0.75 and 0.85 V) is:

.. list-table::
   :header-rows: 1

   * - code
     - typical
     - slow_cold
     - fast_hot
   * - 0
     - -342 MHz/V
     - -313 MHz/V
     - -271 MHz/V
   * - 1
     - -316 MHz/V
     - -301 MHz/V
     - -250 MHz/V
   * - 2
     - -300 MHz/V
     - -279 MHz/V
     - -227 MHz/V
   * - 3
     - -274 MHz/V
     - -263 MHz/V
     - -210 MHz/V

The vtune pin sees the varactors' full capacitance below about 10 MHz, where the series MIMs hold their nodes, so the loop filter must be designed with it. The vtune_cap bench takes it from an AC run at the pin at 100 kHz with the bench's 10 kohm and 10 pF loop-filter model taken out (the corner's own code):

.. list-table::
   :header-rows: 1

   * - vtune
     - typical
     - slow_cold
     - fast_hot
   * - 0.2 V
     - 5.5 pF
     - 5.1 pF
     - 5.9 pF
   * - 0.5 V
     - 5.8 pF
     - 5.2 pF
     - 6.7 pF
   * - 0.8 V
     - 8.1 pF
     - 6.0 pF
     - 13.3 pF
   * - 1.1 V
     - 17.1 pF
     - 12.3 pF
     - 20.5 pF
   * - 1.4 V
     - 20.2 pF
     - 17.8 pF
     - 22.2 pF

After the benches' fixture releases vtune at 30 ns, the pin moves by up to 21 to 28 mV as the loop-filter model's 10 kohm charges this capacitance (phase bench).

The curves are the model's, at five tune voltages for every code (``make records``), and the points are the tune bench's. The curves and the points were drawn for the former core (commit fb4f7fe), whose model lay within 0.81% of its tune bench at the 24 ends of the span, and are not yet drawn again for the degenerated varactors (signoff/pending).

.. image:: tuning.png

.. image:: varactor_cv.png

Output
------

.. image:: lo.png

Mixer interface
---------------

Each buffer's loads (200 ohm a side) sit on vreg, so the LO's common mode is vreg less half the tail current times the load, about 1.1 V, and its high level is about 1.35 V. The receiver must not bias its switches from that common mode. Each LO line drives the switch gates through about 1 pF, and the gates are biased through 10 kohm from a replica of the switch whose source sits at the switches' source and drain level, so the gates rest near the switches' own threshold. The mixer-input model (tb/mixer_load.spice) is this interface as every bench sees it:

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - switches on each LO line
     - two nfet_01v8, W = 16 um, L = 0.15 um, nf = 4, sources and drains at 0.6 V through 50 ohm
   * - coupling capacitor on each line
     - 1 pF
   * - gate bias
     - nfet_01v8 replica, W = 1 um, L = 0.15 um, diode connected at 25 uA, source at 0.6 V, decoupled by 10 pF
   * - bias resistor to each gate line
     - 10 kohm
   * - wire on each line
     - 30 fF

The mixer_switch_overdrive row holds the switches' overdrive at the LO peak, v(gate) - v(source) - vth of the weakest of the four lines, to at least 0.25 V at every corner. With the former DC-coupled model the switches never turned on at slow_cold: -0.16 V, the figure of the planted fault mixer_lo_dc_coupled at slow_cold in signoff run signoff/quad_lo.toml on commit b248d30. The coupling capacitor's bottom plate is not in the model, because the kit's MIM model has none.

CPU ripple
----------

The CPU beside the macro is modelled as a 100 mV peak-to-peak, 16 MHz square ripple with 1 ns edges on vdd, kept inside the supply range. The lo bench runs the macro three times in one deck: with the ripple, with the supply held at the ripple's mean, and held without the ripple's breakpoints. The hold figure is the peak-to-peak of the 8-cycle frequency of the first run less that of the second, per volt of ripple, so the drift that follows the start from the operating point drops out. The floor is the same figure for the second run against the third. The regulator rejects the ripple by 22.4 to 25.3 dB (ldo_ripple bench), and the cores and both buffers' loads sit on vreg, with the mixer's switch gates biased on the receiver's side of the coupling capacitors (Mixer interface), so the ripple reaches the tanks and the LO only through the regulator. The curve below is the 8-cycle frequency of the lo bench's ripple run less that of its held run, and its peak-to-peak per volt of ripple is lo_hold: 0.21, 0.89 and 0.10 MHz/V at typical, slow_cold and fast_hot against 2 (signoff sim signoff/quad_lo.toml lo at the three corners on commit f6a5c2c). These figures are taken over one ripple period, 29 ns after the ripple starts. Longer records read more while the slow nodes respond to the ripple's onset. With the buffers' loads on vdd and the mixer DC coupled, as they were before, the same bench gave 3.36, 10.13 and 0.43 MHz/V, because the ripple moved the mixer inputs' common mode and with it the buffers' delay into the mixer switches (design notes). The cores alone still move by 3.5 to 21.7 MHz per volt of ripple on vreg (core bench, code 0), against the 1.5 MHz/V that the budget gives them; the regulator's rejection keeps the whole macro inside lo_hold, and the cores' own share stays open in signoff/pending.

.. image:: hold.png

Regulator
---------

The LDO is a Miller-compensated two-stage amplifier whose second stage is the PMOS pass device (pfet_01v8_lvt, 46000 by 2 um). It feeds the cores and both buffers: the pass device carries 14.0, 14.5 and 15.0 mA on the phase bench at slow_cold, typical and fast_hot, its own divider and 1 mA bleed included, and the regulator benches load vreg with those currents plus 0.2 mA. The ldo_loop bench takes the return ratio at the divider tap by Middlebrook's double injection, with vreg loaded by a current sink from no load to full load. The Miller capacitor is 157 pF with a nulling resistor of 0.85 kohm, against 2.0 nF of decoupling on vreg, and the first crossover lies at 0.41 to 1.05 MHz. With slow transistors at the top of the supply and cold, the return ratio at full load lies near unity from about 1 to 3 MHz and crosses it three times. The margin is judged at every crossing, and its worst over both supply ends, both temperature ends and every load is 60.9 deg, at slow_cold with 1.98 V and -40 C at full load (ldo_phase_margin_ranges). A larger nulling resistor lifts that shelf and loses the margin. Above the crossover the pass device's own gate capacitance holds its gate-source voltage through each supply edge, so the CPU ripple's rejection comes from that capacitance against the drain overlap and from the decoupling, not from the loop. The bleed keeps the margin at no load, and a tail that grows with the error slews the gate at start-up. The decoupling (nfet_01v8 MOS capacitor, 26000 by 10 um) covers 0.26 mm2, the Miller MIM (280 by 280 um, 0.078 mm2) can sit above it, and the pass device's gates cover 0.092 mm2. The regulator benches meet every regulator row at the six crossings too, with 66.4 deg at their own supply and temperature, 62.8 deg over both supply ends and both temperature ends, 21.2 dB, 66.8 dB and 0.060 V of dropout margin at the worst (signoff sim of crossings/quad_lo_crossings.toml on commit f6a5c2c). The regulator's figures in this section and in the Characteristics table come from signoff sim of ldo_loop, ldo_line and ldo_ripple at the three corners on commit f6a5c2c, and the curve below from the same run.

.. image:: ldo_loop.png

Start-up and the lead pin
-------------------------

Either sequence is stable, and start-up noise decides which one occurs, so it can change at every power-up. After every start-up or supply loss the receiver must raise test_en, wait 200 ns, store lead as its I/Q swap setting and lower test_en again. The start bench runs exactly this sequence after its 100 ns supply ramp (test_en high from 700 ns to 950 ns, lead read from 900 to 940 ns), with iref flowing from before the ramp and vref rising with vdd.

Test mode
---------

With test_en high the limiters square the mixer-input signals, two Gilbert XOR cells with the I and Q roles exchanged compare them (each cell drives its lower pair through a level shift and its upper quad through a stage of the same delay), and a two-section RC filter brings the result to phase_p and phase_n. The two cells' load currents sum to the tail current, so the tester reads the pins against their drop below vdd, which does not depend on the tail current or the load resistance. It averages V(phase_p), V(phase_n) and V(vdd) at the macro's vdd pin over the same whole number of LO cycles (at least 64) and computes

   reading (degrees) = 131.63 * (V(phase_p) - V(phase_n)) / (2 V(vdd) - V(phase_p) - V(phase_n))

The scale of 131.63 degrees is the design value at typical. The detector bench, with the LO at the buffers' levels on vreg and the tester's 1 Mohm and 10 pF on each pin, gives 131.87 degrees at typical (0.18% from the design value), and a gain 10.1% away from it at slow_cold and 11.0% at fast_hot, so a tester at another temperature needs the scale of that temperature. The reading is the signed error, the separation minus 90 degrees, whichever output leads. The tester takes the reading, checks that the pins' common mode lies inside 1.0 to 1.6 V and reads lead together, 200 ns after test_en rises. The test-mode bias is still settling 100 ns after test_en rises, and on a part with mismatch the detector's offset moves with that bias and the ratio does not remove it, so a reading taken then can be off by more than 1 degree; the common mode at fast_hot also still lies above 1.6 V at 100 ns. These times come from whole-macro runs outside the project's benches: the testmode bench raises test_en from the operating point, and the start bench, which raises it after power-up, reads lead alone (signoff/pending). With test_en low the detector's loads pull both pins to vdd, so a common mode near vdd means that the test mode is off or broken.

The lead pin is driven by a CML flip-flop that samples limited Q on the rising edge of limited I. When I leads by 90 degrees Q is still low at that edge, so the pin is the inverse of the sampled bit: high when I leads.

Layout
------

.. image:: layout.png
   :width: 400

The core is 204 by 244 um (49776 um2), drawn by layout/qvco_core.tcl from the PDK's device generators (``make gds``; picture by ``make layout-plot``). The I core on the left and the Q core on the right are one cell placed twice, the second mirrored. Each core has its two tank spines on metal3 at the outer edge, the cross-coupled pair (dummy, a, b, b, a, dummy, 20 fingers of 8 um a device) at the bottom, the fixed and bank MIMs in a column beside the spines with the bank switches and bias resistors to their right, the two series MIMs (28 um) above the bank with the series nodes' bias resistors between them and the spines, and four varactor blocks at the top (30 fingers by two rows of 5 by 1 um cap_var_hvt in one well a block, i_p and i_n blocks alternating), whose wells reach the series MIMs' bottom plates on two metal3 trunks. The current sources of both cores form one cross-quad in the centre column, each with its cascode beside it, and the coupling pair, its capacitors and gate resistors sit below them on the axis. The bank control (inverters, filter resistors and MOS capacitors) runs along the bottom. The tank nodes and centre taps reach the outer edges on metal5, where the inductors connect; vreg, vbp, vbpc and vbc leave at the top edge, vtune on metal4 at the top, band0, band1 and vss at the bottom.

The figures below come from ``signoff run signoff/qvco_core.toml`` on the working tree that became commit 307afce, whose core is the one described here (LVS against build/netlist/qvco_core_drawn.spice, the core's schematic with its varactors unit by unit and without the extraction's loads, which the schematic carries for runs that need its device names).

.. list-table::
   :header-rows: 1

   * - item
     - figure
     - status
   * - LVS
     - 538 devices and 14 ports match
     - met
   * - DRC, kit KLayout deck
     - no violation
     - met
   * - DRC, Magic's full rules
     - no mark (the former cap_var_lvt arrays gave 280 licon.16 marks on their channels)
     - met
   * - extracted wiring
     - 4349 fF in all
     -
   * - core_alone_quadrature (cores and inductors alone, extracted)
     - 0.11 to 0.21 deg, worst at slow_cold
     - met (at most 3 deg)
   * - core_alone frequency at the macro's operating points
     - 2440.8, 2429.6 and 2438.5 MHz (typical, slow_cold, fast_hot)
     - printed

The drawn core carries 4.3 pF of extracted wiring and well capacitance, where the first schematic estimated 0.48 pF (the net pairs of 15 fF or more are copied into the core's schematic by ``make estimates``). Each series node carries 137 to 141 fF of well and bottom plate to vss and 130 fF to its tune node, and each tank node 70 fF to vss, against 164 fF when the wells sat on the tank nodes. The fixed MIM is 14.5 um a side so that the core runs in band with the series branches. The macro's characteristics above are all on this extraction.

Open items
----------

The rows not met yet, with their figures and reasons, are listed in ``signoff/pending`` and printed by every CI run.
