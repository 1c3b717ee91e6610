"""Tests of the BLM extractor (blm.extract, python3 -m blm) and its statistics (blm.stats).

The specification names three: a synthetic flip at a known voltage, unequal cells in both orders
when the worst is picked, and a truncated log that must fail; design review F8 adds a complete log
with no flip. The rest hold every other way a sample can be doubtful to an error.
"""

import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blm import stats  # noqa: E402
from blm.__main__ import main as blm_main  # noqa: E402
from blm.extract import BlmError, extract, flip_point, read_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blm"
VDD, BOUND, STEP = 1.14, -0.57, 0.005


# ---- synthetic run folders -------------------------------------------------------------------

def sweep_points(start=VDD, stop=BOUND, step=STEP):
    """A DC sweep from start down to stop, as ngspice's dc gives it."""
    n = int(round((start - stop) / step)) + 1
    return start - step * np.arange(n)


def cell_nodes(sweep, vflip, width=0.01, vdd=VDD):
    """(high, low) of a cell whose (high - low) crosses zero exactly at vflip, odd about it.

    vflip=None: no flip; the high node sags but stays above the low one.
    """
    if vflip is None:
        high = vdd - 0.3 * (vdd - sweep) / (vdd - BOUND)
        return high, vdd - high - 0.2
    high = 0.5 * vdd + 0.5 * vdd * np.tanh((sweep - vflip) / width)
    return high, vdd - high


def write_dat(path, sweep, high, low, bitline=None, header=False, single=False):
    bitline = sweep if bitline is None else bitline
    columns = [sweep, bitline, high, low] if single else [sweep, bitline, sweep, high, sweep, low]
    lines = []
    if header:
        names = ["v-sweep", "v(blsw)", "v(nh)", "v(nl)"] if single else \
            ["v-sweep", "v(blsw)", "v-sweep", "v(nh)", "v-sweep", "v(nl)"]
        lines.append(" " + "".join(f"{name:<16}" for name in names))
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_log(path, vlow0=-0.12, vlow1=-0.12, bound=BOUND, drop=()):
    text = ["Circuit: * blm at sf_cold, 1.14 v, 0 c", "", "No. of Data Rows : 4001", "code = 4"]
    if "vlow0" not in drop:
        text.append("vlow0 = 3.0e-01")  # an earlier vlow0 that the last one replaces
    for name, value in (("vlow0", vlow0), ("vlow1", vlow1), ("bound", bound)):
        if name not in drop:
            text.append(f"{name} = {value:.6e}")
    text.append("Note: Simulation executed from .control section")
    Path(path).write_text("\n".join(text) + "\n")


