"""A read of a word right after a read of 0 on a sixteen-column array"""

from vestile.measure import MeasureError
from vestile.measure.access import BITS, SENSE_FRACTION, crossing, parse_number, q_outcome, value_at

# Vectors that benches/read_after_read.sp writes first after the time; the Q
# and RBL of every column follow
WAVES = ("v(rwl0)", "v(rwl15)", "v(sae)", "v(pchb)")
# Lines of the settings file: VREF as the deck moved it, the window from RWL
# at half its level in which Q must toggle, when each read's RWL starts, and
# the word that row 15 holds, bit c for column c
SETTINGS = ("supply", "vref", "window", "read0_at", "read1_at", "precharge", "word1")
# The first read raises RWL0 and reads 0, the second RWL15 and reads word1
READS = (("v(rwl0)", "read0_at"), ("v(rwl15)", "read1_at"))
# Words that a column of sixteen bits can hold and that have a 1 to time
WORD_RANGE = (1, (1 << BITS) - 1)
# The precharge time measured from the waves must be the deck's within this
PRECHARGE_TOLERANCE_S = 10e-12


def read_settings(path) -> dict:
    """The deck's settings, each given once as a finite number."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    settings = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in SETTINGS:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
        if fields[0] in settings:
            raise MeasureError(f"{path}:{number}: {fields[0]} given twice")
        settings[fields[0]] = parse_number(fields[1], path, number)
    missing = [key for key in SETTINGS if key not in settings]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    if min(settings["supply"], settings["window"], settings["precharge"]) <= 0:
        raise MeasureError(f"{path}: supply, window and precharge must be positive")
    if settings["read0_at"] >= settings["read1_at"]:
        raise MeasureError(f"{path}: the read of 0 does not come before the read of 1")
    word = settings["word1"]
    if word != int(word) or not WORD_RANGE[0] <= word <= WORD_RANGE[1]:
        raise MeasureError(f"{path}: word1 {word:g} is not a whole number from {WORD_RANGE[0]} to {WORD_RANGE[1]}")
    settings["word1"] = int(word)
    return settings


def _edge(time, values, level, rising, start, stop, what):
    when = crossing(time, values, level, rising, start, stop)
    if when is None:
        raise MeasureError(f"{what} between {start:.4g} and {stop:.4g} s")
    return when


def figures(waves, settings):
    """Figures of one run: both reads must be right, and each 1 of the second is timed and its margin given.

    access_ns is the slowest Q of a 1 in the read of row 15, from RWL15 at
    half its level to Q at half the supply, or the window if any bit of
    either read is wrong. The margin is RBL less VREF as SAE starts to rise
    in that read, the least of the columns that read 1, and the shortfall is
    VDD less RBL as PCHB at half VDD releases the bitlines for it, the
    greatest of all sixteen.
    """
    time, supply, window, word = waves["time"], settings["supply"], settings["window"], settings["word1"]
    ones = [column for column in range(BITS) if word >> column & 1]

    # check every column's Q and RBL
    for column in range(BITS):
        for name in (f"v(q{column})", f"v(xcol.rbl{column})"):
            if name not in waves:
                raise MeasureError(f"the run has no {name}")

    # judge both reads: Q starts high, so the read of 0 toggles every Q and
    # the read of the word each Q of a 1, while each Q of a 0 stays at 0
    lines, starts, toggles = [("read1_word", str(word))], [], []
    wrong = 0
    for index, (rwl_name, key) in enumerate(READS):
        start = settings[key]
        rwl = _edge(time, waves[rwl_name], supply / 2, True, start, start + window,
                    f"{rwl_name} does not rise to half the supply")
        end = rwl + window
        if end > time[-1]:
            raise MeasureError(f"the run stops at {time[-1]:.4g} s, before the window of read {index} ends")
        starts.append(rwl)
        count = 0
        for column in range(BITS):
            value = 1 if index and column in ones else 0
            toggled, failed = q_outcome(time, waves[f"v(q{column})"], supply, value, rwl, end,
                                        index == 0 or value == 1)
            if failed:
                count += 1
                lines.append((f"read{index}_q{column}_failed", "1"))
            elif index and value:
                toggles.append(toggled)
        lines.append((f"read{index}_wrong_bits", str(count)))
        wrong += count
    read0, read1 = starts

    # time the precharge between the reads
    sae_fall = _edge(time, waves["v(sae)"], supply / 2, False, read0, read1, "SAE does not fall after the read of 0")
    release = _edge(time, waves["v(pchb)"], supply / 2, True, sae_fall, read1,
                    "PCHB does not rise between the reads")
    if abs(release - sae_fall - settings["precharge"]) > PRECHARGE_TOLERANCE_S:
        raise MeasureError(f"PCHB rises {(release - sae_fall) * 1e9:.4g} ns after SAE falls, not the deck's "
                           f"{settings['precharge'] * 1e9:.4g} ns")

    # take RBL as SAE starts to rise in the read of the word, and as PCHB releases it
    sense = _edge(time, waves["v(sae)"], SENSE_FRACTION * supply, True, read1, read1 + window,
                  "SAE does not rise in the read of row 15")
    margins = {column: value_at(time, waves[f"v(xcol.rbl{column})"], sense) - settings["vref"] for column in ones}
    shortfalls = [supply - value_at(time, waves[f"v(xcol.rbl{column})"], release) for column in range(BITS)]
    least = min(ones, key=lambda column: margins[column])
    most = max(range(BITS), key=lambda column: shortfalls[column])
    lines += [
        ("precharge_ns", f"{(release - sae_fall) * 1e9:.6g}"),
        ("access_ns", f"{(window if wrong else max(toggles)) * 1e9:.6g}"),
        ("margin_mv", f"{margins[least] * 1e3:.4f}"),
        ("margin_column", str(least)),
        ("shortfall_mv", f"{shortfalls[most] * 1e3:.4f}"),
        ("shortfall_column", str(most)),
    ]
    return lines
