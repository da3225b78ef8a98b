"""Tests of the Gumbel fit of DRV block maxima."""

import math
import re

import numpy as np
import pytest
from scipy import stats

from passram import gumbel

# Gumbel(mu = 100 mV, b = 5 mV): the 99.9% worst of N blocks is
#   x_N = 100 - 5 ln(-ln(0.999) / N) = 100 + 5 (6.9073 + ln N)
#   N = 1: 134.54 mV, N = 256: 162.26 mV
# and the asymptotic variances per block are 1.1087 b^2 (mu), 0.6079 b^2 (b)
# and 0.2570 b^2 (their covariance).
LOCATION, SCALE = 100.0, 5.0


def draw(size, seed):
    return stats.gumbel_r.rvs(loc=LOCATION, scale=SCALE, size=size, random_state=seed)


# moments

@pytest.mark.parametrize("blocks, factor", [(1, 4.93), (256, 9.26), (4096, 11.42)])
def test_moments_factor(blocks, factor):
    assert gumbel.moments_factor(blocks) == pytest.approx(factor, abs=0.01)


def test_moments_worst_is_mean_plus_factor_sigma():
    x = draw(64, seed=3)
    fit = gumbel.moments_fit(x)
    for blocks in (1, 256, 4096):
        expected = x.mean() + gumbel.moments_factor(blocks) * x.std(ddof=1)
        assert fit.worst(blocks) == pytest.approx(expected, rel=1e-12)


def test_moments_fit_recovers_parameters():
    fit = gumbel.moments_fit(draw(4000, seed=4))
    assert fit.location == pytest.approx(LOCATION, abs=0.5)
    assert fit.scale == pytest.approx(SCALE, abs=0.3)


# maximum likelihood

def test_worst_known_answer():
    fit = gumbel.Gumbel(LOCATION, SCALE)
    assert fit.worst(1) == pytest.approx(134.54, abs=0.01)
    assert fit.worst(256) == pytest.approx(162.26, abs=0.01)


def test_ml_fit_recovers_parameters():
    n = 2000
    fit = gumbel.ml_fit(draw(n, seed=1))
    assert fit.location == pytest.approx(LOCATION, abs=0.4)
    assert fit.scale == pytest.approx(SCALE, abs=0.3)
    scaled = fit.covariance * n / fit.scale**2
    assert scaled[0, 0] == pytest.approx(1.1087, rel=0.15)
    assert scaled[1, 1] == pytest.approx(0.6079, rel=0.15)
    assert scaled[0, 1] == pytest.approx(0.2570, rel=0.25)


def test_ml_fit_is_the_likelihood_maximum():
    x = draw(64, seed=5)
    fit = gumbel.ml_fit(x)
    best = gumbel.gumbel_log_likelihood(x, fit.location, fit.scale)
    for location, scale in [(fit.location + 0.05, fit.scale), (fit.location - 0.05, fit.scale),
                            (fit.location, fit.scale * 1.01), (fit.location, fit.scale * 0.99)]:
        assert gumbel.gumbel_log_likelihood(x, location, scale) < best


def test_ml_information_matches_numerical_hessian():
    x = draw(64, seed=6)
    fit = gumbel.ml_fit(x)
    h = 1e-3
    def minus_log_likelihood(theta):
        return -gumbel.gumbel_log_likelihood(x, theta[0], theta[1])
    numerical = gumbel._hessian(minus_log_likelihood, np.array([fit.location, fit.scale]), np.array([h, h]))
    assert gumbel.gumbel_information(x, fit.location, fit.scale) == pytest.approx(numerical, rel=1e-4)


def test_delta_interval_covers_the_true_worst():
    true_worst = gumbel.Gumbel(LOCATION, SCALE).worst(256)
    covered = 0
    trials = 400
    for seed in range(trials):
        low, high = gumbel.ml_fit(draw(64, seed=1000 + seed)).worst_interval(256)
        covered += low <= true_worst <= high
    assert 0.90 <= covered / trials <= 0.98


def test_interval_widens_with_blocks():
    fit = gumbel.ml_fit(draw(64, seed=7))
    widths = [np.diff(fit.worst_interval(blocks))[0] for blocks in (1, 16, 256, 4096)]
    assert widths == sorted(widths)
    assert fit.worst_interval(1)[0] < fit.worst(1) < fit.worst_interval(1)[1]