def make_run(folder, flip0=-0.0375, flip1=-0.0375, vlow0=-0.12, vlow1=-0.12, stop=BOUND, **log):
    """A run folder: flip0 / flip1 are the flip voltages (None: no flip), stop cuts the sweeps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sweep = sweep_points(stop=stop)
    for d, vflip in ((0, flip0), (1, flip1)):
        write_dat(folder / f"flip{d}.dat", sweep, *cell_nodes(sweep, vflip))
    write_log(folder / "run.log", vlow0, vlow1, **log)
    return folder


def fails(folder, capsys, *words):
    """The command line refuses the folder: exit 1, nothing on stdout, the words on stderr."""
    assert blm_main([str(folder)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("error: blm: ")
    for word in words:
        assert word in err
    with pytest.raises(BlmError):
        extract(folder)
    return err


# ---- the named tests ---------------------------------------------------------------------------

def test_flip_at_known_voltage(tmp_path):
    """Flip at -37.5 mV (between two points 5 mV apart), V_low -120 mV: BLM 82.5 mV."""
    figures = extract(make_run(tmp_path, flip0=-0.0375, flip1=-0.0375, vlow0=-0.120, vlow1=-0.120))
    for d in (0, 1):
        assert abs(figures[f"vflip{d}_mv"] - (-37.5)) <= 0.5 * STEP * 1e3
        assert figures[f"vflip{d}_mv"] == pytest.approx(-37.5, abs=1e-6)  # odd about the flip
        assert figures[f"vlow{d}_mv"] == pytest.approx(-120.0)
        assert figures[f"noflip{d}"] == 0
    assert figures["blm_mv"] == pytest.approx(82.5, abs=1e-6)
    assert figures["blm1_mv"] == pytest.approx(82.5, abs=1e-6)
    assert figures["blm_min_mv"] == pytest.approx(82.5, abs=1e-6)


@pytest.mark.parametrize("vflip", [-0.0375, -0.0361, 0.2123, -0.4987])
def test_abrupt_flip_within_half_a_step(tmp_path, vflip):
    """A cell that snaps over between two points: V_flip within half a step of the truth."""
    sweep = sweep_points()
    high = np.where(sweep > vflip, VDD, -0.02)
    write_dat(tmp_path / "flip0.dat", sweep, high, VDD - high - 0.02)
    write_dat(tmp_path / "flip1.dat", sweep, high, VDD - high - 0.02)
    write_log(tmp_path / "run.log")
    figures = extract(tmp_path)
    assert abs(figures["vflip0_mv"] - 1e3 * vflip) <= 0.5 * STEP * 1e3


@pytest.mark.parametrize("weak", [0, 1])
def test_worst_picked_in_both_orders(tmp_path, weak):
    """Direction `weak` flips later (-80 mV against -30 mV): the minimum is it, blm_mv is still d0."""
    flips = {weak: -0.080, 1 - weak: -0.030}
    figures = extract(make_run(tmp_path, flip0=flips[0], flip1=flips[1], vlow0=-0.12, vlow1=-0.12))
    blm = {d: 1e3 * (flips[d] + 0.12) for d in (0, 1)}
    assert figures["blm_mv"] == pytest.approx(blm[0], abs=1e-6)
    assert figures["blm1_mv"] == pytest.approx(blm[1], abs=1e-6)
    assert figures["blm_min_mv"] == pytest.approx(min(blm.values()), abs=1e-6)
    assert figures["blm_min_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["blm_min_mv"] <= min(figures["blm_mv"], figures["blm1_mv"])


@pytest.mark.parametrize("flip", [-0.0375, None], ids=["flip_before_cut", "no_flip"])
def test_truncated_log_fails(tmp_path, capsys, flip):
    """The sweep stops at -0.2 V of a -0.57 V bound: an error, whether or not it flipped first."""
    folder = make_run(tmp_path, flip0=flip, flip1=-0.0375, stop=-0.2)
    fails(folder, capsys, "truncated", "flip0.dat", "flip1.dat")


def test_complete_log_without_flip(tmp_path):
    """Review F8: no flip down to the bound gives V_flip = bound and BLM = bound - V_low."""
    figures = extract(make_run(tmp_path, flip0=None, flip1=-0.0375, vlow0=-0.15, vlow1=-0.12))
    assert figures["noflip0"] == 1 and figures["noflip1"] == 0
    assert figures["vflip0_mv"] == pytest.approx(1e3 * BOUND)
    assert figures["blm_mv"] == pytest.approx(1e3 * (BOUND + 0.15))
    assert figures["blm_min_mv"] == figures["blm_mv"]


def test_last_point_within_half_a_step_of_the_bound(tmp_path):
    """The bound as printed may differ from the last point by rounding: up to half a step."""
    folder = make_run(tmp_path, flip0=None, bound=BOUND + 0.4 * STEP)
    figures = extract(folder)
    assert figures["vflip0_mv"] == pytest.approx(1e3 * (BOUND + 0.4 * STEP))


# ---- every other doubtful sample is an error ---------------------------------------------------

@pytest.mark.parametrize("name", ["vlow0", "vlow1", "bound"])
def test_missing_log_value_fails(tmp_path, capsys, name):
    fails(make_run(tmp_path, drop=(name,)), capsys, f"no '{name} = ...'")


def test_unparsable_vlow_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write("vlow1 = nan\n")
    fails(folder, capsys, "vlow1", "not a number")


def test_last_vlow_counts(tmp_path):
    """The log holds an earlier vlow0 = 0.3 V; the last one, -0.12 V, is taken."""
    assert extract(make_run(tmp_path))["vlow0_mv"] == pytest.approx(-120.0)


def test_missing_run_log_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    (folder / "run.log").unlink()
    fails(folder, capsys, "run.log: missing")


def test_missing_flip_file_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    (folder / "flip1.dat").unlink()
    fails(folder, capsys, "flip1.dat: missing")


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n \n", "empty"),
    (" 1.14 1.14 1.14 1.14 1.14 0\n", "single point"),
    (" 1.14 1.14 1.14 1.14 1.14 0\n 1.13 1.13 1.13 oops 1.13 0\n", "not a row of numbers"),
    (" 1.14 1.14 1.14 1.14 1.14\n 1.13 1.13 1.13 1.13 1.13\n", "5 columns"),
    (" 1.14 1.14 1.14 1.14 1.14 0\n 1.13 1.13 1.13 1.14\n", "4 columns after 6"),
    (" 1.14 1.14 1.14 1.14 1.14 0\n 1.13 1.13 1.12 1.14 1.13 0\n", "scale columns differ"),
    (" 1.14 1.14 1.14 1.14 1.14 0\n 1.13 1.13 1.13 inf 1.13 0\n", "not a row of numbers"),
])
def test_unparsable_sweep_fails(tmp_path, capsys, text, words):
    folder = make_run(tmp_path)
    (folder / "flip0.dat").write_text(text)
    fails(folder, capsys, words)


def test_non_monotonic_sweep_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    sweep = sweep_points()
    sweep[100], sweep[101] = sweep[101], sweep[100]
    write_dat(folder / "flip1.dat", sweep, *cell_nodes(sweep, -0.0375))
    fails(folder, capsys, "not a strictly falling sweep")


def test_rising_sweep_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    sweep = sweep_points()[::-1]
    write_dat(folder / "flip0.dat", sweep, *cell_nodes(sweep, -0.0375))
    fails(folder, capsys, "not a strictly falling sweep")


def test_sweep_past_the_bound_fails(tmp_path, capsys):
    """Bound and sweep must agree: a sweep a step below the printed bound is an error too."""
    fails(make_run(tmp_path, bound=BOUND + STEP), capsys, "past the bound")


def test_cell_flipped_at_the_start_fails(tmp_path, capsys):
    folder = make_run(tmp_path)
    sweep = sweep_points()
    high, low = cell_nodes(sweep, -0.0375)
    write_dat(folder / "flip0.dat", sweep, low, high)
    fails(folder, capsys, "does not hold its starting state")


def test_header_and_single_scale_are_read(tmp_path):
    """set wr_vecnames (a line of names) and set wr_singlescale (four columns) read the same."""
    make_run(tmp_path)
    sweep = sweep_points()
    write_dat(tmp_path / "flip0.dat", sweep, *cell_nodes(sweep, -0.0375), header=True)
    write_dat(tmp_path / "flip1.dat", sweep, *cell_nodes(sweep, -0.0375), header=True, single=True)
    figures = extract(tmp_path)
    assert figures["blm_mv"] == pytest.approx(82.5, abs=1e-6)
    assert figures["blm1_mv"] == pytest.approx(82.5, abs=1e-6)


def test_bitline_column_is_the_one_interpolated(tmp_path):
    """V_flip is read on v(blsw), not on the sweep source: a bitline 10 mV above the source."""
    make_run(tmp_path)
    sweep = sweep_points()
    write_dat(tmp_path / "flip0.dat", sweep, *cell_nodes(sweep, -0.0375), bitline=sweep + 0.010)
    assert extract(tmp_path)["vflip0_mv"] == pytest.approx(-27.5, abs=1e-6)


def test_flip_point_direct():
    sweep = np.array([1.0, 0.5, 0.0, -0.5])
    assert flip_point(sweep, sweep, np.array([1, 1, 1, 1.0]), np.zeros(4), -0.5) == (-0.5, True)
    vflip, noflip = flip_point(sweep, sweep, np.array([1, 0.6, 0.2, 0]), np.array([0, 0.2, 0.6, 1]), -0.5)
    assert not noflip and vflip == pytest.approx(0.25)


# ---- the committed cases and the command line --------------------------------------------------

def test_committed_example():
    figures = extract(CASES / "example")
    assert figures["vflip0_mv"] == pytest.approx(-100 / 7, abs=1e-9)
    assert figures["blm_mv"] == pytest.approx(150 - 100 / 7, abs=1e-9)
    assert figures["vflip1_mv"] == pytest.approx(-600)
    assert figures["blm1_mv"] == pytest.approx(-460)
    assert figures["blm_min_mv"] == pytest.approx(-460)
    assert (figures["noflip0"], figures["noflip1"]) == (0, 1)
    assert read_sweep(CASES / "example" / "flip1.dat")[0].size == 19  # the header skipped


def test_committed_truncated_case(capsys):
    fails(CASES / "truncated", capsys, "truncated", "flip0.dat", "flip1.dat")


def test_command_line_as_the_post(tmp_path):
    """As the sign-off tool runs it: from the root, no argument, SIGNOFF_DIR set."""
    folder = make_run(tmp_path / "sample", flip0=-0.0375, flip1=-0.080)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "blm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(lines) == ["blm_mv", "blm1_mv", "blm_min_mv", "vflip0_mv", "vflip1_mv",
                           "vlow0_mv", "vlow1_mv", "noflip0", "noflip1"]
    assert float(lines["blm_mv"]) == pytest.approx(82.5)
    assert float(lines["blm_min_mv"]) == pytest.approx(40.0)
    assert lines["noflip0"] == "0"
    assert done.stderr == ""


# ---- statistics --------------------------------------------------------------------------------

def write_samples(root, values, figures=("blm_mv",), post=True):
    """One folder a sample, as the sign-off tool leaves them: run.log and post.log."""
    for i, value in enumerate(values):
        folder = Path(root) / f"ss_cold_sample_{i}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("vlow0 = -1.2e-01\nbound = -5.7e-01\n")
        text = "".join(f"{name} = {float(value)!r}\n" for name in figures)
        (folder / ("post.log" if post else "run.log")).write_text(text)
    return Path(root)


def stats_run(arguments, capsys):
    code = stats.main([str(a) for a in arguments])
    out, err = capsys.readouterr()
    return code, dict(line.split(" = ") for line in out.splitlines()), err


def test_inverse_normal_against_the_standard_library():
    p = np.concatenate([np.logspace(-300, -1, 200), np.linspace(0.001, 0.999, 999),
                        1 - np.logspace(-15, -1, 100)])
    reference = np.array([statistics.NormalDist().inv_cdf(v) for v in p])
    assert np.max(np.abs(stats.inverse_normal(p) - reference)) < 1e-12
    with pytest.raises(ValueError):
        stats.inverse_normal([0.0, 0.5])


def test_filliben_medians():
    m = stats.filliben_medians(5)
    assert m[-1] == pytest.approx(0.5 ** 0.2) and m[0] == pytest.approx(1 - 0.5 ** 0.2)
    assert m[2] == pytest.approx(0.5)
    assert np.allclose(m, 1 - m[::-1])


def test_ppcc_critical_point_matches_filliben_table():
    """The 5 % point for n = 100 Gaussian samples is 0.987 in Filliben's table."""
    rng = np.random.default_rng(2024)
    r = [stats.ppcc(rng.standard_normal(100)) for _ in range(2000)]
    assert np.quantile(r, 0.05) == pytest.approx(0.987, abs=0.0015)


