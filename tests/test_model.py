import math

import numpy as np
import pytest

from quad_lo import measure, model
from quad_lo.model import Inductor, ModelError

KT300 = model.BOLTZMANN * 300.0


# tank

def test_inductor_from_its_own_admittance():
    inductor = Inductor(4.6, 3e-9, 30e-15)
    z_low = 1 / model.inductor_admittance(inductor, 10e6)
    found = model.inductor_from_ac(10e6, z_low, 2.44e9, model.inductor_admittance(inductor, 2.44e9))
    assert found.r == pytest.approx(4.6, rel=1e-3)
    assert found.l == pytest.approx(3e-9, rel=1e-4)
    assert found.c == pytest.approx(30e-15, rel=1e-3)


def test_inductor_that_is_not_lossy_fails():
    with pytest.raises(ModelError):
        model.inductor_from_ac(10e6, complex(-1, 0.2), 2.44e9, complex(0, -0.01))


def test_lossless_resonance():
    # 1 nH with 1 pF resonates at 5.0329 GHz
    assert model.resonance(Inductor(0.0, 1e-9, 0.0), 1e-12) == pytest.approx(5.0329e9, rel=1e-4)


def test_lossy_resonance_and_winding_capacitance():
    # w^2 = 1/(LC) - (R/L)^2 with C = 1.37 pF + 30 fF
    inductor = Inductor(4.6, 3e-9, 30e-15)
    c = 1.4e-12
    expected = math.sqrt(1 / (3e-9 * c) - (4.6 / 3e-9) ** 2) / (2 * math.pi)
    assert model.resonance(inductor, 1.37e-12) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.44366e9, rel=1e-5)
    # the resonance is where the inductor's susceptance cancels the core's
    y = model.inductor_admittance(inductor, expected) + 2j * math.pi * expected * 1.37e-12
    assert abs(y.imag) < 1e-9


def test_overdamped_tank_fails():
    with pytest.raises(ModelError):
        model.resonance(Inductor(1e3, 1e-9, 0.0), 1e-12)


# core

def _time(f, cycles=12, points=400):
    return np.linspace(0, cycles / f, cycles * points + 1)


def test_fundamental_of_cosine_and_sine():
    f = 2.4e9
    t = _time(f)
    assert model.fundamental(t, 0.3 + 2 * np.cos(2 * np.pi * f * t), f) == pytest.approx(2, abs=1e-3)
    assert model.fundamental(t, 2 * np.sin(2 * np.pi * f * t), f) == pytest.approx(-2j, abs=1e-3)
    # a second harmonic does not leak into the fundamental
    assert abs(model.fundamental(t, np.cos(4 * np.pi * f * t), f)) < 1e-3


def test_fundamental_needs_periods():
    f = 2.4e9
    with pytest.raises(ModelError):
        model.fundamental(_time(f, cycles=2), np.cos(2 * np.pi * f * _time(f, cycles=2)), f)


def test_period_mean_takes_whole_periods():
    f = 2.4e9
    t = _time(f)
    assert model.period_mean(t, 0.3 + 2 * np.cos(2 * np.pi * f * t) + np.sin(4 * np.pi * f * t), f) == \
        pytest.approx(0.3, abs=1e-4)
    # only the last ten periods count
    step = np.where(t < 2 / f, 1.0, -0.5)
    assert model.period_mean(t, step, f) == pytest.approx(-0.5, abs=1e-9)
    with pytest.raises(ModelError):
        model.period_mean(_time(f, cycles=3), np.ones(1201), f)


def _bias_record(f, offsets):
    t = _time(f)
    ripple = 0.25 * np.sin(2 * np.pi * f * t)
    return {"time": t, **{node: offset + ripple for node, offset in zip(model.BIAS_NODES, offsets)}}


@pytest.mark.parametrize("offsets", [(0.4e-3, 0, 0, 0, 0, -1.5e-3), (-1.5e-3, 0, 0, 0, 0, 0.4e-3),
                                     (0, 0.4e-3, 1.5e-3, 0, 0, 0)])
def test_bias_offset_is_the_largest_either_sign(offsets):
    assert model.bias_offset(_bias_record(2.4e9, offsets), 2.4e9) == pytest.approx(1.5e-3, abs=1e-6)