# generalised extreme value

@pytest.mark.parametrize("xi", [0.2, -0.2])
def test_gev_shape_sign(xi):
    x = stats.genextreme.rvs(-xi, loc=LOCATION, scale=SCALE, size=3000, random_state=8)
    shape = gumbel.gev_shape(x)
    assert shape.xi == pytest.approx(xi, abs=0.06)
    assert not shape.gumbel


def test_gev_shape_of_gumbel_maxima_holds_zero():
    shape = gumbel.gev_shape(draw(64, seed=9))
    assert shape.low < 0 < shape.high
    assert shape.gumbel


# Gaussian per cell

def test_gaussian_worst_known_answer():
    fit = gumbel.Gaussian(100.0, 10.0)
    assert fit.worst(1) == pytest.approx(100 + 3.0902 * 10, abs=0.01)
    assert fit.worst(256) == pytest.approx(100 + 4.4702 * 10, abs=0.01)


def test_gaussian_fit_takes_sample_sigma():
    x = stats.norm.rvs(loc=80, scale=20, size=16384, random_state=10)
    fit = gumbel.gaussian_fit(x)
    assert fit.mean == pytest.approx(80, abs=0.5)
    assert fit.sigma == pytest.approx(20, abs=0.5)


# probability plot

def test_probability_plot_positions():
    reduced, ordered = gumbel.probability_plot([3.0, 1.0, 2.0, 5.0, 4.0, 8.0, 7.0, 6.0])
    p = (np.arange(1, 9) - 0.44) / 8.12
    assert list(ordered) == [1, 2, 3, 4, 5, 6, 7, 8]
    assert reduced == pytest.approx(-np.log(-np.log(p)))
    assert reduced[0] == pytest.approx(-np.log(-np.log(0.56 / 8.12)))


def test_probability_plot_of_gumbel_maxima_is_its_line():
    reduced, ordered = gumbel.probability_plot(draw(2000, seed=11))
    slope, intercept = np.polyfit(reduced, ordered, 1)
    assert slope == pytest.approx(SCALE, rel=0.05)
    assert intercept == pytest.approx(LOCATION, abs=0.5)


# input that gives no fit

@pytest.mark.parametrize("fit", [gumbel.moments_fit, gumbel.ml_fit, gumbel.gev_shape, gumbel.probability_plot])
@pytest.mark.parametrize("maxima", [
    [101.0, 105.0, 99.0, 120.0, 110.0, 102.0, 104.0],
    [101.0, 105.0, 99.0, math.nan, 110.0, 102.0, 104.0, 108.0],
    [100.0] * 10,
    [],
])
def test_short_or_garbled_maxima_fail(fit, maxima):
    with pytest.raises(gumbel.GumbelError):
        fit(maxima)


def test_text_maxima_fail():
    with pytest.raises(ValueError):
        gumbel.ml_fit(["101.0", "x"] * 8)


def test_gaussian_needs_two_blocks():
    with pytest.raises(gumbel.GumbelError):
        gumbel.gaussian_fit(np.full(300, 100.0))


# run folders

WORST_CORNER = "sf"


def write_block(folder, drv1, drv0, worst=None, header=True):
    folder.mkdir(parents=True)
    lines = [",".join(gumbel.CELLS_HEADER)] if header else []
    drv = []
    for index, (one, zero) in enumerate(zip(drv1, drv0)):
        states = [value for value in (one, zero) if not math.isnan(value)]
        cell = max(states) if states else math.nan
        drv.append(cell)
        text = ["" if math.isnan(value) else f"{value:.2f}" for value in (one, zero, cell)]
        lines.append(f"{index},{text[0]},{text[1]},{text[2]}")
    (folder / "drv_cells.csv").write_text("\n".join(lines) + "\n")
    drv = np.round(drv, 2)
    worst = np.nanmax(drv) if worst is None else worst
    mean = np.mean(np.nan_to_num(drv, nan=gumbel.SWEEP_FLOOR_MV))
    (folder / "post.log").write_text(f"worst_mv = {worst:.6g}\nmean_mv = {mean:.6g}\n"
                                    f"unswitched_cells = {np.count_nonzero(np.isnan(drv))}\ncells = 256\n")