def test_stats_of_a_gaussian_set(tmp_path, capsys):
    rng = np.random.default_rng(6)
    values = 100.0 + 15.0 * rng.standard_normal(200)
    root = write_samples(tmp_path, values, figures=("blm_mv", "blm1_mv", "blm_min_mv"))
    code, out, err = stats_run([root], capsys)
    assert code == 0, err
    assert int(out["blm_count"]) == 200
    assert float(out["blm_mean_mv"]) == pytest.approx(np.mean(values), abs=1e-4)
    assert float(out["blm_sigma_mv"]) == pytest.approx(np.std(values, ddof=1), abs=1e-4)
    assert float(out["blm_mu_sigma"]) == pytest.approx(np.mean(values) / np.std(values, ddof=1), abs=1e-4)
    assert float(out["blm_mean_mv"]) == pytest.approx(100.0, abs=3 * 15 / np.sqrt(200))
    assert float(out["blm_sigma_mv"]) == pytest.approx(15.0, rel=0.15)
    assert float(out["blm_ppcc"]) > 0.99
    assert set(out) == {f"{stem}_{s}" for stem in ("blm", "blm1", "blm_min")
                        for s in ("count", "mean_mv", "sigma_mv", "mu_sigma", "ppcc")}


def test_stats_of_a_bimodal_set_has_a_lower_ppcc(tmp_path, capsys):
    rng = np.random.default_rng(6)
    gaussian = 100.0 + 15.0 * rng.standard_normal(200)
    bimodal = np.concatenate([60.0 + 5.0 * rng.standard_normal(100), 140.0 + 5.0 * rng.standard_normal(100)])
    code, out, _ = stats_run([write_samples(tmp_path / "b", bimodal)], capsys)
    assert code == 0
    assert float(out["blm_ppcc"]) < 0.97
    assert float(out["blm_ppcc"]) < stats.ppcc(gaussian) - 0.02


