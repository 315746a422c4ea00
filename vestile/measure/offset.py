"""Offset of the offset bench, one run and one corner"""

from dataclasses import dataclass
from pathlib import Path

from vestile.measure import MeasureError
from vestile.measure.stats import figure_in, mean_and_sigma, sample_folders


def offset_mv(run) -> float:
    """offset_mv printed by the run in one signoff run folder, in mV with its sign.

    The bench has no post script, so the figure is read from the folder's
    run.log. A missing folder, log or figure, a figure printed twice, and a
    value that is not one finite number raise MeasureError. A sample that
    missed its bracket printed 1000 or -1000, which is returned as it is.
    """
    folder = Path(run)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a run folder")
    return figure_in(folder, "offset_mv")


# offset_mv of a sample whose search missed the bracket
MISSED_MV = 1000.0


@dataclass(frozen=True)
class OffsetSummary:
    """Offset of the mismatch samples of one corner, in mV.

    `sigma` is the sample standard deviation, with n - 1 in the denominator.
    """

    corner: str
    values: tuple[float, ...]
    mean: float
    sigma: float

    @property
    def samples(self) -> int:
        return len(self.values)

    @property
    def bound(self) -> float:
        return abs(self.mean) + 3 * self.sigma

    @property
    def worst(self) -> float:
        return max(self.values, key=abs)

    @property
    def missed(self) -> int:
        return sum(abs(value) == MISSED_MV for value in self.values)


def offset_summary(run, corner: str, samples: int) -> OffsetSummary:
    """Offset statistics of samples 1 to `samples` of the offset bench at one corner of a run folder.

    A missing sample or bench and an unreadable offset_mv raise MeasureError.
    A sample that missed its bracket counts with its 1000 or -1000 mV.
    """
    if samples < 2:
        raise MeasureError(f"a sigma needs at least 2 samples, {samples} asked")
    values = tuple(offset_mv(folder) for folder in sample_folders(Path(run), "offset", corner, samples))

    mean, sigma = mean_and_sigma(values)
    return OffsetSummary(corner=corner, values=values, mean=mean, sigma=sigma)


def worst_corner(summaries) -> OffsetSummary:
    """The summary with the largest abs(mean) + 3 sigma, the first of equals."""
    summaries = list(summaries)
    if not summaries:
        raise MeasureError("no corner to choose the worst from")
    return max(summaries, key=lambda summary: summary.bound)
