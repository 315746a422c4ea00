"""Read access of a sixteen-row array"""

import math
import re
from dataclasses import dataclass

from vestile.measure import MeasureError

# Vectors that benches/access.sp writes first after the time, and the columns
# whose reads of a whole word of 0 or 1 are judged
WAVES = ("v(rwl15)", "v(sae)", "v(q0)", "v(q1)", "v(xcol.rbl0)", "v(xcol.rbl1)")
COLUMNS = (("even", "v(q0)", "v(xcol.rbl0)"), ("odd", "v(q1)", "v(xcol.rbl1)"))
# Further vectors that the deck may write after WAVES, for a read of a word
# whose bits differ: the Q of every column and the RBL of some
EXTRA_WAVE = re.compile(r"^v\((q|xcol\.rbl)(\d|1[0-5])\)$")
BITS = 16

# Lines of the schedule file before its reads, in the order of Schedule
HEADER_KEYS = ("supply", "window", "sense", "overdrive", "swing_margin")

# SAE at this fraction of the supply marks the sample of RBL for the swing
SENSE_FRACTION = 0.05


@dataclass(frozen=True)
class Read:
    """One read: VREF is moved against `value`, and column c reads bit c of `word`.

    A read of a whole word of 0 or 1 has no word of its own (None).
    """
    start: float
    value: int
    vref: float
    level: float
    kind: str
    word: int | None = None


@dataclass(frozen=True)
class Schedule:
    supply: float
    window: float
    sense: float
    overdrive: float
    swing_margin: float
    reads: tuple


@dataclass(frozen=True)
class Result:
    """One read of one column; access is the window's length when the read failed."""
    column: str
    kind: str
    value: int
    access: float
    failed: str
    swing: float
    margin: float
    cross: float | None
    margin_cross: float | None
    lift: float