def test_stats_from_a_list_of_files(tmp_path, capsys):
    """Files are grouped by folder: a sample's run.log and post.log are one sample."""
    root = write_samples(tmp_path, [10.0, 12.0, 14.0, 16.0])
    files = sorted(root.rglob("*.log"))
    assert len(files) == 8
    code, out, _ = stats_run(files, capsys)
    assert code == 0
    assert out["blm_count"] == "4"
    assert float(out["blm_mean_mv"]) == pytest.approx(13.0)
    assert float(out["blm_sigma_mv"]) == pytest.approx(np.std([10, 12, 14, 16], ddof=1), abs=1e-4)


def test_stats_figures_in_run_log(tmp_path, capsys):
    code, out, _ = stats_run([write_samples(tmp_path, [1.0, 2.0, 4.0], post=False)], capsys)
    assert code == 0 and out["blm_count"] == "3"


@pytest.mark.parametrize("n", [0, 1, 2])
def test_stats_refuse_fewer_than_three(tmp_path, capsys, n):
    (tmp_path / "empty.txt").write_text("")
    root = write_samples(tmp_path / "s", [1.0, 2.0][:n]) if n else tmp_path / "empty.txt"
    code, out, err = stats_run([root], capsys)
    assert code == 1 and out == {}
    assert err.startswith("error: blm.stats: ")


