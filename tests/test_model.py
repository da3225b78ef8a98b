"""Tests of the error model's arithmetic, parsing and failure curve (no simulation)."""
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from passram import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = {("nmos", "delvto"): 0.0039, ("nmos", "factuo"): 0.005, ("nmos", "dw"): 4e-9, ("nmos", "dl"): 2e-9,
       ("pmos", "delvto"): 0.0022, ("pmos", "factuo"): 0.0033, ("pmos", "dw"): 4e-9, ("pmos", "dl"): 2e-9}


def quadratic(x, nominal=0.5, gradient=(0.3, -2.0, 0.7), curvature=(4.0, 1.0, -6.0)):
    x = np.asarray(x, dtype=float)
    return nominal + float(np.dot(gradient, x)) + 0.5 * float(np.dot(curvature, x ** 2))


def differences(function, steps):
    plus, minus = [], []
    for k, step in enumerate(steps):
        shift = np.zeros(len(steps))
        shift[k] = step
        plus.append(function(shift))
        minus.append(function(-shift))
    return plus, minus


# Taylor mean and variance

def test_taylor_is_exact_for_a_quadratic():
    sigmas = [0.01, 0.02, 0.005]
    plus, minus = differences(quadratic, sigmas)
    mean, variance = model.taylor(quadratic([0, 0, 0]), plus, minus, sigmas)
    # 0.5 + (4 * 1e-4 + 1 * 4e-4 - 6 * 2.5e-5) / 2 = 0.500325
    assert mean == pytest.approx(0.500325, rel=1e-12)
    # (0.3 * 0.01)^2 + (2.0 * 0.02)^2 + (0.7 * 0.005)^2 = 1.62125e-3
    assert variance == pytest.approx(1.62125e-3, rel=1e-12)


def test_taylor_scales_steps_that_differ_from_sigma():
    sigmas = [0.01, 0.02, 0.005]
    steps = [0.03, 0.01, 0.02]
    plus, minus = differences(quadratic, steps)
    mean, variance = model.taylor(quadratic([0, 0, 0]), plus, minus, sigmas, steps)
    assert mean == pytest.approx(0.500325, rel=1e-12)
    assert variance == pytest.approx(1.62125e-3, rel=1e-12)


def test_taylor_catches_a_sign_or_a_factor_of_two():
    # f = x only: variance sigma^2 and no shift of the mean, whichever way x is swept
    mean, variance = model.taylor(1.0, [1.1], [0.9], [0.1])
    assert mean == pytest.approx(1.0, abs=1e-12)
    assert variance == pytest.approx(0.01, rel=1e-9)
    # f = x^2: mean sigma^2, variance 0
    mean, variance = model.taylor(0.0, [0.01], [0.01], [0.1])
    assert mean == pytest.approx(0.01, rel=1e-9)
    assert variance == pytest.approx(0.0, abs=1e-15)


def test_taylor_refuses_lists_of_unequal_length():
    with pytest.raises(model.ModelError):
        model.taylor(0.0, [1.0, 2.0], [1.0], [0.1, 0.1])
    with pytest.raises(model.ModelError):
        model.taylor(0.0, [1.0], [1.0], [0.0])


# Kit mismatch and device lists

def test_kit_coefficients_are_read_from_the_kit_file(tmp_path):
    text = "".join(f".param sg13g2_lv_{kind}_{term}_mm  = {value}\n" for (kind, term), value in KIT.items())
    path = tmp_path / "mismatch.lib"
    path.write_text("* ngspice mismatch parameters\n" + text)
    assert model.kit_coefficients(path) == pytest.approx(KIT)
    path.write_text("* ngspice mismatch parameters\n" + text.replace("dl_mm", "xx_mm"))
    with pytest.raises(model.ModelError, match="dl"):
        model.kit_coefficients(path)


def test_term_sigmas_follow_the_kit():
    pull_down = model.Device("xpdl", "nmos", 0.45e-6, 0.13e-6)
    sigmas = model.term_sigmas(pull_down, KIT)
    # 3.9 mV um / sqrt(0.45 um * 0.13 um) = 16.12 mV, 0.005 / 0.2419 = 2.067 %
    assert sigmas["delvto"] == pytest.approx(16.12e-3, rel=1e-3)
    assert sigmas["factuo"] == pytest.approx(20.67e-3, rel=1e-3)
    assert sigmas["w"] == 4e-9
    assert sigmas["l"] == 2e-9