def test_bias_offset_missing_or_garbled_fails():
    record = _bias_record(2.4e9, (0, 0, 0, 0, 0, 1e-3))
    del record["tune_q"]
    with pytest.raises(ModelError):
        model.bias_offset(record, 2.4e9)
    record = _bias_record(2.4e9, (0, 0, 0, 0, 0, 1e-3))
    record["well_i_n"][-5] = np.nan
    with pytest.raises(ModelError):
        model.bias_offset(record, 2.4e9)


@pytest.mark.parametrize("q_phase", [-90.0, -88.0, -92.0])
def test_release_at_peaks_of_each_drive(q_phase):
    f, after = 2.5e9, 50.03e-9
    release_i, release_q = model.release_times(f, q_phase, after)
    assert after <= release_i < after + 0.5 / f
    assert after <= release_q < after + 1 / f
    # the sources of tb/model_drive.spice at those times
    delay = -q_phase / 360 / f
    assert abs(math.sin(2 * math.pi * f * release_i)) == pytest.approx(1, abs=1e-9)
    assert abs(math.sin(2 * math.pi * f * (release_q - delay))) == pytest.approx(1, abs=1e-9)
    assert release_q - release_i == pytest.approx(delay, rel=1e-9)


def test_core_admittance_of_a_resistor_and_capacitor():
    # a 1 kohm and 1 pF load beside the inductor: the drive's source current is minus the load's
    inductor = Inductor(4.6, 3e-9, 30e-15)
    f = 2.4e9
    load = 1e-3 + 2j * math.pi * f * 1e-12
    volts = 0.8 * np.exp(-0.5j)
    amps = -volts * (load + model.inductor_admittance(inductor, f))
    y = model.core_admittance(volts, amps, inductor, f)
    assert y.real == pytest.approx(1e-3, rel=1e-9)
    assert y.imag / (2 * math.pi * f) == pytest.approx(1e-12, rel=1e-9)


def test_balance_in_both_orders():
    assert model.balance([0.4, 1.2], [-2e-3, 2e-3]) == pytest.approx(0.8)
    assert model.balance([1.2, 0.4], [2e-3, -2e-3]) == pytest.approx(0.8)
    assert model.balance([0.4, 0.8, 1.2], [-3e-3, -1e-3, 1e-3]) == pytest.approx(1.0)


def test_balance_without_a_zero_fails():
    with pytest.raises(ModelError):
        model.balance([0.4, 1.2], [-2e-3, -1e-3])
    with pytest.raises(ModelError):
        model.balance([0.4, 1.2], [1e-3, 2e-3])


# phase error, pushing

def test_phase_error_of_a_known_offset():
    # w dC / |S| = 2 pi 2.4 GHz * 2.8 fF / 0.6 mS = 0.0704 rad = 4.03 deg
    assert model.phase_error_deg(2.4e9, 2.8e-15, 6e-4) == pytest.approx(4.0317, rel=1e-4)
    assert model.phase_error_deg(2.4e9, 2.8e-15, -6e-4) == pytest.approx(4.0317, rel=1e-4)
    assert model.phase_error_deg(2.4e9, 2.8e-15, 1.2e-3) == pytest.approx(2.0158, rel=1e-4)
    with pytest.raises(ModelError):
        model.phase_error_deg(2.4e9, 2.8e-15, 0.0)


def test_injection_ratio():
    assert model.injection_ratio(2e-3, -6e-4) == pytest.approx(0.15)


def test_pushing():
    # 1.4 pF moving by 1 fF/V at 2.44 GHz: 2.44e9 / 2.8e-12 * 1e-15 = 0.871 MHz/V
    assert model.pushing_mhz_per_v(2.44e9, 1.4e-12, 1e-15) == pytest.approx(0.87143, rel=1e-4)
    assert model.pushing_mhz_per_v(2.44e9, 1.4e-12, -1e-15) == pytest.approx(0.87143, rel=1e-4)


# time step

def test_trapezoidal_frequency_of_known_steps():
    # tan(pi 2.44 GHz 4 ps) / (pi 4 ps): 313 ppm above, about four times that at 8 ps
    assert model.trapezoidal_frequency(2.44e9, 4e-12) / 2.44e9 - 1 == pytest.approx(3.1350e-4, rel=1e-3)
    assert model.trapezoidal_frequency(2.44e9, 8e-12) / 2.44e9 - 1 == pytest.approx(1.25543e-3, rel=1e-3)
    assert model.trapezoidal_frequency(1.22e9, 4e-12) / 1.22e9 - 1 == pytest.approx(7.8354e-5, rel=1e-3)
    # a 2.44 GHz lc tank reads 1251 ppm low at 8 ps, and the correction gives it back
    assert model.trapezoidal_frequency(2.44e9 * (1 - 1.2507e-3), 8e-12) == pytest.approx(2.44e9, rel=1e-7)