def test_stats_refuse_an_unparsable_value(tmp_path, capsys):
    root = write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (root / "ss_cold_sample_2" / "post.log").write_text("blm_mv = nan\n")
    code, out, err = stats_run([root], capsys)
    assert code == 1 and "not a number" in err


def test_stats_refuse_a_sample_without_its_value(tmp_path, capsys):
    """A sample whose post failed is never dropped (review F8)."""
    root = write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (root / "ss_cold_sample_1" / "post.log").unlink()
    code, _, err = stats_run([root], capsys)
    assert code == 1 and "no blm_mv" in err


def test_stats_refuse_a_figure_in_some_samples_only(tmp_path, capsys):
    root = write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    with open(root / "ss_cold_sample_3" / "post.log", "a") as log:
        log.write("blm1_mv = 5.0\n")
    code, _, err = stats_run([root], capsys)
    assert code == 1 and "blm1_mv is in 1 of 4" in err


def test_stats_refuse_logs_that_disagree(tmp_path, capsys):
    root = write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    with open(root / "ss_cold_sample_0" / "run.log", "a") as log:
        log.write("blm_mv = 9.0\n")
    code, _, err = stats_run([root], capsys)
    assert code == 1 and "but" in err


def test_stats_refuse_zero_sigma(tmp_path, capsys):
    code, _, err = stats_run([write_samples(tmp_path, [5.0, 5.0, 5.0])], capsys)
    assert code == 1 and "sigma is zero" in err


def test_stats_refuse_a_missing_path(tmp_path, capsys):
    code, _, err = stats_run([tmp_path / "nowhere"], capsys)
    assert code == 1 and "no such file or folder" in err