def test_devices_of_the_sense_amplifier_and_of_the_planted_fault():
    text = (ROOT / "netlist" / "sense_amp.sp").read_text()
    found = {device.name: device for device in model.devices(text, "sense_amp")}
    assert len(found) == 11
    assert found["xinl"].width == pytest.approx(4e-6)
    assert found["xinl"].length == pytest.approx(0.18e-6)
    assert model.term_sigmas(found["xinl"], KIT)["delvto"] == pytest.approx(3.9e-3 / math.sqrt(0.72), rel=1e-6)
    small = text.replace("w=4.00u l=0.18u", "w=0.15u l=0.13u")
    pair = model.devices(small, "sense_amp")[1]
    assert model.term_sigmas(pair, KIT)["delvto"] == pytest.approx(27.93e-3, rel=1e-3)


def test_either_order_of_devices_gives_the_same_statistics():
    devices = [model.Device("xpgl", "nmos", 0.15e-6, 0.13e-6), model.Device("xpul", "pmos", 0.15e-6, 0.13e-6),
               model.Device("xpdl", "nmos", 0.45e-6, 0.13e-6)]
    weights = {"xpgl": (-1.5, 3.0), "xpul": (0.4, -1.0), "xpdl": (2.0, 0.5)}

    def results(device_list):
        values = {}
        for label, device, term, value, sigma in model.cases(device_list, KIT):
            shift = value - model.nominal_value(device, term)
            slope, bend = weights[device.name]
            values[label] = 0.2 + slope * shift / sigma * 1e-3 + bend * (shift / sigma) ** 2 * 1e-4
        return values

    forward = model.summarize(0.2, results(devices), devices, KIT)
    backward = model.summarize(0.2, results(devices[::-1]), devices[::-1], KIT)
    assert forward == pytest.approx(backward, rel=1e-12)
    # four terms a device, each at 1 sigma: mean 0.2 + 4 * sum(bend) * 1e-4, variance 4 * sum(slope^2) * 1e-6
    assert forward[0] == pytest.approx(0.2 + 4 * 2.5e-4, rel=1e-9)
    assert forward[1] == pytest.approx(4 * (2.25 + 0.16 + 4.0) * 1e-6, rel=1e-9)


def test_offset_sigma_adds_changes_in_quadrature():
    device = model.Device("xinl", "nmos", 4e-6, 0.18e-6)
    case_list = model.one_sided(model.cases([device], KIT))
    assert [label for label, *_ in case_list] == ["xinl_delvto_p", "xinl_factuo_p", "xinl_w_p", "xinl_l_p"]
    values = {"offset_nominal": -1.0, "offset_xinl_delvto_p": 2.0, "offset_xinl_factuo_p": -5.0,
              "offset_xinl_w_p": -1.0, "offset_xinl_l_p": -1.0}
    nominal, sigma, sigma_vth = model.offset_statistics(values, case_list)
    assert nominal == -1.0
    assert sigma == pytest.approx(5.0)
    assert sigma_vth == pytest.approx(3.0)
    del values["offset_xinl_w_p"]
    with pytest.raises(model.ModelError, match="xinl_w_p"):
        model.offset_statistics(values, case_list)


# Sweep files

def test_a_good_sweep_gives_its_known_figures():
    figures, curve, voltage, current = model.ncurve_figures(CASES / "model_ncurve_good.data")
    assert figures["svnm"] == pytest.approx(0.3, abs=1e-9)
    assert figures["wtv"] == pytest.approx(0.6, abs=1e-9)
    assert figures["iread"] == pytest.approx(40e-6, rel=1e-9)
    assert figures["spnm"] > 0
    assert (curve.a, curve.b, curve.c) == pytest.approx((0.1, 0.4, 1.0), abs=1e-9)


@pytest.mark.parametrize("name", ["model_ncurve_truncated.data", "model_ncurve_garbled.data", "model_missing.data"])
def test_a_missing_or_broken_sweep_fails_clearly(name):
    with pytest.raises(model.ModelError, match=name):
        model.ncurve_figures(CASES / name)


def test_missing_case_sweeps_fail_the_statistics(tmp_path):
    (tmp_path / "ncurve_nominal.data").write_text((CASES / "model_ncurve_good.data").read_text())
    devices = [model.Device("xpgl", "nmos", 0.15e-6, 0.13e-6)]
    with pytest.raises(model.ModelError, match="ncurve_xpgl_delvto_p.data"):
        model.cell_statistics(tmp_path, model.cases(devices, KIT), devices, KIT)


