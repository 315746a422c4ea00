"""Offset and decision bench tests"""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from vestile.cells import column
from vestile.measure import MeasureError
from vestile.measure.offset import offset_mv
from vestile.measure.stats import figure_in

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
OFFSET = "benches/offset.sp"
DECISION = "benches/decision.sp"
INSTANCE = "Xsense inp inn sae q qb vdd 0 sense_latch"
SWAPPED = "Xsense inn inp sae qb q vdd 0 sense_latch"
VDD = 1.2


def ideal_cell(folder, **params):
    """The behavioural sense_latch of tests/cases with its parameters set."""
    text = (CASES / "ideal_sense_latch.spice").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(params:.*\b{name})=\S+", rf"\g<1>={value}", text)
        assert count == 1, f"ideal_sense_latch.spice has no parameter {name}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sense_latch.spice"
    path.write_text(text)
    return path


def deck_text(deck, params=None, swap=False):
    """A bench deck with some of its parameters set and, if asked, INP with INN and Q with QB swapped."""
    text = (ROOT / deck).read_text()
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.M)
        assert count == 1, f"{deck} has no line .param {name}="
    if swap:
        assert text.count(INSTANCE) == 1, f"{deck} has no line {INSTANCE}"
        text = text.replace(INSTANCE, SWAPPED)
    return text