def test_trapezoidal_frequency_of_a_simulated_tank():
    # an lc tank integrated by the trapezoidal rule runs low, and the correction finds its resonance
    l, c, step = 3e-9, 1.4e-12, 4e-12
    f0 = 1 / (2 * math.pi * math.sqrt(l * c))
    volts, amps, time, values = 1.0, 0.0, [0.0], [1.0]
    for k in range(1, 6000):
        # v' = -i/c, i' = v/l, both by the trapezoidal rule
        a = np.array([[1, step / (2 * c)], [-step / (2 * l), 1]])
        b = np.array([volts - step / (2 * c) * amps, amps + step / (2 * l) * volts])
        volts, amps = np.linalg.solve(a, b)
        time.append(k * step)
        values.append(volts)
    time, values = np.array(time), np.array(values)
    late, early, _, _ = model.settled_frequency(time, values, 20)
    simulated = 20 / np.ptp(measure.crossings(time, values, True)[-21:])
    assert simulated / f0 - 1 == pytest.approx(-(math.pi * f0 * step) ** 2 / 3, rel=0.02)
    assert late == pytest.approx(f0, rel=1e-6)
    assert early == pytest.approx(f0, rel=1e-6)


def test_trapezoidal_frequency_unresolved_fails():
    with pytest.raises(ModelError):
        model.trapezoidal_frequency(2.44e9, 60e-12)
    with pytest.raises(ModelError):
        model.trapezoidal_frequency(2.44e9, 0.0)


def test_effective_step():
    assert model.effective_step(np.arange(0, 1e-9, 4e-12)) == pytest.approx(4e-12, rel=1e-9)
    # one 8 ps step among 4 ps steps weighs as its cube
    time = np.cumsum([0] + [4e-12] * 6 + [8e-12])
    assert model.effective_step(time) == pytest.approx(math.sqrt((6 * 64 + 512) / (6 * 4 + 8)) * 1e-12, rel=1e-9)
    with pytest.raises(ModelError):
        model.effective_step(np.array([0.0, 4e-12, 4e-12, 8e-12]))
    with pytest.raises(ModelError):
        model.effective_step(np.array([0.0]))


def _chirp(f_start, f_end, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * (f_start * time + (f_end - f_start) * time ** 2 / (2 * stop))
    return time, np.sin(phase)


@pytest.mark.parametrize("f_start, f_end", [(2.42e9, 2.43e9), (2.43e9, 2.42e9)])
def test_settled_frequency_sees_the_drift_either_way(f_start, f_end):
    time, signal = _chirp(f_start, f_end)
    late, early, t_from, t_to = model.settled_frequency(time, signal, 24)
    # each window's frequency is that of the chirp at its middle
    slope = (f_end - f_start) / 40e-9
    for frequency, middle in ((late, 0.5 * (t_from + t_to)), (early, t_from - 0.5 * (t_to - t_from))):
        expected = model.trapezoidal_frequency(f_start + slope * middle, 1e-12)
        assert frequency == pytest.approx(expected, rel=2e-6)
    assert (late > early) == (f_end > f_start)
    assert model.drift_pct(late, early) == pytest.approx(100 * abs(slope) * (t_to - t_from) / late, rel=0.02)


def test_settled_frequency_of_a_steady_sine():
    time = np.arange(0, 40e-9, 1e-12)
    late, early, _, _ = model.settled_frequency(time, np.sin(2 * math.pi * 1.2e9 * time), 16)
    assert late == pytest.approx(model.trapezoidal_frequency(1.2e9, 1e-12), rel=1e-7)
    assert model.drift_pct(late, early) < 1e-5


def test_settled_frequency_too_short_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ModelError):
        model.settled_frequency(time, np.sin(2 * math.pi * 2.44e9 * time), 32)


def test_settled_frequency_of_a_garbled_record_fails():
    time = np.arange(0, 40e-9, 1e-12)
    signal = np.sin(2 * math.pi * 2.44e9 * time)
    # one period held above zero loses a crossing, and a window would read a period short
    held = signal.copy()
    held[(time > 30e-9) & (time < 30.5e-9)] = 0.5
    with pytest.raises(ModelError):
        model.settled_frequency(time, held, 32)
    signal[20000] = np.nan
    with pytest.raises(ModelError):
        model.settled_frequency(time, signal, 32)