# Failure probability

def test_phi_of_known_values():
    bit, _ = model.failure_probability([0.0, 0.1, 0.3], [0.0, 0.0, 0.0], 0.1)
    assert bit == pytest.approx([0.5, 0.158655254, 1.349898e-3], rel=1e-6)


def test_failure_curve_for_a_known_split():
    times = np.linspace(0, 1e-9, 11)
    mu = 0.5 * times / 1e-9
    sigma = 0.05 * times / 1e-9
    bit, array = model.failure_probability(mu, sigma, 0.01)
    expected = norm.cdf(-mu / np.sqrt(sigma ** 2 + 0.01 ** 2))
    assert bit == pytest.approx(expected, rel=1e-12)
    assert bit[0] == pytest.approx(0.5)
    assert array[0] == pytest.approx(1 - 0.5 ** 256)
    # at 1 ns: z = 0.5 / sqrt(0.05^2 + 0.01^2) = 9.806, far below what 1 - P rounds to
    assert bit[-1] == pytest.approx(norm.cdf(-9.8058068), rel=1e-6)
    assert array[-1] == pytest.approx(256 * bit[-1], rel=1e-9)
    assert np.all(np.diff(array) <= 0)


def test_time_at_the_array_target():
    times = np.array([0.0, 1.0, 2.0])
    assert model.time_at_failure(times, np.array([1e-3, 1e-7, 1e-11])) == pytest.approx(1.5)
    assert model.time_at_failure(times, np.array([1e-3, 1e-5, 1e-7])) is None


# Front-end waveforms and their replay

def test_crossing_in_either_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert model.crossing(times, values, 0.25) == pytest.approx(0.25)
    assert model.crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    assert model.crossing(times, values, 0.25, after=1.5) == pytest.approx(2.25)
    assert model.crossing(times, values, 2.0) is None


def test_front_waves_take_the_read_after_the_write():
    times, waves, t_wl, t_sae = model.front_waves(CASES / "model_front_good.data", 1.2, after=7.5e-9)
    assert list(waves) == ["wl15", "pch_n", "rsel_n0"]
    assert t_wl == pytest.approx(8.0e-9, abs=1e-14)
    assert t_sae == pytest.approx(8.2e-9, abs=1e-14)
    assert min(waves["rsel_n0"]) == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.front_waves(CASES / "model_front_good.data", 1.2, after=9e-9)


def test_front_waves_need_all_four_vectors(tmp_path):
    path = tmp_path / "front.data"
    path.write_text("".join(" ".join(line.split()[:6]) + "\n"
                            for line in (CASES / "model_front_good.data").read_text().splitlines()))
    with pytest.raises(model.ModelError, match="3 vectors"):
        model.front_waves(path, 1.2)


def test_a_straight_ramp_thins_to_its_ends():
    times = np.linspace(0, 1e-9, 101)
    assert model.thinned(times, 1.2 * times / 1e-9, 1e-3) == [0, 100]


def test_replay_follows_the_waveform_within_the_tolerance():
    times, waves, t_wl, t_sae = model.front_waves(CASES / "model_front_good.data", 1.2, after=7.5e-9)
    points = model.replay(times, waves["rsel_n0"], t_wl - 1.2e-9, t_sae, 1.2e-9 - t_wl, tolerance=2e-3)
    moved = np.array([float(time[:-1]) * 1e-9 for time, _ in points])
    levels = np.array([float(level) for _, level in points])
    assert moved[0] == pytest.approx(0.0, abs=1e-15)
    assert moved[-1] == pytest.approx(1.4e-9, abs=1e-14)
    assert np.all(np.diff(moved) > 0)
    # the dip to 0.2 V at 8.1 ns lands at 1.3 ns, and a flat stretch costs no points
    assert np.interp(1.3e-9, moved, levels) == pytest.approx(0.2, abs=2e-3)
    assert len(points) < 10
    fine = np.linspace(0, 1.4e-9, 701)
    original = np.interp(fine - 1.2e-9 + t_wl, times, waves["rsel_n0"])
    assert np.max(np.abs(np.interp(fine, moved, levels) - original)) < 2e-3 + 1e-5
    with pytest.raises(model.ModelError, match="outside"):
        model.replay(times, waves["rsel_n0"], -1e-9, t_sae, 0.0)