def parse_number(text, path, line):
    """One finite number from a file, or an error that names the file and line."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line}: not a number: '{text}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line}: not a finite number: '{text}'")
    return value


def _word(text, value, path, number):
    """A word of BITS bits in hex, holding at least one bit of `value`, the value VREF is moved against."""
    if not re.fullmatch(r"0x[0-9a-fA-F]{4}", text):
        raise MeasureError(f"{path}:{number}: a word is 0x and four hex digits, not '{text}'")
    word = int(text, 16)
    has_value = word != 0 if value else word != (1 << BITS) - 1
    if not has_value:
        raise MeasureError(f"{path}:{number}: the word {text} holds no bit of the value {value} that VREF "
                           "is moved against")
    return word


def read_schedule(path) -> Schedule:
    """The reads that the deck made, from the file it wrote before its waveforms."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    reads = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key in HEADER_KEYS and len(fields) == 2:
            if key in values:
                raise MeasureError(f"{path}:{number}: {key} given twice")
            values[key] = parse_number(fields[1], path, number)
        elif key == "read" and len(fields) in (6, 7):
            start, value, vref, level = (parse_number(field, path, number) for field in fields[1:5])
            if value not in (0, 1):
                raise MeasureError(f"{path}:{number}: a read expects 0 or 1, not {fields[2]}")
            if fields[5] not in ("nominal", "weak"):
                raise MeasureError(f"{path}:{number}: a read is nominal or weak, not '{fields[5]}'")
            word = _word(fields[6], int(value), path, number) if len(fields) == 7 else None
            reads.append(Read(start, int(value), vref, level, fields[5], word))
        else:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
    missing = [key for key in HEADER_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    if not reads:
        raise MeasureError(f"{path}: no read line")
    if values["supply"] <= 0 or values["window"] <= 0 or values["sense"] <= 0:
        raise MeasureError(f"{path}: supply, window and sense must be positive")
    starts = [read.start for read in reads]
    if starts != sorted(starts) or len(set(starts)) != len(starts):
        raise MeasureError(f"{path}: the reads are not in order of time")
    return Schedule(*(values[key] for key in HEADER_KEYS), tuple(reads))


def read_waves(path, first=WAVES) -> dict:
    """Time, the vectors `first` and any Q and RBL vectors after them, from an ngspice wrdata file with vector names."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    extra = names[1 + len(first):]
    if names[:1 + len(first)] != ["time", *first]:
        raise MeasureError(f"{path}: vectors {' '.join(names[1:])}, expected {' '.join(first)} first")
    for name in extra:
        if not EXTRA_WAVE.match(name) or name in first or extra.count(name) > 1:
            raise MeasureError(f"{path}: unexpected vector {name}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} numbers, found {len(fields)}")
        for column, field in zip(columns, fields):
            column.append(parse_number(field, path, number))
    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(names, columns))


def value_at(time, values, when):
    """The waveform at one instant, linear between points."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which the waveform passes level in one direction, or None."""
    previous_time = start
    previous = value_at(time, values, start)
    for when, value in zip(time, values):
        if when <= start:
            continue
        if when > stop:
            when, value = stop, value_at(time, values, stop)
        passed = previous < level <= value if rising else previous > level >= value
        if passed:
            return previous_time + (level - previous) * (when - previous_time) / (value - previous)
        if when >= stop:
            break
        previous_time, previous = when, value
    return None


def _read_start(waves, schedule: Schedule, read: Read):
    """RWL at half of its own level, which starts the window, and the window's end."""
    time = waves["time"]
    rwl = crossing(time, waves["v(rwl15)"], read.level / 2, True, read.start, read.start + schedule.window)
    if rwl is None:
        raise MeasureError(f"RWL does not rise to half of {read.level:.4g} V after {read.start:.4g} s")
    return rwl, min(rwl + schedule.window, time[-1])


def q_outcome(time, q, supply, value, rwl, end, must_toggle):
    """The time from RWL to Q at half the supply towards `value`, or None, and why the read failed, or ''.

    Q that must toggle starts at the other value, crosses half the supply and
    is still there at the end of the window. Q that already holds `value`
    must stay on its side of half the supply through the whole window.
    """
    half = supply / 2
    start_level = value_at(time, q, rwl)
    end_level = value_at(time, q, end)
    if not must_toggle:
        if (start_level > half) != bool(value):
            return None, f"Q not at {value} when RWL rose"
        if crossing(time, q, half, not value, rwl, end) is not None or (end_level > half) != bool(value):
            return None, f"Q left {value} within the window"
        return None, ""
    if (start_level > half) == bool(value):
        return None, f"Q already at {value} when RWL rose"
    if (end_level > half) != bool(value):
        return None, f"Q not at {value} at the end of the window"
    toggled = crossing(time, q, half, bool(value), rwl, end)
    if toggled is None:
        return None, f"Q does not cross half the supply towards {value}"
    return toggled - rwl, ""


def read_result(waves, schedule: Schedule, read: Read, column: str, q_name: str | None = None,
                rbl_name: str | None = None, value: int | None = None) -> Result:
    """Access, swing and margin of one read on one column.

    `column` is even or odd for a read of a whole word, whose vectors COLUMNS
    names, or a label of the caller's with its own vectors and value.
    """
    if q_name is None:
        names = dict((name, (q, rbl)) for name, q, rbl in COLUMNS)
        q_name, rbl_name = names[column]
    value = read.value if value is None else value
    time, q, rbl = waves["time"], waves[q_name], waves[rbl_name]
    supply, window = schedule.supply, schedule.window
    rwl, end = _read_start(waves, schedule, read)
    # RBL as SAE starts to rise, before the input switches kick it
    sense = crossing(time, waves["v(sae)"], SENSE_FRACTION * supply, True, rwl, end)
    if sense is None:
        raise MeasureError(f"SAE does not rise within the window of the read at {read.start:.4g} s")
    before = value_at(time, rbl, read.start)
    at_sense = value_at(time, rbl, sense)
    swing = before - at_sense
    margin = read.vref - at_sense if value == 0 else at_sense - read.vref
    # RWL to RBL past VREF less V_od, and further by the swing margin, while
    # SAE is still low; None where RBL gets there only later or never
    crosses = []
    for target in (read.vref - schedule.overdrive, read.vref - schedule.overdrive - schedule.swing_margin):
        passed = crossing(time, rbl, target, False, rwl, sense) if value == 0 else None
        crosses.append(None if passed is None else passed - rwl)
    toggled, failed = q_outcome(time, q, supply, value, rwl, end, True)
    access = window if failed else toggled
    return Result(column, read.kind, value, access, failed, swing, margin, *crosses, before - supply)


def word_figures(waves, schedule: Schedule, read: Read, name: str):
    """Figures of a read of a word whose bits differ, and the read's access, the window if any bit is wrong.

    Column c reads bit c of the word. A column whose Q stands at the other
    value when RWL rises must toggle; one whose Q already holds its bit must
    keep it through the window, and is printed as held. Taking the start
    from Q itself keeps a failed earlier read, such as a weak read at a
    corner that does not judge it, from failing this one. The read's access
    is the slowest toggle. For every column whose RBL the deck wrote, the
    margin at SAE is printed as well.
    """
    time, supply = waves["time"], schedule.supply
    rwl, end = _read_start(waves, schedule, read)
    lines, toggles, wrong = [], [], []
    for column in range(BITS):
        q_name = f"v(q{column})"
        if q_name not in waves:
            raise MeasureError(f"the read of {read.word:#06x} needs {q_name}, which the deck did not write")
        value = read.word >> column & 1
        must_toggle = (value_at(time, waves[q_name], rwl) > supply / 2) != bool(value)
        toggled, failed = q_outcome(time, waves[q_name], supply, value, rwl, end, must_toggle)
        if failed:
            wrong.append(column)
            lines.append((f"{name}_q{column}_failed", "1"))
        elif toggled is not None:
            toggles.append(toggled)
        if value == read.value:
            if must_toggle:
                lines.append((f"{name}_q{column}_ns", f"{(schedule.window if failed else toggled) * 1e9:.6g}"))
            else:
                lines.append((f"{name}_q{column}_held", "1"))
        rbl_name = f"v(xcol.rbl{column})"
        if rbl_name in waves and value == read.value:
            result = read_result(waves, schedule, read, f"q{column}", q_name, rbl_name, value)
            lines.append((f"{name}_margin_q{column}_mv", f"{result.margin * 1e3:.4f}"))
    lines.append((f"{name}_wrong_bits", str(len(wrong))))
    if not toggles and not wrong:
        raise MeasureError(f"no column toggles in the read of {read.word:#06x}")
    return lines, schedule.window if wrong else max(toggles)


def worst(values):
    """The largest of a non-empty set of figures."""
    values = list(values)
    if not values:
        raise MeasureError("no figure to take the worst of")
    return max(values)


def access_figures(waves, schedule: Schedule, weak_judged: bool):
    """Figures of one run: access_ns for each column, each read of a word, and the weak reads where weak_judged."""
    whole = [read for read in schedule.reads if read.word is None]
    results = [read_result(waves, schedule, read, column) for read in whole for column, _, _ in COLUMNS]
    nominal = [result for result in results if result.kind == "nominal"]
    weak = [result for result in results if result.kind == "weak"]
    for column, _, _ in COLUMNS:
        values = {result.value for result in nominal if result.column == column}
        if values != {0, 1}:
            raise MeasureError(f"the {column} column is not read at both values")
    if not weak:
        raise MeasureError("no weak read")

    lines = []
    for result in results:
        name = f"{result.kind}{result.value}_{result.column}"
        lines.append((f"{name}_ns", f"{result.access * 1e9:.6g}"))
        if result.failed:
            lines.append((f"{name}_failed", "1"))
    for column, _, _ in COLUMNS:
        lines.append(("access_ns", f"{worst(r.access for r in nominal if r.column == column) * 1e9:.6g}"))
    weak_worst = worst(result.access for result in weak)
    lines.append(("weak_access_ns", f"{weak_worst * 1e9:.6g}"))
    if weak_judged:
        lines.append(("access_ns", f"{weak_worst * 1e9:.6g}"))

    # reads of words whose bits differ
    for read in schedule.reads:
        if read.word is not None:
            if read.kind != "nominal":
                raise MeasureError(f"the read of {read.word:#06x} is {read.kind}; only nominal reads take a word")
            word_lines, access = word_figures(waves, schedule, read, f"word{read.word:04x}")
            lines += word_lines
            lines.append(("access_ns", f"{access * 1e9:.6g}"))
    # swing and margin at SAE of the odd column, the heavier bitline
    odd = {(result.kind, result.value): result for result in results if result.column == "odd"}
    even = {(result.kind, result.value): result for result in results if result.column == "even"}
    lines.append(("swing_mv", f"{odd['nominal', 0].swing * 1e3:.4f}"))
    lines.append(("swing_even_mv", f"{even['nominal', 0].swing * 1e3:.4f}"))
    lines.append(("weak_swing_mv", f"{odd['weak', 0].swing * 1e3:.4f}"))
    lines.append(("margin0_mv", f"{min(odd['nominal', 0].margin, even['nominal', 0].margin) * 1e3:.4f}"))
    lines.append(("margin1_mv", f"{min(odd['nominal', 1].margin, even['nominal', 1].margin) * 1e3:.4f}"))
    lines.append(("weak_margin_mv", f"{min(odd['weak', 0].margin, even['weak', 0].margin) * 1e3:.4f}"))
    for name, value in (("weak_cross_ns", odd["weak", 0].cross), ("weak_margin_cross_ns", odd["weak", 0].margin_cross),
                        ("cross_ns", odd["nominal", 0].cross)):
        if value is not None:
            lines.append((name, f"{value * 1e9:.6g}"))
    lines.append(("lift_mv", f"{worst(result.lift for result in results) * 1e3:.4f}"))
    return lines
