import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import loop

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("strobes", ROOT / "benches" / "strobes.py")
strobes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strobes)

VDD = 1.8
VCMO = 0.9
US = 1e-6
NS = 1e-9
NAMES = ("time",) + strobes.COLUMNS


class Wave:
    def __init__(self, value):
        self.points = [(0.0, value)]

    def to(self, start, end, value):
        self.points += [(start, self.points[-1][1]), (end, value)]

    def shift(self, start, end, step):
        self.to(start, end, self.points[-1][1] + step)

    def sample(self, time):
        knots, values = zip(*self.points)
        return np.interp(time, knots, values)


def cycle(z=0.1, x=0.0, u=0.0, cm=0.0, bit=None, rst=False, flip=False, glitch=False, latch_follows=True,
          latch_delay=4 * NS, slip=False):
    if bit is None:
        bit = 1 if z >= 0 else -1
    return dict(z=z, x=x, u=u, cm=cm, bit=bit, rst=rst, flip=flip, glitch=glitch, latch_follows=latch_follows,
                latch_delay=latch_delay, slip=slip)


def build(cycles, seed=3):
    # uneven steps of 0.5 to 3 ns, as a transient solver leaves them
    steps = np.random.default_rng(seed).uniform(0.5 * NS, 3 * NS, int(len(cycles) * US / (0.5 * NS)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < len(cycles) * US]

    waves = {name: Wave(0.0) for name in strobes.COLUMNS}
    for name in ("oa", "ob", "vdd"):
        waves[name] = Wave(VDD)
    waves["vcmo"] = Wave(VCMO)
    for name, level in (("outp", VCMO), ("outn", VCMO), ("inp", 0.4), ("inn", 0.4), ("gp", 0.6), ("gn", 0.6)):
        waves[name] = Wave(level)

    series = 0
    for number, this in enumerate(cycles):
        base = number * US

        # series switches: SA and SB take turns, closed from early in the cycle until after the
        # strobe; a slip hands over to the other switch after the strobe
        if not this["rst"]:
            held, other = ("sa", "sb") if series % 2 == 0 else ("sb", "sa")
            series += 1
            waves[held].to(base + 16 * NS, base + 17 * NS, VDD)
            opens = base + 0.5 * US + 40 * NS
            if this["slip"]:
                waves[held].to(opens - 5 * NS, opens - 4 * NS, 0.0)
                waves[other].to(opens - 5 * NS, opens - 4 * NS, VDD)
                waves[other].to(opens, opens + NS, 0.0)
            else:
                waves[held].to(opens, opens + NS, 0.0)

        # analog values, held through the strobe's rise
        at = base + 0.1 * US
        waves["outp"].to(at, at + NS, VCMO + this["cm"] + this["x"] / 2)
        waves["outn"].to(at, at + NS, VCMO + this["cm"] - this["x"] / 2)
        waves["inp"].to(at, at + NS, 0.4 + this["u"] / 2)
        waves["inn"].to(at, at + NS, 0.4 - this["u"] / 2)
        waves["gp"].to(at, at + NS, 0.6 + this["z"] / 2)
        waves["gn"].to(at, at + NS, 0.6 - this["z"] / 2)
        at = base + 0.2 * US
        waves["rst"].to(at, at + NS, VDD if this["rst"] else 0.0)

        # strobe and comparator outputs
        rise = base + 0.5 * US
        waves["pc"].to(rise, rise + NS, VDD)
        waves["pc"].to(rise + 30 * NS, rise + 31 * NS, 0.0)
        bit = this["bit"]
        if bit == 0:
            waves["oa"].to(rise + 2 * NS, rise + 4 * NS, 0.6 * VDD)
        else:
            falling, other = ("oa", "ob") if bit > 0 else ("ob", "oa")
            waves[falling].to(rise + 2 * NS, rise + 4 * NS, 0.0)
            if this["flip"]:
                waves[falling].to(rise + 15 * NS, rise + 17 * NS, VDD)
                waves[other].to(rise + 15 * NS, rise + 17 * NS, 0.0)
        waves["oa"].to(rise + 32 * NS, rise + 34 * NS, VDD)
        waves["ob"].to(rise + 32 * NS, rise + 34 * NS, VDD)

        # latch output
        if bit != 0:
            held = -bit if this["flip"] and this["latch_follows"] else bit
            delay = this["latch_delay"]
            waves["v"].to(rise + delay, rise + delay + 2 * NS, VDD if held > 0 else 0.0)
            if this["glitch"]:
                wrong = 0.0 if held > 0 else VDD
                right = VDD - wrong
                waves["v"].to(base + 0.8 * US, base + 0.8 * US + NS, wrong)
                waves["v"].to(base + 0.82 * US, base + 0.82 * US + NS, right)

        # the loop moves on after the decision, before the strobe ends
        at = rise + 20 * NS
        waves["outp"].shift(at, at + NS, 0.05)
        waves["outn"].shift(at, at + NS, -0.03)
        waves["gp"].shift(at, at + NS, 0.02)
        waves["inp"].shift(at, at + NS, 0.01)

    columns = {name: wave.sample(time) for name, wave in waves.items()}
    columns["time"] = time
    return columns


def conversions(*bodies, idle=()):
    cycles = list(idle)
    for body in bodies:
        cycles.append(cycle(z=-0.05, cm=0.05, rst=True))
        cycles += body
    return cycles


def plain(count, seed=1, **fields):
    # random loop values, each decision the sign of its own gate voltage
    rng = np.random.default_rng(seed)
    return [cycle(z=rng.uniform(-0.2, 0.2), x=rng.uniform(-0.3, 0.3), u=rng.uniform(-0.5, 0.5), **fields)
            for _ in range(count)]


def write(path, columns, names=NAMES, digits=13):
    header = " ".join(names)
    data = np.column_stack([columns[strobes.column_name(name)] for name in names])
    np.savetxt(path, data, fmt=f"%.{digits - 1}e", header=header, comments="")
    return path


def figures(tmp_path, cycles, **options):
    return strobes.figures(write(tmp_path / "strobes.dat", build(cycles), **options))


def test_clean_record_has_no_flips(tmp_path):
    values = figures(tmp_path, conversions(plain(12, seed=1), plain(12, seed=2)))
    assert values["flips"] == 0
    assert values["undecided"] == 0


def test_known_flips_of_every_kind(tmp_path):
    first = plain(12, seed=1)
    second = plain(12, seed=2)
    first[3] = cycle(z=0.1, x=0.1, bit=1, flip=True, glitch=True)
    first[7] = cycle(z=-0.1, x=-0.2, bit=-1, flip=True)
    second[5] = cycle(z=0.08, x=0.05, glitch=True)
    values = figures(tmp_path, conversions(first, second))
    assert values["flips"] == 3
    assert values["undecided"] == 0


@pytest.mark.parametrize("follows", [True, False])
@pytest.mark.parametrize("bit", [1, -1])
def test_a_change_counts_alike_in_both_directions(tmp_path, bit, follows):
    body = plain(24, seed=4)
    body[6] = cycle(z=0.1 * bit, x=0.2, bit=bit, flip=True, latch_follows=follows)
    assert figures(tmp_path, conversions(body))["flips"] == 1


@pytest.mark.parametrize("bit", [1, -1])
def test_latch_disagreeing_after_the_strobe_is_a_flip(tmp_path, bit):
    body = plain(24, seed=4)
    body[9] = cycle(z=0.1 * bit, x=-0.1, bit=bit, glitch=True)
    assert figures(tmp_path, conversions(body))["flips"] == 1


def test_latch_that_follows_late_is_a_flip(tmp_path):
    # the decision is seen 3 to 6 ns after the rise, so a latch at 6 ns is in time and one at 17 ns is not
    body = plain(24, seed=4)
    body[8] = cycle(z=-0.1, x=0.1)
    body[9] = cycle(z=0.1, x=0.1, latch_delay=4.5 * NS)
    body[10] = cycle(z=-0.1, x=0.1)
    body[11] = cycle(z=0.1, x=0.1, latch_delay=16 * NS)
    assert figures(tmp_path, conversions(body))["flips"] == 1


def test_clean_record_has_no_slips(tmp_path):
    assert figures(tmp_path, conversions(plain(12, seed=1), plain(12, seed=2)))["slips"] == 0


@pytest.mark.parametrize("where", [4, 5])
def test_slip_counts_in_both_directions(tmp_path, where):
    # an even cycle holds SA and hands over to SB, an odd one the other way round
    body = plain(24, seed=4)
    body[where] = cycle(z=0.1, x=0.1, slip=True)
    values = figures(tmp_path, conversions(body))
    assert values["slips"] == 1
    assert values["flips"] == 0


def test_known_slips_in_two_conversions(tmp_path):
    first = plain(12, seed=1)
    second = plain(12, seed=2)
    first[2] = cycle(z=0.1, slip=True)
    first[9] = cycle(z=-0.1, slip=True)
    second[6] = cycle(z=0.05, slip=True)
    assert figures(tmp_path, conversions(first, second))["slips"] == 3


def test_switch_held_through_two_strobes_is_a_slip(tmp_path):
    columns = build(conversions(plain(24, seed=6)))
    time = columns["time"]
    # sb stays open in the cycle from 8 us, so sa, closed at 7.5 us, is the one closed at 8.5 us too
    window = (time > 8.0 * US) & (time < 9.0 * US)
    columns["sa"] = np.where(window, VDD, columns["sa"])
    columns["sb"] = np.where(window, 0.0, columns["sb"])
    assert strobes.figures(write(tmp_path / "strobes.dat", columns))["slips"] >= 1


def test_undecided_strobe_is_no_flip(tmp_path):
    body = plain(24, seed=5)
    body[10] = cycle(z=0.001, x=0.1, bit=0)
    values = figures(tmp_path, conversions(body))
    assert values["undecided"] == 1
    assert values["flips"] == 0


@pytest.mark.parametrize("offsets", [(0.003, 0.007), (0.007, 0.003)])
def test_common_mode_at_start_takes_the_worst_conversion(tmp_path, offsets):
    bodies = []
    for seed, offset in enumerate(offsets):
        body = plain(12, seed=seed + 10, cm=0.02)
        body[0]["cm"] = offset
        bodies.append(body)
    values = figures(tmp_path, conversions(*bodies, idle=plain(3, seed=9, cm=0.08)))
    assert values["cm_start_mv"] == pytest.approx(7.0, abs=1e-6)


def loop_record(g, inputs=(-0.675, 0.675, 0.0), cycles=32):
    # the model's z and x in volts: attenuation 0.085, VREF = 0.8 V
    bodies = []
    for u in inputs:
        bits, zs, xs = loop.run(u, cycles, g=g, ab=0.95, c=1.01)
        bodies.append([cycle(z=0.085 * 0.8 * z, x=0.8 * x, u=0.8 * u, bit=int(bit))
                       for z, x, bit in zip(zs, xs, bits[1:])])
    return conversions(*bodies)


def test_fit_recovers_the_loop_gain(tmp_path):
    values = figures(tmp_path, loop_record(1.02))
    assert values["g_fit"] == pytest.approx(1.02, rel=0.005)
    assert values["fit_rms_mv"] < 1e-3
    assert values["flips"] == 0 and values["undecided"] == 0


def test_fit_follows_a_different_gain(tmp_path):
    values = figures(tmp_path, loop_record(1.0))
    assert values["g_fit"] == pytest.approx(1.0, rel=0.005)
    assert values["g_fit"] != pytest.approx(1.02, rel=0.005)


def test_record_written_with_seven_digits(tmp_path):
    values = figures(tmp_path, loop_record(1.02), digits=7)
    assert values["g_fit"] == pytest.approx(1.02, rel=0.005)
    assert values["flips"] == 0


def test_fit_drops_cycles_around_an_undecided_strobe(tmp_path):
    cycles = loop_record(1.02)
    cycles[10]["bit"] = 0
    values = figures(tmp_path, cycles)
    assert values["undecided"] == 1
    assert values["g_fit"] == pytest.approx(1.02, rel=0.005)


def test_fit_with_too_few_cycles_fails(tmp_path):
    with pytest.raises(ValueError, match="cycles"):
        figures(tmp_path, loop_record(1.02, inputs=(0.3,), cycles=19))


def test_column_order_and_names_do_not_matter(tmp_path):
    cycles = loop_record(1.02)
    names = ("time",) + tuple(f"v({name})" for name in reversed(strobes.COLUMNS))
    assert figures(tmp_path, cycles) == figures(tmp_path, cycles, names=names)


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.fixture
def good_record(tmp_path):
    return write(tmp_path / "strobes.dat", build(conversions(plain(24, seed=6))))


def test_good_record_reads(good_record):
    assert strobes.figures(good_record)["flips"] == 0


@pytest.mark.parametrize("old, new", [
    ("\n", "\n0.0 1.0x " + "1.0 " * 14 + "\n"),
    (" outn ", " "),
    (" sb", " "),
    (" vdd", " vdd rst"),
    ("time", "t"),
])
def test_garbled_record_fails(good_record, old, new):
    garble(good_record, old, new)
    with pytest.raises(ValueError):
        strobes.figures(good_record)


def test_value_that_is_not_finite_fails(good_record):
    lines = good_record.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " ".join(fields)
    good_record.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        strobes.figures(good_record)


def test_short_line_fails(good_record):
    lines = good_record.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    good_record.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        strobes.figures(good_record)


def test_repeated_time_is_read_and_backward_time_fails(good_record):
    lines = good_record.read_text().splitlines()
    good_record.write_text("\n".join(lines[:300] + [lines[299]] + lines[300:]) + "\n")
    assert strobes.figures(good_record)["flips"] == 0
    good_record.write_text("\n".join(lines[:300] + [lines[298]] + lines[300:]) + "\n")
    with pytest.raises(ValueError, match="backwards"):
        strobes.figures(good_record)


def test_empty_and_header_only_records_fail(tmp_path):
    path = tmp_path / "strobes.dat"
    path.write_text("")
    with pytest.raises(ValueError):
        strobes.figures(path)
    path.write_text(" ".join(NAMES) + "\n")
    with pytest.raises(ValueError):
        strobes.figures(path)


def test_supply_ramp_is_left_out(tmp_path):
    # rst and pc toggle at random while vdd ramps over the first two cycles
    columns = build(conversions(plain(24, seed=1), idle=[cycle(), cycle()]))
    time = columns["time"]
    columns["vdd"] = np.minimum(VDD, VDD * time / (2 * US))
    low = time < 1.7 * US
    rng = np.random.default_rng(5)
    for name in ("rst", "pc", "oa", "ob"):
        columns[name] = np.where(low, rng.uniform(0, columns["vdd"]), columns[name])
    values = strobes.figures(write(tmp_path / "strobes.dat", columns))
    clean = figures(tmp_path, conversions(plain(24, seed=1), idle=[cycle(), cycle()]))
    assert values == clean


def test_record_with_a_dead_supply_fails(tmp_path):
    columns = build(conversions(plain(24, seed=1)))
    columns["vdd"] = np.zeros_like(columns["vdd"])
    with pytest.raises(ValueError):
        strobes.figures(write(tmp_path / "strobes.dat", columns))


def test_record_without_a_reset_fall_fails(tmp_path):
    with pytest.raises(ValueError, match="rst"):
        figures(tmp_path, plain(30, seed=7))


def test_record_without_strobes_fails(tmp_path):
    columns = build(conversions(plain(24, seed=6)))
    columns["pc"] = np.zeros_like(columns["pc"])
    with pytest.raises(ValueError, match="strobe"):
        strobes.figures(write(tmp_path / "strobes.dat", columns))


def run_script(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_prints_the_figures(good_record):
    result = run_script("strobes.py", good_record.parent)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["flips", "slips", "undecided", "cm_start_mv", "g_fit", "fit_rms_mv"]
    assert "flips = 0\n" in result.stdout


def test_script_fails_without_a_record(tmp_path):
    result = run_script("strobes.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "strobes.dat" in result.stderr


def codes_log(folder, mid=48):
    (folder / "run.log").write_text(f"dout_neg = -29491\ndout_pos = 29491\ndout_mid = {mid}\n")


def test_conversion_figures_prints_every_figure(good_record):
    codes_log(good_record.parent)
    result = run_script("conversion_figures.py", good_record.parent, "12")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "mid_err_lsb = 3.0000"
    assert [line.split(" = ")[0] for line in lines[1:]] == ["offset_codes", "gain_err_pct", "flips", "slips",
                                                             "undecided", "cm_start_mv", "g_fit", "fit_rms_mv"]
    assert "offset_codes = 48" in lines


def test_conversion_figures_fails_on_a_bad_record(good_record):
    codes_log(good_record.parent)
    garble(good_record, " inp ", " ")
    result = run_script("conversion_figures.py", good_record.parent, "12")
    assert result.returncode == 1
    assert result.stdout == ""


def test_conversion_figures_fails_without_run_log(good_record):
    result = run_script("conversion_figures.py", good_record.parent, "8")
    assert result.returncode == 1
    assert result.stdout == ""