def plain_run(folder, deck, cell, params=None, swap=False):
    """One ngspice run of a bench on a cell without models, as signoff would lay it out."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck_text(deck, params, swap).split("\n", 1)
    (folder / "column.spice").write_text(column.spice())
    (folder / "run.sp").write_text(f"{title}\n.param vdd={VDD}\n.include column.spice\n.include {cell}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed in {folder}:\n{result.stderr[-2000:]}"
    return folder


def figures(folder, *names):
    return {name: figure_in(folder, name) for name in names}


def ideal_offset(tmp_path, name, cell=None, params=None, swap=False):
    cell = cell or {}
    folder = tmp_path / name
    run = plain_run(folder, OFFSET, ideal_cell(folder, **cell), params, swap)
    found = {"offset_mv": offset_mv(run), **figures(run, "steps", "transients", "undecided")}
    print(f"{name}: cell {cell}, deck {params or {}}{', swapped' if swap else ''}: {found}")
    return found


# Stopping rule

@pytest.mark.parametrize("bracket, resolution, steps", [
    # 2 * 256 mV halves to exactly 0.5 mV in 10 steps, a wider bracket takes 11
    ("256m", "0.5m", 10), ("256.1m", "0.5m", 11),
    ("4m", "0.5m", 4), ("4.01m", "0.5m", 5),
    ("256m", "1m", 9), ("255.9m", "1m", 9),
])
def test_bisection_stops_at_the_resolution(tmp_path, bracket, resolution, steps):
    found = ideal_offset(tmp_path, "stop", {"offset": "1.3m"}, {"bracket": bracket, "resolution": resolution})

    # one search from each old value of Q, after two bracket checks each
    assert found["steps"] == 2 * steps
    assert found["transients"] == 2 * steps + 4
    assert found["undecided"] == 0
    assert abs(found["offset_mv"] - 1.3) <= float(resolution[:-1]) / 2 + 1e-9


# Sign

@pytest.mark.parametrize("offset", [7.3, -7.3])
def test_known_offset_keeps_its_sign(tmp_path, offset):
    cell = {"offset": f"{offset}m", "hysteresis": "2m"}
    straight = ideal_offset(tmp_path, "straight", cell)
    swapped = ideal_offset(tmp_path, "swapped", cell, swap=True)
    assert straight["offset_mv"] == pytest.approx(offset, abs=0.25)
    assert swapped["offset_mv"] == pytest.approx(-offset, abs=0.25)

    # check the two searches straddle the offset by the hysteresis
    hysteresis = figure_in(tmp_path / "straight", "hysteresis_mv")
    print(f"hysteresis {hysteresis} mV")
    assert hysteresis == pytest.approx(2.0, abs=0.5)


# Bracket and full level

@pytest.mark.parametrize("offset, expected", [
    ("255.6m", 255.6), ("256.4m", 1000.0), ("-255.6m", -255.6), ("-256.4m", -1000.0)])
def test_offset_past_the_bracket_prints_beyond_the_limit(tmp_path, offset, expected):
    found = ideal_offset(tmp_path, "edge", {"offset": offset})
    assert found["offset_mv"] == pytest.approx(expected, abs=0.25)
    if abs(expected) == 1000:
        assert found["steps"] == 0


@pytest.mark.parametrize("cell, resolves", [
    # Q just above and just below 0.9 VDD
    ({"swing": 0.91}, True), ({"swing": 0.89}, False),
    # 0.9 VDD reached just inside and just after the 12 ns window
    ({"rise": "5.0n", "fall": "5.0n"}, True), ({"rise": "5.45n", "fall": "5.45n"}, False),
    ({"rise": "5.45n"}, False), ({"fall": "5.45n"}, False),
])
def test_decision_short_of_a_full_level_fails(tmp_path, cell, resolves):
    found = ideal_offset(tmp_path, "level", {"offset": "3.3m", **cell})
    if resolves:
        assert found["offset_mv"] == pytest.approx(3.3, abs=0.25)
    else:
        assert abs(found["offset_mv"]) == 1000


# Parser

def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


@pytest.mark.parametrize("log, value", [
    ("offset: held 0 step 1 dv 0 V q 1.2 qb 0 verdict 1\noffset_mv = -1.2250000000e+01\nsteps = 20\n", -12.25),
    ("offset_mv = 1000\nsteps = 0\n", 1000.0),
    ("offset_mv = -1000\nsteps = 0\n", -1000.0),
])
def test_parser_reads_offset(tmp_path, log, value):
    assert offset_mv(write_log(tmp_path / "run", log)) == value


@pytest.mark.parametrize("log, message", [
    ("", "log is empty"),
    ("hysteresis_mv = 2.5\nsteps = 20\n", "no figure offset_mv"),
    ("offset_mv = abc\n", "not a number"),
    ("offset_mv = 1.5 2.5\n", "not a number"),
    ("offset_mv = nan\n", "is nan"),
    ("offset_mv = inf\n", "is inf"),
    ("offset_mv = \n", "not a number"),
    ("offset_mv = 1.5\noffset_mv = 2.5\n", "printed 2 times"),
])
def test_parser_refuses_missing_or_garbled_figure(tmp_path, log, message):
    with pytest.raises(MeasureError, match=message):
        offset_mv(write_log(tmp_path / "run", log))


def test_parser_refuses_missing_folder_or_log(tmp_path):
    with pytest.raises(MeasureError, match="not a run folder"):
        offset_mv(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError, match="cannot read"):
        offset_mv(tmp_path / "empty")


# Decision bench on the behavioural cell

def ideal_decision(tmp_path, name, cell, params=None):
    folder = tmp_path / name
    run = plain_run(folder, DECISION, ideal_cell(folder, **cell), params)
    found = figures(run, "delay_rise_ps", "delay_fall_ps", "delay_ps", "vod_rise_mv", "vod_fall_mv", "vod_mv",
                    "vod_steps", "inp_cap_ff", "inp_cap_reset_ff")
    print(f"{name}: cell {cell}: {found}")
    return found


@pytest.mark.parametrize("rise, fall", [(300, 100), (100, 300)])
def test_delay_is_the_slower_direction(tmp_path, rise, fall):
    found = ideal_decision(tmp_path, "delay", {"rise": f"{rise}p", "fall": f"{fall}p"})

    # a first-order Q crosses half VDD after ln 2 time constants
    assert found["delay_rise_ps"] == pytest.approx(rise * math.log(2), abs=3)
    assert found["delay_fall_ps"] == pytest.approx(fall * math.log(2), abs=3)
    assert found["delay_ps"] == max(found["delay_rise_ps"], found["delay_fall_ps"])
    assert found["delay_ps"] == pytest.approx(max(rise, fall) * math.log(2), abs=3)


@pytest.mark.parametrize("offset", [5.3, -5.3])
def test_overdrive_is_the_larger_direction(tmp_path, offset):
    found = ideal_decision(tmp_path, "overdrive", {"offset": f"{offset}m"})

    # each direction's figure is the least passing input, within the resolution above the threshold
    assert offset <= found["vod_rise_mv"] <= offset + 0.5
    assert -offset <= found["vod_fall_mv"] <= -offset + 0.5
    assert found["vod_mv"] == max(found["vod_rise_mv"], found["vod_fall_mv"])
    assert found["vod_mv"] == pytest.approx(abs(offset), abs=0.5)
    assert found["vod_steps"] == 22


def test_overdrive_past_the_bracket_prints_1000(tmp_path):
    found = ideal_decision(tmp_path, "overdrive", {"offset": "256.4m"})
    assert found["vod_rise_mv"] == 1000
    assert found["vod_mv"] == 1000

    # every fall passes, so its figure is the least input tried, one resolution above the bracket's bottom
    assert found["vod_fall_mv"] == pytest.approx(-256 + 0.5)

    # the rise never reaches half VDD, so its delay is the length of the run
    assert found["delay_rise_ps"] == pytest.approx(4000 * column.DECISION_WINDOW_S / 1e-9, rel=0.01)


def test_overdrive_of_a_slow_cell_fails(tmp_path):
    # 0.9 VDD after ln 10 time constants, just past the window
    tau = 1.05 * column.DECISION_WINDOW_S / math.log(10)
    found = ideal_decision(tmp_path, "slow", {"rise": f"{tau:.4g}", "fall": f"{tau:.4g}"})
    assert found["vod_mv"] == 1000


@pytest.mark.parametrize("load", [0.0, 5e-15])
def test_input_capacitance_of_a_known_load(tmp_path, load):
    found = ideal_decision(tmp_path, "load", {"input_cap": f"{max(load, 1e-18):g}"})
    assert found["inp_cap_ff"] == pytest.approx(load * 1e15, abs=0.05)
    assert found["inp_cap_reset_ff"] == pytest.approx(load * 1e15, abs=0.05)


def test_input_capacitance_behind_a_slow_switch_is_counted_whole(tmp_path):
    # 20 fF behind 25 kohm settles with a time constant of 500 ps, six of
    # which fit in the bench's 3 ns; with SAE high the switch is open
    found = ideal_decision(tmp_path, "behind", {"behind_cap": "20f", "behind_res": "25k"})
    assert found["inp_cap_reset_ff"] == pytest.approx(20, abs=0.2)
    assert found["inp_cap_ff"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("resistance, capacitance", [("25k", "20f"), ("50k", "8f")])
def test_small_signal_load_of_a_known_switch_and_capacitor(tmp_path, resistance, capacitance):
    folder = tmp_path / "load"
    cell = ideal_cell(folder, input_cap="5f", behind_cap=capacitance, behind_res=resistance)
    found = figures(plain_run(folder, "tests/cases/input_load_ac.sp", cell), "load_ff", "tau_ps")
    print(found)

    # the load is both capacitors, and GP follows INP with R C
    farads = float(capacitance[:-1]) * 1e-15
    ohms = float(resistance[:-1]) * 1e3
    assert found["load_ff"] == pytest.approx(5 + farads * 1e15, rel=0.01)
    assert found["tau_ps"] == pytest.approx(ohms * farads * 1e12, rel=0.02)


def test_small_signal_load_without_a_corner_in_the_sweep_prints_no_time_constant(tmp_path):
    # a 1 ohm switch puts the corner near 8 THz, past the sweep's 100 GHz
    folder = tmp_path / "load"
    cell = ideal_cell(folder, input_cap="5f", behind_cap="20f", behind_res="1")
    run = plain_run(folder, "tests/cases/input_load_ac.sp", cell)
    with pytest.raises(MeasureError, match="tau_ps is not a number"):
        figure_in(run, "tau_ps")


# The real cell, through signoff

def sense_config(tmp_path, benches=None):
    """A copy of signoff/col16.toml with sense_latch and more benches, and the options its runs need.

    Until the configuration lists sense_latch, the copy takes the cell from
    the build's schematic, and its runs are schematic runs.
    """
    config = (ROOT / "signoff" / "col16.toml").read_text()
    options = []
    if not re.search(r'^\[\[cell\]\]\nname = "sense_latch"$', config, re.M):
        schematic = ROOT / "build" / "spice" / "sense_latch.spice"
        assert schematic.is_file(), f"no {schematic}; run vestile build first"
        config += (f'\n[[cell]]\nname = "sense_latch"\nports = "INP INN SAE Q QB VDD VSS"\n'
                   f'layout = ""\nschematic = "{schematic}"\n')
        options.append("--schematic")
    for name, deck in (benches or {}).items():
        config += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n'
    path = tmp_path / "sense.toml"
    path.write_text(config)
    return path, options


def signoff_sim(tmp_path, config, bench, *options):
    """The folder of every run of one bench, and the wall time of the call."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert (ROOT / "build" / "spice" / "column.spice").is_file(), "run vestile build first"
    out = tmp_path / f"out_{bench}"
    print(f"signoff sim {bench} {' '.join(options)}")
    start = time.monotonic()

    # signoff ends a run that overruns its own limit, so the call sets none
    result = subprocess.run([signoff, "sim", str(config), bench, "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(result.stdout.strip())
    folder = out / "spec" / bench
    assert folder.is_dir(), f"signoff sim {bench} ran nothing:\n{result.stdout}{result.stderr}"
    return folder, seconds


# Samples are drawn until some have an offset that a sign error or a factor
# of 2 would move by more than the comparisons allow
SAMPLES = 4
CLEAR_MV = 3


def clear_samples(folder):
    """The samples of a run of the offset bench whose offset is at least CLEAR_MV from zero."""
    found = [f"tt_sample_{index}" for index in range(1, SAMPLES + 1)
             if abs(offset_mv(folder / f"tt_sample_{index}")) > CLEAR_MV]
    print(f"samples with an offset over {CLEAR_MV} mV: {', '.join(found) or 'none'}")
    assert found, f"none of the {SAMPLES} samples has an offset over {CLEAR_MV} mV"
    return found


def test_swapped_inputs_flip_the_sign_of_a_mismatch_sample(tmp_path):
    swapped = tmp_path / "offset_swapped.sp"
    swapped.write_text(deck_text(OFFSET, swap=True))
    config, options = sense_config(tmp_path, {"offset_swapped": swapped})
    straight, seconds = signoff_sim(tmp_path, config, "offset", "--corner", "tt", "--samples", str(SAMPLES),
                                    "-j", "2", *options)
    print(f"{SAMPLES} samples in {seconds:.1f} s with 2 workers")
    mirrored, _ = signoff_sim(tmp_path, config, "offset_swapped", "--corner", "tt", "--samples", str(SAMPLES),
                              "-j", "2", *options)
    for sample in clear_samples(straight):
        value, opposite = offset_mv(straight / sample), offset_mv(mirrored / sample)
        print(f"{sample}: {value} mV, swapped {opposite} mV")
        assert abs(value) < 1000
        assert value * opposite < 0

        # The flip sits at a common mode half the offset away from VREF, on the
        # other side in the swapped run, so a large offset is not mirrored exactly
        assert 2 / 3 < abs(opposite / value) < 3 / 2


def test_ramp_agrees_with_bisection(tmp_path):
    config, options = sense_config(tmp_path)
    bisection, _ = signoff_sim(tmp_path, config, "offset", "--corner", "tt", "--samples", str(SAMPLES), "-j", "2",
                               *options)
    ramp, _ = signoff_sim(tmp_path, config, "offset_ramp", "--corner", "tt", "--samples", str(SAMPLES), "-j", "2",
                          *options)
    for sample in clear_samples(bisection):
        searched = offset_mv(bisection / sample)
        ramped = figures(ramp / sample, "ramp_offset_mv", "ramp_hysteresis_mv")
        print(f"{sample}: bisection {searched} mV, hysteresis {figure_in(bisection / sample, 'hysteresis_mv')} mV; "
              f"ramp {ramped}")

        # The ramp resets for 28 ns between decisions and the bisection starts
        # each step from the operating point, which moved the threshold by up
        # to 1.5 mV at tt; 0.5 mV and 25% still catch a sign error or a factor
        # of 2 of any offset above 3 mV
        assert abs(searched) > CLEAR_MV
        assert ramped["ramp_offset_mv"] == pytest.approx(searched, abs=0.5 + 0.25 * abs(searched))


def gate_capacitance_per_area():
    """Cox of sky130_fd_pr__nfet_01v8 in F/um2, from toxe and epsrox in the kit's model file."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = models.read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    found = re.search(r"epsrox = ([\d.eE+-]+) toxe = ([\d.eE+-]+)", text[start:])
    assert found, f"no epsrox and toxe after sky130_fd_pr__nfet_01v8 in {models}"
    epsrox, toxe = float(found[1]), float(found[2])
    print(f"{models.name}: epsrox {epsrox}, toxe {toxe} m")
    return epsrox * 8.854e-12 / toxe * 1e-12


def gate_area(netlist, net, block=""):
    """Gate area in um2 of every n-channel device of one block (CAP_, IN_, or all) whose gate is `net`,
    from a sense_latch netlist."""
    area = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith("X" + block) and len(fields) > 5 and fields[2] == net and "nfet" in fields[5]:
            sizes = dict(field.split("=") for field in fields[6:] if "=" in field)
            area += float(sizes["w"]) * float(sizes["l"])
    assert area > 0, f"no n-channel device has its gate on {net}"
    return area


def test_input_capacitance_agrees_with_small_signal_load(tmp_path):
    config, options = sense_config(tmp_path)
    folder, _ = signoff_sim(tmp_path, config, "decision", "--corner", "ss_hot", *options)
    found = figures(folder / "ss_hot", "inp_cap_ff", "inp_cap_reset_ff", "delay_ps", "vod_mv")
    ac, _ = signoff_sim(tmp_path, config, "input_load_ac", "--corner", "ss_hot", *options)
    small_signal = figures(ac / "ss_hot", "load_ff", "tau_ps")

    # While SAE is low the input switch joins INP to GP, behind which the hold
    # capacitor and the input device settle within the bench's 3 ns, so the
    # charge probe reads the small-signal load at 1 MHz. By hand, the load
    # lies between the inverted hold capacitor and every gate on GP inverted,
    # each with the wire and the switch that INP sees with SAE high.
    netlist = (ROOT / "build" / "spice" / "sense_latch.spice").read_text()
    hold = gate_area(netlist, "GP", "CAP_") * gate_capacitance_per_area() * 1e15
    gates = gate_area(netlist, "GP") * gate_capacitance_per_area() * 1e15
    print(f"{found}; small-signal {small_signal}; hold capacitor {hold:.3f} fF, every gate on GP {gates:.3f} fF")
    assert found["inp_cap_reset_ff"] == pytest.approx(small_signal["load_ff"], rel=0.05)
    assert hold + found["inp_cap_ff"] < small_signal["load_ff"] < gates + found["inp_cap_ff"]
    # the switch lets GP follow INP well within the bench's 3 ns
    assert 5 * small_signal["tau_ps"] < 3000
    # With SAE high the switch is open and INP sees little more than its wire
    assert found["inp_cap_ff"] < found["inp_cap_reset_ff"] / 2


def test_mean_and_sigma_of_a_known_pair_and_refusal_of_one():
    from vestile.measure.stats import mean_and_sigma

    mean, sigma = mean_and_sigma((2.0, 4.0))
    print(f"mean {mean}, sigma {sigma}")
    assert (mean, sigma) == (3.0, pytest.approx(2 ** 0.5))
    with pytest.raises(MeasureError, match="at least 2 samples"):
        mean_and_sigma((2.0,))
