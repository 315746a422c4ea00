"""Summary of a mismatch run"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from vestile.measure import MeasureError

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$", re.M)


@dataclass(frozen=True)
class Summary:
    """One figure of a bench at one corner, nominal and under mismatch.

    `sigma` is the sample standard deviation, with n - 1 in the denominator.
    """

    nominal: float
    values: tuple[float, ...]
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def samples(self) -> int:
        return len(self.values)

    @property
    def six_sigma_low(self) -> float:
        return self.mean - 6 * self.sigma

    @property
    def three_sigma_high(self) -> float:
        return self.mean + 3 * self.sigma


def figure_in(folder: Path, figure: str) -> float:
    """Value printed once as `figure = number` by the run in one folder.

    A bench with a post script prints its figures to post.log, and one
    without to run.log.
    """
    log = folder / "post.log" if (folder / "post.log").is_file() else folder / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    found = [value.strip() for name, value in FIGURE_LINE.findall(text) if name == figure]
    if not found:
        last = text.strip().splitlines()[-1] if text.strip() else "the log is empty"
        raise MeasureError(f"{log}: no figure {figure} ({last})")
    if len(found) > 1:
        raise MeasureError(f"{log}: {figure} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: {figure} is not a number ('{found[0]}')") from None
    if not math.isfinite(value):
        raise MeasureError(f"{log}: {figure} is {found[0]}")
    return value


def sample_folders(run: Path, bench: str, corner: str, samples: int) -> list[Path]:
    """Folders of samples 1 to `samples` of one bench at one corner of a signoff sim run."""
    base = run / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base} does not exist, so {run} holds no run of {bench}")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    numbers = sorted(int(match[1]) for path in base.iterdir() if (match := pattern.fullmatch(path.name)))

    # check that exactly the asked samples are there
    missing = sorted(set(range(1, samples + 1)) - set(numbers))
    if missing:
        raise MeasureError(f"{base}: {len(numbers)} samples at {corner} where {samples} were asked "
                           f"(missing {', '.join(map(str, missing[:5]))}{' ...' if len(missing) > 5 else ''})")
    extra = [number for number in numbers if number > samples]
    if extra:
        raise MeasureError(f"{base}: {len(numbers)} samples at {corner} where {samples} were asked")
    return [base / f"{corner}_sample_{number}" for number in range(1, samples + 1)]


def mean_and_sigma(values) -> tuple[float, float]:
    """Sample mean and standard deviation, with n - 1 in the denominator, of at least two values."""
    if len(values) < 2:
        raise MeasureError(f"a sigma needs at least 2 samples, {len(values)} given")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summarise(run: Path, bench: str, corner: str, figure: str, samples: int, nominal: Path | None = None) -> Summary:
    """Nominal value and mismatch statistics of one figure of a `signoff sim --samples` run.

    The nominal value is read from the corner's own folder of the `nominal`
    run, which defaults to `run`. A bench that no row uses runs no nominal
    point beside its samples, so its nominal comes from a run without
    --samples.
    """
    if samples < 2:
        raise MeasureError(f"a sigma needs at least 2 samples, {samples} asked")
    run, nominal = Path(run), Path(nominal if nominal is not None else run)
    folders = sample_folders(run, bench, corner, samples)
    centre = figure_in(nominal / "spec" / bench / corner, figure)
    values = tuple(figure_in(folder, figure) for folder in folders)

    mean, sigma = mean_and_sigma(values)
    return Summary(nominal=centre, values=values, mean=mean, sigma=sigma, least=min(values), greatest=max(values))
