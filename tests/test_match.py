"""Matching bench tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff" / "primitives.toml"
UNBALANCED = CASES / "sa_pair_source_r.spice"
PAIRS = ["sa_pair", "diffpair_nf2", "diffpair_nf8", "crosspair"]
MIRRORS = ["mirror_1to1", "mirror_1to2", "mirror_1to3", "pmirror_1to2"]
TAIL = 20e-6

# The schematic figures are zero but for the solver. The mirror errors keep
# about 6e-6 % from the gmin that ngspice places across every junction.
OFFSET_TOLERANCE_MV = 1e-3
ERROR_TOLERANCE_PCT = 1e-4

# The same start-up lines as signoff gives ngspice for sky130
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def figures(text):
    """Numbers printed as 'name = number'; a name left without a number is dropped."""
    found = {}
    for name, value in re.findall(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.M):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def tools():
    signoff, ngspice = shutil.which("signoff"), shutil.which("ngspice")
    assert signoff, "signoff is not on PATH"
    assert ngspice, "ngspice is not on PATH"
    missing = [cell for cell in PAIRS + MIRRORS if not (ROOT / "build" / "spice" / f"{cell}.spice").is_file()]
    assert not missing, f"no schematic of {', '.join(missing)}: run vestile build first"
    return signoff, ngspice


def source_resistance(text):
    match = re.search(r"^RSA SA S (\S+)$", text, re.M)
    assert match, f"{UNBALANCED.name} has no resistor RSA"
    return float(match[1].replace("k", "e3"))


def with_schematic(path):
    """The project's configuration with sa_pair drawn from another schematic."""
    text = CONFIG.read_text()
    block = '[[cell]]\nname = "sa_pair"\nports = "DA DB GA GB S VSS"\n'
    assert block in text, "the sa_pair cell of signoff/primitives.toml has changed"
    return text.replace(block, block + f'schematic = "{path}"\n')


def signoff_sim(tmp_path, config, *options):
    """The result of one signoff sim of the match bench at tt, and the log of its run."""
    signoff, _ = tools()
    out = tmp_path / "out"
    print(f"signoff sim {config.name} match {' '.join(options)}")
    result = subprocess.run([signoff, "sim", str(config), "match", "--corner", "tt", "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    log = out / "spec" / "match" / "tt" / "run.log"
    assert log.is_file(), f"signoff wrote no run log: {result.stderr.strip()}"
    return result, log.read_text()


def test_schematic_is_balanced(tmp_path):
    result, log = signoff_sim(tmp_path, CONFIG, "--schematic")
    assert result.returncode == 0
    printed = figures(log)

    # check every figure is there and zero within the tolerance
    for cell in PAIRS:
        offset = printed[f"{cell}_offset_mv"]
        print(f"{cell}: {offset:.3g} mV")
        assert abs(offset) < OFFSET_TOLERANCE_MV
    for cell in MIRRORS:
        error = printed[f"{cell}_error_pct"]
        print(f"{cell}: {error:.3g} %")
        assert abs(error) < ERROR_TOLERANCE_PCT


def test_source_resistor_gives_its_offset(tmp_path):
    _, ngspice = tools()
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert library.is_file(), f"no kit library at {library}"
    resistance = source_resistance(UNBALANCED.read_text())

    # run the bench on the unbalanced sa_pair and the other cells as built
    bench = (ROOT / "benches" / "match.sp").read_text().strip().splitlines()
    assert bench[-1] == ".end"
    lines = ["* match bench with a resistor in the source of A", f".lib {library} tt", ".param vdd=1.2"]
    lines += [f".include {UNBALANCED}"]
    lines += [f".include {ROOT / 'build' / 'spice' / f'{cell}.spice'}" for cell in PAIRS[1:] + MIRRORS]
    lines += bench[1:-1]

    # read gm and gmbs of A at the balance the bench found
    lines += [".control", "alter vdiff = sa_pair_offset_v", "op",
              "let case_gm = @m.xsa_pair.xa.msky130_fd_pr__nfet_01v8[gm]",
              "let case_gmbs = @m.xsa_pair.xa.msky130_fd_pr__nfet_01v8[gmbs]",
              "let case_current = -i(vsa_pair_da)",
              'echo "case_gm = $&case_gm"', 'echo "case_gmbs = $&case_gmbs"',
              'echo "case_current = $&case_current"', ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"ngspice -b deck.sp in {tmp_path}")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if re.search(r"^\s*(error|fatal)\b|failed!|aborted", line, re.I)]
    assert result.returncode == 0 and not problems, "\n".join(problems) or f"ngspice exit {result.returncode}"
    printed = figures(output)

    # Degenerating A's source by R raises A's source by I_A R, and its
    # threshold by gmbs/gm as much again through the body, so GA must sit
    # higher by I_A R (1 + gmbs/gm).
    current, gm, gmbs = printed["case_current"], printed["case_gm"], printed["case_gmbs"]
    offset = printed["sa_pair_offset_mv"] * 1e-3
    plain = current * resistance
    hand = plain * (1 + gmbs / gm)
    print(f"I_A {current * 1e6:.3f} uA, R {resistance:g} ohm, gmbs/gm {gmbs / gm:.3f}")
    print(f"offset {offset * 1e3:.4f} mV, I_A R {plain * 1e3:.4f} mV, I_A R (1 + gmbs/gm) {hand * 1e3:.4f} mV")
    assert current == pytest.approx(TAIL / 2, rel=1e-3)
    assert offset > 0
    assert offset == pytest.approx(hand, rel=0.05)

    # check the untouched pairs stay balanced
    for cell in PAIRS[1:]:
        assert abs(printed[f"{cell}_offset_mv"]) < OFFSET_TOLERANCE_MV


def test_offset_beyond_the_sweep_gives_no_figure(tmp_path):
    # 2 kohm puts the offset near 24 mV, outside the bench's 10 mV sweep
    case = tmp_path / "sa_pair_source_2k.spice"
    text = UNBALANCED.read_text()
    case.write_text(re.sub(r"^RSA SA S \S+$", "RSA SA S 2k", text, flags=re.M))
    assert source_resistance(case.read_text()) == 2000
    config = tmp_path / "scratch_match.toml"
    config.write_text(with_schematic(case))

    result, log = signoff_sim(tmp_path, config, "--schematic")
    assert result.returncode != 0
    assert "sa_pair_offset_v found nothing" in result.stdout
    assert "sa_pair_offset_mv" not in figures(log)