def test_relative_error():
    assert model.relative_error_pct(207.0, 180.0) == pytest.approx(15.0)
    assert model.relative_error_pct(153.0, 180.0) == pytest.approx(15.0)
    with pytest.raises(model.ModelError):
        model.relative_error_pct(1.0, 0.0)


def test_the_macro_run_holds_one_write_and_one_read():
    deck = model.access_deck("header.spice", "cells.spice", {"slice"})
    assert ".param tstop=21.500n" in deck
    assert "2 cycles of 8.0 ns" in deck
    assert model.OPTIONS + " klu\n" in deck
    assert "$ROOT" not in deck
    # the slice comes from the netlist that signoff writes, the levels above from netlist/
    assert "netlist/slice.sp" not in deck and ".subckt passram " in deck
    assert deck.index(".include cells.spice") < deck.index(".subckt passram ")
    for name in ("access_ns", "split_min_mv", "sim_clk_wl1_ns", "sim_wl_sae1_ns", "sim_sae_q1_ns"):
        assert f'echo "{name} = $&{name}"' in deck


def test_a_missing_include_fails_the_macro_run(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.expanded(".include $ROOT/benches/stimulus/nothing_here.sp\n", set())


def options_lines(deck):
    return [line for line in deck.splitlines() if line.lower().startswith(".option")]


def test_every_deck_has_one_options_line_with_the_operating_point():
    state = model.bit_state_lines((ROOT / "benches" / "stimulus" / "macro_state.sp").read_text())
    waves = model.front_waves(CASES / "model_front_good.data", 1.2, after=7.5e-9)
    caps = dict.fromkeys(("wl15", "sae", "pch_n", "rsel_n", "wsel", "wpulse"), 1e-15)
    transient = {
        "front": model.front_deck("header.spice", "cells.spice", caps),
        "read": model.read_deck("header.spice", "cells.spice", 1.2, state, 0.3, 60, 40),
        "split": model.split_deck("header.spice", "cells.spice", 1.2, state, waves),
    }
    for name, deck in transient.items():
        assert options_lines(deck) == [model.OPTIONS], name
    access = model.access_deck("header.spice", "cells.spice", {"slice"})
    assert options_lines(access) == [model.OPTIONS + " klu"]
    assert "itl1=" in model.OPTIONS and "method=trap reltol=1e-4" in model.OPTIONS
    # the offset search keeps its own gear line, and the N-curve sweeps set theirs in .control
    device = model.Device("xn1", "nmos", 1e-6, 0.13e-6)
    cases = model.one_sided(model.cases([device], KIT))
    assert options_lines(model.sense_deck("header.spice", "cells.spice", 1.2, cases)) == \
        [".options method=gear reltol=1e-4"]
    assert options_lines(model.ncurve_deck("header.spice", "cells.spice", 1.2, cases)) == []


# Data retention

LEVELS = np.array(model.DRV_LEVELS)


def linear_state(drv, sigma_drv, slope=0.5, levels=LEVELS):
    """A state whose margin is slope (V - DRV) with a threshold spread that moves its DRV by sigma_drv."""
    mean = slope * (levels - drv)
    sigma = np.full(len(levels), slope * sigma_drv)
    return mean, sigma


def retention(one, zero, rho):
    statistics = {"1": one + (None,), "0": zero + (None,)}
    return model.retention_figures(LEVELS, statistics, np.full(len(LEVELS), rho))[0]


def test_either_state_fails_for_independent_margins_in_both_orders():
    # P1 = Phi(-1) = 0.158655, P0 = Phi(-2) = 0.022750, P = P1 + P0 - P1 P0
    assert model.either_fails(0.01, 0.01, 0.02, 0.01, 0.0) == pytest.approx(0.1777960, rel=1e-6)
    assert model.either_fails(0.02, 0.01, 0.01, 0.01, 0.0) == pytest.approx(0.1777960, rel=1e-6)


def test_either_state_fails_for_anticorrelated_margins():
    # the two failures never coincide, so P = P1 + P0, and never above 1
    assert model.either_fails(0.01, 0.01, 0.02, 0.01, -1.0) == pytest.approx(0.1814054, rel=1e-6)
    assert model.either_fails(0.01, 0.01, 0.02, 0.01, -0.999999) == pytest.approx(0.1814054, rel=1e-3)
    assert model.either_fails(-0.01, 0.01, 0.0, 0.01, -1.0) == 1.0
    # fully correlated, the weaker state alone
    assert model.either_fails(0.01, 0.01, 0.02, 0.02, 1.0) == pytest.approx(0.1586553, rel=1e-6)


def test_both_below_against_known_values():
    assert model.both_below(0.0, 0.0, 0.5) == pytest.approx(1 / 3, rel=1e-9)
    assert model.both_below(0.0, 0.0, -0.5) == pytest.approx(1 / 6, rel=1e-9)
    assert model.both_below(-1.0, 2.0, 0.0) == pytest.approx(norm.cdf(-1) * norm.cdf(2), rel=1e-9)


def test_gaussian_worst_case_against_a_hand_quantile():
    # DRV ~ N(70 mV, 20 mV): one block needs P = 1 - 0.999^(1/256) = 3.908e-6, z = 4.4702, 159.40 mV;
    # 4096 blocks P = 9.542e-10, z = 6.0054, 190.11 mV
    voltages = np.arange(0.04, 0.4, 1e-3)
    failing = norm.sf((voltages - 0.07) / 0.02)
    assert model.gaussian_worst(voltages, failing, 1) == pytest.approx(0.15940, abs=2e-4)
    assert model.gaussian_worst(voltages, failing, 4096) == pytest.approx(0.19011, abs=2e-4)
    assert model.gaussian_worst(voltages[:100], failing[:100], 1) is None


def test_gaussian_worst_cases_of_one_weak_state():
    figures = retention(linear_state(0.07, 0.02), linear_state(0.05, 0.002), 0.0)
    assert figures["drv_gauss_1_block_mv"] == pytest.approx(159.40, abs=0.3)
    assert figures["drv_gauss_4096_blocks_mv"] == pytest.approx(190.11, abs=0.3)
    assert figures["drv_gauss_16_blocks_mv"] < figures["drv_gauss_256_blocks_mv"] < figures["drv_gauss_4096_blocks_mv"]


def test_a_symmetric_pair_of_states_gives_a_folded_normal():
    # DRV = 70 mV + |k x| with sigma 20 mV: mean 70 + 20 sqrt(2/pi) = 85.96 mV,
    # sigma 20 sqrt(1 - 2/pi) = 12.06 mV
    state = linear_state(0.07, 0.02)
    figures = retention(state, state, -1.0)
    assert figures["drv_mean_mv"] == pytest.approx(85.96, abs=1.0)
    assert figures["drv_sigma_mv"] == pytest.approx(12.06, abs=1.0)
    for name in ("drv1", "drv0"):
        assert figures[f"{name}_mean_mv"] == pytest.approx(70.0, abs=1e-6)
        assert figures[f"{name}_sigma_mv"] == pytest.approx(20.0, rel=1e-6)


def test_unequal_states_in_both_orders():
    # independent DRV1 ~ N(150, 20) and DRV0 ~ N(180, 10) mV; the larger by Clark's moments
    spread = math.sqrt(0.02 ** 2 + 0.01 ** 2)
    alpha = (0.15 - 0.18) / spread
    mean = 0.15 * norm.cdf(alpha) + 0.18 * norm.cdf(-alpha) + spread * norm.pdf(alpha)
    second = ((0.15 ** 2 + 0.02 ** 2) * norm.cdf(alpha) + (0.18 ** 2 + 0.01 ** 2) * norm.cdf(-alpha)
              + (0.15 + 0.18) * spread * norm.pdf(alpha))
    sigma = math.sqrt(second - mean ** 2)
    weak, strong = linear_state(0.15, 0.02), linear_state(0.18, 0.01)
    forward = retention(weak, strong, 0.0)
    backward = retention(strong, weak, 0.0)
    for figures in (forward, backward):
        assert figures["drv_mean_mv"] == pytest.approx(mean * 1e3, abs=0.5)
        assert figures["drv_sigma_mv"] == pytest.approx(sigma * 1e3, abs=0.5)
    assert forward["drv1_mean_mv"] == pytest.approx(150.0) and backward["drv0_mean_mv"] == pytest.approx(150.0)
    assert forward["drv0_mean_mv"] == pytest.approx(180.0) and backward["drv1_mean_mv"] == pytest.approx(180.0)
    assert forward["drv_gauss_4096_blocks_mv"] == pytest.approx(backward["drv_gauss_4096_blocks_mv"], rel=1e-9)


def test_merged_states_continue_on_the_line_of_the_resolved_levels():
    # a margin of zero below the merge at 80 mV, then 0.5 (V - 70 mV)
    mean = np.where(LEVELS < 0.08, 0.0, 0.5 * (LEVELS - 0.07))
    continued = model.unfolded(LEVELS, mean)
    assert continued == pytest.approx(0.5 * (LEVELS - 0.07), abs=1e-12)
    assert model.state_drv(LEVELS, mean, np.full(len(LEVELS), 0.01)) == pytest.approx((0.07, 0.02))
    with pytest.raises(model.ModelError, match="keeps a mean margin"):
        model.unfolded(LEVELS, 0.5 * (LEVELS + 0.01))
    with pytest.raises(model.ModelError, match="no mean margin"):
        model.unfolded(LEVELS, -0.5 * LEVELS)


def test_hold_margin_is_where_the_state_is_lost():
    noise = np.linspace(-0.1, 0.1, 201)
    held = np.where(noise < 0.0305, 0.1, -0.1)
    assert model.hold_margin(noise, held) == pytest.approx(0.0305, abs=1e-12)
    # a state lost before zero noise
    assert model.hold_margin(noise, 0.2 * (-0.02 - noise)) == pytest.approx(-0.02, abs=1e-12)
    with pytest.raises(model.ModelError, match="never finds"):
        model.hold_margin(noise, -np.ones(len(noise)))
    with pytest.raises(model.ModelError, match="outlives"):
        model.hold_margin(noise, np.ones(len(noise)))


def margin_file(path, margins, state="1", reach=0.1, step=1e-3):
    """Appended sweeps of one state, one a margin, as the margin deck's wrdata writes them:
    the swept NOISE and the held difference."""
    sign = model.UPSETTING[state]
    rows = []
    for margin in margins:
        for noise in np.arange(-reach, reach + step / 2, step):
            held = 0.1 if noise < margin else -0.1
            rows.append(f" {sign * noise:.6e}  {held:.6e}\n")
    path.write_text("".join(rows))


@pytest.mark.parametrize("state", model.STATES)
def test_margin_sweeps_split_at_each_level(tmp_path, state):
    path = tmp_path / f"margin_nominal_{state}.data"
    margin_file(path, [-0.0205, 0.0105, 0.0405], state)
    sweeps = model.margin_sweeps(path, 3, state)
    assert [model.hold_margin(*sweep) for sweep in sweeps] == pytest.approx([-0.0205, 0.0105, 0.0405], abs=1e-9)
    with pytest.raises(model.ModelError, match="3 sweeps where 4 levels"):
        model.margin_sweeps(path, 4, state)
    # read as the other state, every sweep falls and none holds the state
    with pytest.raises(model.ModelError, match="601 sweeps where 3"):
        model.margin_sweeps(path, 3, "0" if state == "1" else "1")


@pytest.mark.parametrize("damage", ["garbled", "truncated", "one column", "missing"])
def test_a_garbled_margin_file_fails(tmp_path, damage):
    path = tmp_path / "margin_xpdl_delvto_p_0.data"
    margin_file(path, [0.01, 0.02])
    lines = path.read_text().splitlines(keepends=True)
    if damage == "garbled":
        lines[50] = lines[50].replace("e", "x", 1)
    elif damage == "truncated":
        lines[-1] = lines[-1][:20]
    elif damage == "one column":
        lines[50] = lines[50].split()[0] + "\n"
    path.write_text("".join(lines))
    if damage == "missing":
        path.unlink()
    with pytest.raises(model.ModelError, match="margin_xpdl_delvto_p_0.data"):
        model.margin_sweeps(path, 2, "0")


def test_margin_statistics_and_the_states_correlation():
    devices = [model.Device("xpdl", "nmos", 0.45e-6, 0.13e-6), model.Device("xpgl", "nmos", 0.15e-6, 0.13e-6)]
    case_list = [case for case in model.cases(devices, KIT) if case[2] == "delvto"]
    margins = {("nominal", "1"): np.array([0.02]), ("nominal", "0"): np.array([0.02])}
    # the pull-down moves the two states oppositely by 5 mV a sigma, the access device both down by 2 mV
    for label, device, _, value, sigma in case_list:
        sign = 1 if label.endswith("_p") else -1
        first, second = (5e-3, -5e-3) if device.name == "xpdl" else (-2e-3, -2e-3)
        margins[label, "1"] = np.array([0.02 + sign * first])
        margins[label, "0"] = np.array([0.02 + sign * second])
    statistics, rho = model.margin_statistics(margins, case_list)
    assert statistics["1"][0] == pytest.approx([0.02], abs=1e-12)
    assert statistics["1"][1] == pytest.approx([math.sqrt(29) * 1e-3], rel=1e-9)
    assert rho == pytest.approx([(-25 + 4) / 29], rel=1e-9)


def test_the_nominal_margins_must_span_the_merge():
    levels = (0.04, 0.08, 0.12)
    good = {("nominal", "1"): np.array([0.0, 0.005, 0.02]), ("nominal", "0"): np.array([0.0, 0.005, 0.02])}
    model.check_nominal_margins(levels, good)
    high = dict(good)
    high["nominal", "0"] = np.array([0.003, 0.01, 0.02])
    with pytest.raises(model.ModelError, match="state 0 stays positive down to 40 mV"):
        model.check_nominal_margins(levels, high)
    low = dict(good)
    low["nominal", "1"] = np.array([-0.02, -0.01, 0.0])
    with pytest.raises(model.ModelError, match="no margin for state 1 at 120 mV"):
        model.check_nominal_margins(levels, low)


def retention_file(path, held1, held0):
    vdda = np.linspace(1.2, 0.0, len(held1))
    path.write_text("".join(f" {v:.10e}  {a:.10e}  {v:.10e}  {b:.10e}\n" for v, a, b in zip(vdda, held1, held0)))


def test_switched_states_of_the_nominal_sweep(tmp_path):
    path = tmp_path / "model_retention.data"
    vdda = np.linspace(1.2, 0.0, 121)
    merged = np.where(vdda > 0.07, vdda, 1e-6 * np.cos(1000 * vdda))
    retention_file(path, merged, merged)
    assert model.switched_states(path) == 0
    retention_file(path, np.where(vdda > 0.1, vdda, -vdda), merged)
    assert model.switched_states(path) == 1
    retention_file(path, merged, np.where(vdda > 0.1, vdda, -vdda))
    assert model.switched_states(path) == 1
    retention_file(path, -merged, merged)
    with pytest.raises(model.ModelError, match="does not start"):
        model.switched_states(path)
    path.write_text(path.read_text()[:-30])
    with pytest.raises(model.ModelError, match="model_retention.data"):
        model.switched_states(path)


def test_the_noisy_cell_moves_every_inverter_gate():
    text = (ROOT / "netlist" / "bitcell.sp").read_text()
    lines = model.noisy_cell(text)
    assert lines[0].split() == [".subckt", "noisy_bitcell", "BL", "BLB", "WL", "VDDA", "VSS", "NOISE"]
    gates = {line.split()[0].lower(): line.split()[2] for line in lines if line.lower().startswith("x")}
    assert gates == {"xpul": "GL", "xpdl": "GL", "xpgl": "WL", "xpur": "GR", "xpdr": "GR", "xpgr": "WL"}
    assert "EL GL QB NOISE 0 1" in lines and "ER GR Q 0 NOISE 1" in lines
    with pytest.raises(model.ModelError, match="gates"):
        model.noisy_cell(text.replace(" Q QB VDDA", " Q BL VDDA").replace(" Q QB VSS", " Q BL VSS"))


def test_the_margin_deck_sweeps_both_states_at_every_level():
    device = model.Device("xpdl", "nmos", 0.45e-6, 0.13e-6)
    case_list = [case for case in model.cases([device], KIT) if case[2] == "delvto"]
    deck = model.margin_deck("header.spice", "cells.spice", ["* cell"], case_list, levels=(0.1, 0.2))
    # reach at 100 mV: 0.45 * 0.1 + 0.05 = 95 mV
    assert deck.count("dc VNOISE -0.09500 0.09500 0.000500") == 3
    assert deck.count("dc VNOISE 0.09500 -0.09500 -0.000500") == 3
    assert deck.count("wrdata margin_xpdl_delvto_m_0.data held") == 2
    assert deck.index("alter n.xcell.xpdl.nsg13_lv_nmos delvto = 0.0161") < deck.index("margin_xpdl_delvto_p_1")
    assert "let held = v(xcell.qb) - v(xcell.q)" in deck
    assert options_lines(deck) == []