def test_drift_in_both_orders():
    assert model.drift_pct(2424.0, 2425.2) == pytest.approx(0.049505, rel=1e-4)
    assert model.drift_pct(2425.2, 2424.0) == pytest.approx(0.049480, rel=1e-4)
    with pytest.raises(ModelError):
        model.drift_pct(2424.0, 0.0)
    with pytest.raises(ModelError):
        model.drift_pct(float("nan"), 2424.0)


# phase noise

def test_leeson_known_case():
    # F = 2, Ps = 1 mW, Q = 10, 2.4 GHz at 1 MHz: 10 log10(2*2*kT/1e-3 * (1 + 120^2)) = -126.22 dBc/Hz
    f, g, q = 2.4e9, 2e-3, 10.0
    c = q * g / (2 * math.pi * f)
    amplitude = math.sqrt(2 * 1e-3 / g)
    noise = 2 * 4 * KT300 * g
    value, factor, found_q, power = model.leeson_dbc(1e6, f, amplitude, c, g, noise, 300 - 273.15)
    assert value == pytest.approx(10 * math.log10(4 * KT300 / 1e-3 * (1 + 120 ** 2)), abs=1e-6)
    assert value == pytest.approx(-126.22, abs=0.01)
    assert (factor, found_q, power) == (pytest.approx(2), pytest.approx(10), pytest.approx(1e-3))
    # the tank's 20 dB a decade, 3 dB for twice the noise, 6 dB for twice the amplitude
    tenfold = 10 * math.log10(4 * KT300 / 1e-3 * (1 + 12 ** 2))
    assert model.leeson_dbc(1e7, f, amplitude, c, g, noise, 26.85)[0] == pytest.approx(tenfold, abs=1e-6)
    assert model.leeson_dbc(1e6, f, amplitude, c, g, 2 * noise, 26.85)[0] == pytest.approx(value + 3.01, abs=0.01)
    assert model.leeson_dbc(1e6, f, 2 * amplitude, c, g, noise, 26.85)[0] == pytest.approx(value - 6.02, abs=0.01)


def test_resistor_noise_check():
    inductor = Inductor(4.6, 3e-9, 30e-15)
    f = 2.45e9
    expected = 4 * model.BOLTZMANN * 300.15 * model.inductor_admittance(inductor, f).real
    each = math.sqrt(expected / 2)
    noise = {"onoise_r.xdut.xtank_i.r1_thermal": each, "onoise_r.xdut.xtank_i.r2_thermal": each,
             "onoise_r.xdut.xcore.xrc1.x0.rbody_thermal": 2e-15}
    assert model.resistor_noise_check(noise, inductor, f, 27.0) == pytest.approx(1, rel=1e-3)
    silent = dict(noise, **{"onoise_r.xdut.xcore.xrc1.x0.rbody_thermal": 0.0})
    with pytest.raises(ModelError):
        model.resistor_noise_check(silent, inductor, f, 27.0)
    doubled = dict(noise, **{"onoise_r.xdut.xtank_i.r1_thermal": each * 2})
    with pytest.raises(ModelError):
        model.resistor_noise_check(doubled, inductor, f, 27.0)
    with pytest.raises(ModelError):
        model.resistor_noise_check({}, inductor, f, 27.0)


CORE = """.subckt qvco_core vreg vss vbp vbpc vbc vtune band1 band0 i_p i_n ct_i q_p q_n ct_q
XCi3 i_p i_n sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1 m=1
XRi1 tune_i vtune vss sky130_fd_pr__res_high_po_0p35 L=2.2 mult=1 m=1
XCc1 ct_i gate_i sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XRc1 gate_i vbc vss sky130_fd_pr__res_high_po_2p85 L=1.52 mult=1 m=1
XRgate gate_i ct_i vss sky130_fd_pr__res_high_po_2p85 L=1.52 mult=1 m=1
{series}.ends
"""
SERIES = [("XCisp", "XRixp", "i_p", "well_i_p"), ("XCisn", "XRixn", "i_n", "well_i_n"),
          ("XCqsp", "XRqxp", "q_p", "well_q_p"), ("XCqsn", "XRqxn", "q_n", "well_q_n")]