def cells(rng, offset):
    # folded normal per state, with a few states that never switch
    drv1 = offset + np.abs(rng.normal(0, 30, gumbel.BLOCK_CELLS))
    drv0 = offset + np.abs(rng.normal(0, 30, gumbel.BLOCK_CELLS))
    drv1[rng.random(gumbel.BLOCK_CELLS) < 0.2] = math.nan
    drv0[:2] = math.nan
    drv1[:1] = math.nan
    return drv1, drv0


def make_tree(root, offsets, temperature_offsets={-40.0: 40.0, 27.0: 50.0, 125.0: 60.0}, blocks=64):
    rng = np.random.default_rng(12)
    for corner, offset in offsets.items():
        for sample in range(1, gumbel.SURVEY_BLOCKS + 1):
            write_block(root / f"survey_{corner}/spec/drv/{corner}_sample_{sample}", *cells(rng, offset))
    for temperature, offset in temperature_offsets.items():
        for sample in range(1, blocks + 1):
            name = f"{WORST_CORNER}_temp_{temperature:.1f}_sample_{sample}"
            write_block(root / f"temp_{temperature:g}/spec/drv/{name}", *cells(rng, offset))


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    root = tmp_path_factory.mktemp("drv")
    make_tree(root, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0})
    return root


def test_fit_command_writes_tables_and_plot(tree, tmp_path, capsys):
    table, png = tmp_path / "fit.txt", tmp_path / "gumbel.png"
    assert gumbel.main([str(tree), "--table", str(table), "--plot", str(png)]) == 0
    text = table.read_text()
    assert text == capsys.readouterr().out
    assert "worst corner sf" in text
    for temperature in ("-40", "27", "125"):
        assert f"sf at {temperature} C: 64 blocks, 16384 cells" in text
    assert text.count("| 1 Mbit | 4096 |") == 3
    assert 0 < png.stat().st_size < 100_000


def test_fit_command_names_blocks_run_again(tmp_path, capsys):
    make_tree(tmp_path, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0})
    for folder in ("temp_27/spec/drv/sf_temp_27.0_sample_51", "temp_27/spec/drv/sf_temp_27.0_sample_7",
                   "survey_ff/spec/drv/ff_sample_2"):
        (tmp_path / folder / "rerun.txt").write_text("run again\n")
    assert gumbel.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    survey = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert survey["ff"].endswith("| 1 |") and survey["tt"].endswith("| 0 |")
    lines = {line.split(":")[0]: line for line in text.splitlines() if line.startswith("sf at ")}
    assert lines["sf at 27 C"].endswith(", 2 blocks run again with the trapezoidal rule (samples 7, 51)")
    assert lines["sf at -40 C"].endswith(", 0 blocks run again with the trapezoidal rule")


def test_fit_command_worst_corner(tree, capsys):
    assert gumbel.main([str(tree), "--corner"]) == 0
    assert capsys.readouterr().out == "sf\n"


@pytest.mark.parametrize("offsets, worst", [
    ({"tt": 90.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0}, "tt"),
    ({"tt": 30.0, "ss": 55.0, "ff": 40.0, "sf": 70.0, "fs": 90.0}, "fs"),
])
def test_survey_picks_highest_mean_in_either_order(tmp_path, offsets, worst):
    make_tree(tmp_path, offsets, temperature_offsets={}, blocks=0)
    maxima, found, _ = gumbel.survey(gumbel.find_blocks(tmp_path))
    assert found == worst
    assert maxima[worst].mean() == max(x.mean() for x in maxima.values())


def test_survey_goes_by_mean_not_by_one_block(tmp_path):
    make_tree(tmp_path, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0}, temperature_offsets={}, blocks=0)
    rng = np.random.default_rng(13)
    folder = tmp_path / "survey_tt/spec/drv/tt_sample_1"
    for name in ("drv_cells.csv", "post.log"):
        (folder / name).unlink()
    folder.rmdir()
    drv1, drv0 = cells(rng, 40.0)
    drv1[5] = 200.0
    write_block(folder, drv1, drv0)
    maxima, found, _ = gumbel.survey(gumbel.find_blocks(tmp_path))
    assert maxima["tt"].max() > maxima["sf"].max()
    assert found == "sf"


def fit_fails(root):
    return gumbel.main([str(root)]) == 1


def test_missing_block_fails(tmp_path):
    make_tree(tmp_path, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0}, blocks=63)
    assert fit_fails(tmp_path)