def test_stats_command_line(tmp_path):
    root = write_samples(tmp_path, [10.0, 12.0, 14.0])
    done = subprocess.run([sys.executable, "-m", "blm.stats", str(root)], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert "blm_mu_sigma = 6.0000" in done.stdout
    assert done.stderr == ""


# ---------------------------------------------------------------- write-yield extrapolation
def sample_folders(root, values, where="ss_cold"):
    for i, v in enumerate(values, start=1):
        d = root / f"{where}_sample_{i}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"blm_mv = {v:.6f}\n")
    return root


def test_extrapolates_a_gaussian_sample(tmp_path, capsys):
    """200 Gaussian BLM values, mu/sigma about 10: a bit fails with Phi(-mu/sigma)."""
    from blm.extrapolate import main as extrapolate
    x = 200.0 + 20.0 * stats.inverse_normal(stats.filliben_medians(200))
    assert extrapolate([str(sample_folders(tmp_path, x))]) == 0
    out = capsys.readouterr().out
    mu_sigma = float(out.split("blm_mu_sigma = ")[1].split()[0])
    bit = float(out.split("blm_log10_bit_fail = ")[1].split()[0])
    assert mu_sigma == pytest.approx(10.0, abs=0.2)
    assert bit == pytest.approx(math.log10(0.5 * math.erfc(mu_sigma / math.sqrt(2))), abs=0.01)


def test_no_extrapolation_from_a_skewed_sample(tmp_path, capsys):
    """A sample whose normal-probability plot bends (exponential tail) gets no number."""
    from blm.extrapolate import main as extrapolate
    x = 150.0 + 30.0 * np.random.default_rng(7).exponential(size=200)
    assert extrapolate([str(sample_folders(tmp_path, x))]) == 0
    out = capsys.readouterr().out
    assert "no extrapolation (ppcc below" in out and "log10_bit_fail" not in out


# ---- the blm bench's replay of the control's lines ---------------------------------------------

def blm_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("blm_bench", ROOT / "benches" / "blm.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_thinned_line_stays_within_tolerance():
    """The recorded lines are replayed from fewer points: every simulated point within TOL."""
    bench = blm_bench()
    ts = list(np.cumsum(np.random.default_rng(3).uniform(0.01, 0.2, 2000)))
    vs = [1.14 / (1 + math.exp(-(t - 50) / 0.4)) + 0.003 * math.sin(t) for t in ts]
    pts = bench.thin(ts, vs)
    assert len(pts) < len(ts) / 4
    px, pv = zip(*pts)
    assert max(abs(np.interp(t, px, pv) - v) for t, v in zip(ts, vs)) <= bench.TOL + 1e-12


# ---- the blm bench's code search ---------------------------------------------------------------

def linear(passes):
    """The FSM's own search: the first code from 0 that passes, or None."""
    return next((c for c in range(8) if passes(c)), None)


@pytest.mark.parametrize("first", range(8))
@pytest.mark.parametrize("boundary", range(9))
def test_search_finds_the_linear_code(first, boundary):
    """Where pass(c) is monotonic (codes from `boundary` up pass; 8: none), the search from any
    first code ends on the FSM's code, and the code below it was run and failed."""
    def passes(c):
        return c >= boundary
    calls = []
    code, tried = blm_bench().search(first, lambda c, expect: calls.append((c, expect))
                                     or passes(c))
    assert code == linear(passes)
    assert tried == [c for c, _ in calls] and len(set(tried)) == len(tried)
    if code is not None and code > 0:
        assert code - 1 in tried and not passes(code - 1)
    assert code is None or code in tried


def test_search_from_the_nominal_code_runs_two_decks():
    """A die whose code is the nominal die's runs that code and the one below, no more; the
    one below is run as a failing code is expected to be (the short deck first)."""
    code, tried = blm_bench().search(3, lambda c, expect: c >= 3)
    assert (code, tried) == (3, [3, 2])
    expects = []
    blm_bench().search(3, lambda c, expect: expects.append(expect) or c >= 3)
    assert expects == [True, False]


def test_search_steps_up_and_down():
    bench = blm_bench()
    assert bench.search(3, lambda c, e: c >= 5) == (5, [3, 4, 5])
    assert bench.search(3, lambda c, e: c >= 1) == (1, [3, 2, 1, 0])
    assert bench.search(3, lambda c, e: c >= 0) == (0, [3, 2, 1, 0])
    assert bench.search(6, lambda c, e: False) == (None, [6, 7])
    assert bench.search(7, lambda c, e: c >= 7) == (7, [7, 6])


def test_search_rests_on_monotonic_passes():
    """Where a die passed a code and failed a higher one (not monotonic), the search from above
    stops on the higher boundary: what the search assumes, as its comment says."""
    def passes(c):
        return c in (1, 4, 5, 6, 7)
    code, _ = blm_bench().search(5, lambda c, e: passes(c))
    assert linear(passes) == 1 and code == 4


# ---- the blm bench's rail figures on the nominal die -------------------------------------------

def rail_write(depth=0.25, rise=0.03, pre=0.01, vdd=1.14, dt=0.01e-9):
    """A synthetic write at code 7: BOOST rises at 2 ns, the plate falls through VDD/2 at
    2.3 ns, NBL falls from pre by depth to its lowest at 3 ns, climbs by rise until 7 ns and
    sags 5 mV before the wordline falls at 8 ns; after it, NBL jumps up."""
    ts = [k * dt for k in range(int(10e-9 / dt) + 1)]
    def ramp(t, t0, t1, v0, v1):
        return v0 if t <= t0 else v1 if t >= t1 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    boost = [ramp(t, 1.9e-9, 2.1e-9, 0, vdd) for t in ts]
    plate = [ramp(t, 2.2e-9, 2.4e-9, vdd, 0) for t in ts]
    wl = [ramp(t, 2.4e-9, 2.6e-9, 0, vdd) - ramp(t, 7.9e-9, 8.1e-9, 0, vdd) for t in ts]
    low = pre - depth
    nbl = []
    for t in ts:
        if t < 2.2e-9:
            v = pre - 0.002 * (2.2e-9 - t) / 2.2e-9     # creeping up to pre before the plates
        elif t < 3e-9:
            v = ramp(t, 2.2e-9, 3e-9, pre, low)
        elif t < 7e-9:
            v = ramp(t, 3e-9, 7e-9, low, low + rise)
        elif t < 8.5e-9:
            v = ramp(t, 7e-9, 8e-9, low + rise, low + rise - 0.005)
        else:
            v = 0.2                                      # after the wordline: not counted
        nbl.append(v)
    return ts, nbl, wl, boost, plate


def test_rail_figures_of_a_known_write():
    ts, nbl, wl, boost, plate = rail_write()
    depth, rise = blm_bench().rail_figures(ts, nbl, wl, boost, plate, 0.57, 0.0)
    assert depth == pytest.approx(0.25, abs=1e-6)
    assert rise == pytest.approx(0.03, abs=1e-6)


def test_rail_rise_counts_only_after_the_lowest_point():
    """A bump before the lowest point (the plates still falling) is not a rise."""
    ts, nbl, wl, boost, plate = rail_write(rise=0.0)
    nbl = [v + (0.02 if 2.5e-9 < t < 2.6e-9 else 0.0) for t, v in zip(ts, nbl)]
    depth, rise = blm_bench().rail_figures(ts, nbl, wl, boost, plate, 0.57, 0.0)
    assert rise == pytest.approx(0.0, abs=1e-6)


def test_rail_figures_fail_without_a_plate_fall(capsys):
    ts, nbl, wl, boost, plate = rail_write()
    with pytest.raises(SystemExit):
        blm_bench().rail_figures(ts, nbl, wl, boost, [1.14] * len(ts), 0.57, 0.0)


def test_crossing_interpolates():
    bench = blm_bench()
    ts, vs = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert bench.crossing(ts, vs, 0.25, True, 0.0) == pytest.approx(0.25)
    assert bench.crossing(ts, vs, 0.25, False, 0.0) == pytest.approx(1.75)
    assert bench.crossing(ts, vs, 0.25, True, 1.0) == pytest.approx(2.25)
    assert bench.crossing(ts, vs, 2.0, True, 0.0) is None


@pytest.mark.parametrize("lines, nominal", [(".param MC_MM_SWITCH=0\n", True),
                                            (".param MC_MM_SWITCH=1\n", False)])
def test_nominal_die_read_from_the_header(tmp_path, monkeypatch, lines, nominal):
    (tmp_path / "h.spice").write_text("* tt\n" + lines + ".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    assert blm_bench().nominal_die() is nominal


@pytest.mark.parametrize("lines", ["", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n",
                                   ".param MC_MM_SWITCH={x}\n"])
def test_nominal_die_untold_fails(tmp_path, monkeypatch, lines):
    (tmp_path / "h.spice").write_text("* tt\n" + lines)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    with pytest.raises(SystemExit, match="does not tell a sample"):
        blm_bench().nominal_die()


@pytest.mark.parametrize("first", range(8))
def test_search_tree_walks_as_the_search(first):
    """The deck runs search's decisions as a tree: walked with any outcomes (monotonic or not),
    it tests the codes search tests, in the same order and with the same expectations, and
    ends on the same code."""
    bench = blm_bench()
    tree = bench.search_tree(first)
    for bits in range(256):
        def passes(c, bits=bits):
            return bool((bits >> c) & 1)
        walked, node = [], tree
        while node[0] == "test":
            _, c, expect, on_pass, on_fail = node
            walked.append((c, expect))
            node = on_pass if passes(c) else on_fail
        asked = []
        code, _ = bench.search(first, lambda c, e: asked.append((c, e)) or passes(c))
        assert walked == asked and node == ("done", code)