def _core(series):
    lines = ""
    for mim, resistor, tank, well in series:
        lines += f"{mim} {tank} {well} sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1\n"
        lines += f"{resistor} {well} {tank} vss sky130_fd_pr__res_high_po_0p35 L=3.3 mult=1 m=1\n"
    return CORE.format(series=lines)


def test_bias_resistors_are_the_four_across_the_series_mims():
    # the coupling gate's resistor across its own MIM is on a tap, not on a tank node
    assert model.bias_resistors(_core(SERIES)) == ["XRixp", "XRixn", "XRqxp", "XRqxn"]


def test_bias_resistors_missing_or_unreadable_fail():
    with pytest.raises(ModelError):
        model.bias_resistors(_core(SERIES[:3]))
    with pytest.raises(ModelError):
        model.bias_resistors(_core(SERIES).replace(".subckt qvco_core", ".subckt other"))
    with pytest.raises(ModelError):
        model.bias_resistors(_core(SERIES).replace(" ct_q\n", "\n", 1))


def test_noise_share_of_known_parts():
    # (3e-12^2 + 4e-12^2) of (1e-11)^2 is a quarter, whichever way the parts are named
    noise = {"onoise_spectrum": 1e-11,
             "onoise_r.xdut.xcore.xrixp.x0.rbody_thermal": 3e-12, "onoise_r.xdut.xcore.xrixp.x0.rbody": 3e-12,
             "onoise_r.xdut.xcore.xrixp.x0.rbody_1overf": 0.0,
             "onoise_r.xdut.xcore.rixn_thermal": 4e-12, "onoise_r.xdut.xcore.rixn": 4e-12,
             "onoise_r.xdut.xcore.xrixpx.x0.rbody_thermal": 5e-12}
    assert model.noise_share(noise, ["XRixp", "Rixn"]) == pytest.approx(0.25, rel=1e-12)
    assert model.noise_share(noise, ["XRixp"]) == pytest.approx(0.09, rel=1e-12)


def test_noise_share_needs_every_resistor_and_an_output():
    noise = {"onoise_spectrum": 1e-11, "onoise_r.xdut.xcore.xrixp.x0.rbody_thermal": 3e-12,
             "onoise_r.xdut.xcore.xrixn.x0.rbody_thermal": 0.0}
    with pytest.raises(ModelError):
        model.noise_share(noise, ["XRixp", "XRixn"])
    with pytest.raises(ModelError):
        model.noise_share(noise, ["XRixp", "XRqxp"])
    with pytest.raises(ModelError):
        model.noise_share({"onoise_r.xdut.xcore.xrixp.x0.rbody_thermal": 3e-12}, ["XRixp"])


# block results

def test_figures_read():
    log = "Circuit: x\nlow_re = 2.500000000000000e-01\nlow_im = -1.500000000000000e-03\n"
    assert model.figures(log, ["low_re", "low_im"]) == {"low_re": 0.25, "low_im": -1.5e-3}


def test_figures_keep_their_digits():
    # a supply step moves the admittance in its seventh digit
    log = "re1 = 2.050000123456789e-02\nre2 = 2.050000987654321e-02\n"
    found = model.figures(log, ["re1", "re2"])
    assert found["re2"] - found["re1"] == pytest.approx(8.641975e-09, rel=1e-6)


def test_figures_take_only_their_names_and_whole_lines():
    log = "Temperature = 27\nvreg0 = 1.3 from= 0\nvreg0 = 1.335\n"
    assert model.figures(log, ["vreg0"]) == {"vreg0": 1.335}
    with pytest.raises(ModelError):
        model.figures("vreg0 = 1.3 from= 0\n", ["vreg0"])


def test_missing_figure_fails():
    with pytest.raises(ModelError):
        model.figures("low_re = 0.25\n", ["low_re", "low_im"])


def test_garbled_figure_fails():
    with pytest.raises(ModelError):
        model.figures("low_re = 0.2.5\n", ["low_re"])
    with pytest.raises(ModelError):
        model.figures("low_re = nan\n", ["low_re"])


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "not set" in capsys.readouterr().err


def test_bench_with_missing_header_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    for name, value in {"SIGNOFF_CORNER": "typical", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    assert model.main(["bench"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    # a header that ngspice cannot read: the first deck fails and so does the bench
    header = tmp_path / "header.spice"
    header.write_text(".include nokit_models.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    for name, value in {"SIGNOFF_CORNER": "typical", "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    assert model.main(["bench"]) == 1
    assert "error:" in capsys.readouterr().err