def test_extra_block_fails(tmp_path):
    make_tree(tmp_path, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0}, blocks=65)
    assert fit_fails(tmp_path)


def test_missing_survey_corner_fails(tmp_path):
    make_tree(tmp_path, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0}, temperature_offsets={}, blocks=0)
    with pytest.raises(gumbel.GumbelError):
        gumbel.survey(gumbel.find_blocks(tmp_path))


def test_block_at_another_corner_fails(tmp_path):
    make_tree(tmp_path, {"tt": 40.0, "ss": 55.0, "ff": 30.0, "sf": 70.0, "fs": 60.0}, blocks=0,
              temperature_offsets={27.0: 50.0})
    blocks = gumbel.find_blocks(tmp_path)
    with pytest.raises(gumbel.GumbelError):
        gumbel.temperature_blocks(blocks, "ss")


def test_worst_disagreeing_with_cells_fails(tmp_path):
    rng = np.random.default_rng(14)
    drv1, drv0 = cells(rng, 50.0)
    folder = tmp_path / "tt_sample_1"
    write_block(folder, drv1, drv0, worst=np.nanmax(np.fmax(drv1, drv0)) - 1.0)
    with pytest.raises(gumbel.GumbelError, match="disagrees"):
        gumbel.read_block(folder)


def test_good_block_reads(tmp_path):
    rng = np.random.default_rng(15)
    drv1, drv0 = cells(rng, 50.0)
    folder = tmp_path / "ss_temp_-40.0_sample_3"
    write_block(folder, drv1, drv0, header=False)
    block = gumbel.read_block(folder)
    assert (block.corner, block.temperature, block.sample) == ("ss", -40.0, 3)
    assert block.worst_mv == pytest.approx(np.nanmax(np.fmax(drv1, drv0)), abs=0.005)
    assert np.isnan(block.drv_mv[0]) and np.isfinite(block.drv_mv[1])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("\n3,", "\n3,x", 1),
    lambda text: text.replace("\n3,", "\n3,1.0,", 1),
    lambda text: "\n".join(text.splitlines()[:200]) + "\n",
    lambda text: text + text.splitlines()[-1] + "\n",
    lambda text: "",
])
def test_garbled_cells_file_fails(tmp_path, damage):
    rng = np.random.default_rng(16)
    folder = tmp_path / "tt_sample_1"
    write_block(folder, *cells(rng, 50.0))
    path = folder / "drv_cells.csv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(gumbel.GumbelError):
        gumbel.read_block(folder)


def test_cells_file_with_wrong_larger_state_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    write_block(folder, *cells(np.random.default_rng(17), 50.0))
    path = folder / "drv_cells.csv"
    lines = path.read_text().splitlines()
    row = next(k for k, line in enumerate(lines[1:], 1) if "" not in line.split(",")[1:3])
    index, one, zero, _ = lines[row].split(",")
    lines[row] = f"{index},{one},{zero},{min(float(one), float(zero)):.2f}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gumbel.GumbelError):
        gumbel.read_block(folder)


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("worst_mv", "best_mv"),
    lambda log: log + log.splitlines()[0] + "\n",
    lambda log: re.sub(r"worst_mv = \S+", "worst_mv = nope", log),
    lambda log: re.sub(r"mean_mv = \S+", "mean_mv = 1", log),
    lambda log: re.sub(r"unswitched_cells = (\d+)", lambda m: f"unswitched_cells = {int(m.group(1)) + 1}", log),
    lambda log: log.replace("unswitched_cells", "cells"),
])
def test_missing_or_garbled_printed_figure_fails(tmp_path, damage):
    folder = tmp_path / "tt_sample_1"
    write_block(folder, *cells(np.random.default_rng(18), 50.0))
    log = (folder / "post.log").read_text()
    (folder / "post.log").write_text(damage(log))
    with pytest.raises(gumbel.GumbelError):
        gumbel.read_block(folder)


@pytest.mark.parametrize("name", ["drv_cells.csv", "post.log"])
def test_missing_file_fails(tmp_path, name):
    folder = tmp_path / "tt_sample_1"
    write_block(folder, *cells(np.random.default_rng(19), 50.0))
    (folder / name).unlink()
    with pytest.raises(gumbel.GumbelError, match=f"no {name}"):
        gumbel.read_block(folder)


def test_empty_root_fails(tmp_path):
    assert fit_fails(tmp_path)
